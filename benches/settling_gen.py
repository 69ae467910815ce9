"""Writes settling.sp, whose clock and input are long piecewise-linear lists."""
from pathlib import Path

PERIOD = 100
EDGE = 1
AMPLITUDE = "10u"
WARMUP = 3
TRIAL = 5
CELL1_TRACK_NS = [8, 12, 16, 20, 25, 30, 36]
CELL2_LOW_NS = [12, 16, 20, 25, 30, 38, 49]


def main():
    clock = [(0, 0)]
    steps = []
    t = 0

    # cell 1: steps inside ph1, regular clock
    for cycle in range(WARMUP):
        clock += [(t, 0), (t + EDGE, 1), (t + 50, 1), (t + 50 + EDGE, 0)]
        t += PERIOD
    for track in CELL1_TRACK_NS:
        steps.append(t + 50 - track)
        for cycle in range(TRIAL):
            clock += [(t, 0), (t + EDGE, 1), (t + 50, 1), (t + 50 + EDGE, 0)]
            t += PERIOD
    split = t

    # cell 2: steps at the rising edge, then a short clock low
    for low in CELL2_LOW_NS:
        steps.append(t)
        for cycle in range(TRIAL):
            low_ns = low if cycle == 0 else 50
            clock += [(t, 0), (t + EDGE, 1), (t + 50, 1), (t + 50 + EDGE, 0)]
            t += 50 + low_ns
    end = t + 60

    level = -1
    current = [(0, level)]
    for step in steps:
        current += [(step, level), (step + EDGE, -level)]
        level = -level

    def pwl(points, high):
        return " ".join(f"{p[0]}n {high if p[1] == 1 else (0 if p[1] == 0 else '-' + high)}" for p in points)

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

.tran 0.5n {end}n

.control
run
.include $ROOT/benches/lib/channel_probe.sp
let iin = @iin[current]

set wr_singlescale
set wr_vecnames
wrdata settling.dat ph1 ph2 iin ixo ibo vdd
.endc
.end
"""
    Path(__file__).with_name("settling.sp").write_text(deck)
    print(f"split = {split}n")


if __name__ == "__main__":
    main()
