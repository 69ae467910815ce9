"""Writes settling.sp, whose clock and input are long piecewise-linear lists."""
from pathlib import Path

PERIOD = 100
HIGH = 50
EDGE = 1
AMPLITUDE = "10u"
WARMUP = 2
READS = 2
STRETCH = 80

# time from the step to the clock's fall; the longest lands before the track window opens
# each length is tried once in each direction, since the two differ by tenths of a percent
CELL1_TRACK_NS = [8, 8, 60, 60]
CELL2_LOW_NS = [16, 16, 50, 50]


def main():
    clock = []
    steps = []
    t = 0

    def cycle(high=HIGH, low=PERIOD - HIGH):
        nonlocal t
        clock.extend([(t, 0), (t + EDGE, 1), (t + high, 1), (t + high + EDGE, 0)])
        t += high + low

    for _ in range(WARMUP):
        cycle()

    # cell 1: the step lands in its track window, and cell 2 gets a long copy
    for track in CELL1_TRACK_NS:
        steps.append(t + HIGH - track)
        cycle(low=STRETCH)
        for _ in range(READS):
            cycle()

    # cell 2: cell 1 gets a long track window, then cell 2 copies in a short one
    for low in CELL2_LOW_NS:
        steps.append(t)
        cycle(high=STRETCH, low=low)
        for _ in range(READS):
            cycle()
    end = t + 10

    level = -1
    current = [(0, level)]
    for step in steps:
        current += [(step, level), (step + EDGE, -level)]
        level = -level

    def pwl(points, high):
        return " ".join(f"{p[0]}n {high if p[1] == 1 else (0 if p[1] == 0 else '-' + high)}"
                        for p in points)

    split = steps[len(CELL1_TRACK_NS)] - 5
    deck = f"""kimzo settling: held current after a full-scale step, against the tracking time of each cell
* written by benches/settling_gen.py; edit the generator, not this deck

.param rst_release=1
.include $ROOT/benches/lib/supply.sp

* clock behind 50 ohm, reset held low through 1 kohm
Vclk clk_src 0 PWL({pwl(clock, '{vdd}')})
Rclk clk_src clk 50
Vrst rst_src 0 0
Rrst rst_src rst_n 1k

.include $ROOT/benches/lib/channel.sp

* steps between -a and +a
Iin 0 tin PWL({pwl(current, AMPLITUDE)})
Vd1 d1_src 0 {{vdd}}
Vd0 d0_src 0 {{vdd}}

.save v(rsk)
.tran 0.5n {end}n

.control
run
.include $ROOT/benches/lib/channel_probe.sp
let iin = @iin[current]
let rsk = v(rsk)

set wr_singlescale
set wr_vecnames
wrdata settling.dat ph1 ph2 rsk iin ixo ibo vdd
.endc
.end
"""
    Path(__file__).with_name("settling.sp").write_text(deck)
    print(f"split = {split}n")


if __name__ == "__main__":
    main()
