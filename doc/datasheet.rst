Kimzo three-bit random number source
====================================

Kimzo is a true random number source for the 1.8 V domain of a SKY130 microcontroller. Three
switched-current channels each iterate the chaotic map

    X(n+1) = B(n)·X(n) − A·sgn(X(n)),   A = 10 µA,   B(n) = 1.2 + 0.2·D(n)

once per clock at 10 MHz, and the sign decision of each channel is one output bit stream. A
normalizer of kit standard cells sets the slope code D(n + 1) of all three channels from the bits of
cycle n. The IP takes a 10 µA reference current and draws about 0.7 mA from its supply.

ngspice transients are noiseless, so the randomness shown in this datasheet is deterministic chaos
started from three reset seeds. In silicon, device noise seeds the orbit (see Noise).

Block diagram
-------------

::

    iref ──> kimzo_bias ══ pbias pcas nbias ncas, quiet hold rail vddh ══> three channels, clock generator
    clk, rst_n ──> kimzo_clkgen ── ph1 ph2 (on vddh), ph1s trk rsk and complements ──> three channels

    kimzo_channel (three instances)
      kimzo_core: cell 1 (tracks xin in ph1) ─ copy switch (ph2) ─ cell 2 ─> xo
                                                    cell 2's held gate ─> slope mirror ─> bo
      kimzo_steer: xo to the comparator in ph1s; then xo + bo ∓ A into xin (trk)
      kimzo_comp:  integrates xo on the sense node in ph1s, latches s(n) ─> dout
    dout1..3 ──> kimzo_norm (maj3, xor3, code registers, force muxes) ── D1 D0 ──> slope mirrors

Each channel holds X(n) in a pair of second-generation switched-current memory cells biased at
J = 40 µA. Cell 2 holds J − X(n), so its drain delivers +X(n) in ph1, while the slope mirror
(1 + D0 + 2·D1 units on cell 2's gate against its five) adds (B − 1)·X(n). B is therefore a ratio
of matched units. The comparator integrates X(n) on a clamped sense node during ph1s, and the
steering then adds −A·s(n) before cell 1 tracks X(n + 1).

The final drivers of ph1, ph1b, ph2 and ph2b and the n-wells of the switch pfets run from vddh, an
RC-filtered copy of vdd made in kimzo_bias (6 kΩ into 267 pF of nfet gates, 1.37 µs at 85 C, a few
tens of millivolts below vdd with the lines switching). A supply step then reaches a held gate only
as the rail's slow drift, less than 4% of the step within a 50 ns hold, and each switch and its
dummies take and return their charge at the same level. vddh does not leave the IP.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - iref
     - input
     - 10 µA reference current into the IP
   * - clk
     - input
     - 10 MHz clock, 50% duty
   * - rst_n
     - input
     - Low: the channels track their seeds (+A/4, −A/2, +3A/4) and the slope code is 0. Hold it
       low for at least 5 µs after vdd and iref have reached their final levels, while the decoupled
       bias lines and the hold rail settle. Released 5 µs after the start of a 3 µs supply ramp, the
       hold rail has not settled at ss -40 C and the first cycles of the streams are wrong. Asserting
       it also clears an orbit that a disturbance has pushed beyond A/(B − 1), which can otherwise
       hold its stream constant
   * - d_force_en, d_force1, d_force0
     - input
     - Test: with d_force_en high, D1 = d_force1 and D0 = d_force0. Change them in ph2 (clk low)
   * - dout1, dout2, dout3
     - output
     - Bit streams, launched by the rising edge of clk and valid about 15 ns after it

Timing
------

The period is 100 ns. ph1 is clk high and ph2 is clk low, with non-overlap gaps of 2.2 ns (ff) to
4.2 ns (ss). In ph2 cell 2 copies X(n) from cell 1. The sense window ph1s opens as ph2 ends and
closes 4.4 ns (ff) to 8 ns (ss) into ph1, and the comparator latches a few gate delays later. In
the rest of ph1 (at least 37 ns) xo, bo and the steering current flow into xin, and cell 1 tracks
X(n + 1). The code registers take the normalizer of the bits on the falling clock edge, so the slope
used with X(n) is the normalizer of the bits of cycle n − 1. A consumer samples dout on the rising
edge of clk.

Slope code
----------

.. list-table::
   :header-rows: 1

   * - dout3 dout2 dout1
     - D
     - B
   * - 000, 010
     - 0
     - 1.2
   * - 001, 100
     - 1
     - 1.4
   * - 011, 110
     - 2
     - 1.6
   * - 101, 111
     - 3
     - 1.8

D1 is the majority of the three bits and D0 = dout1 ⊕ dout3 ⊕ D1, so each code covers two of the
eight patterns. The code registers reset to 0.

Steering
--------

The +A source is 5% stronger than the −A sink (10.5 µA against 10 µA). The map's sign stream is
anti-persistent, and with symmetric steering its ones fraction sits at the lower edge of its window
when the comparator's offset is −5% of A. The asymmetry moves the model's ones fraction from 0.446
to 0.505 up to 0.465 to 0.526, at a cost in the loop's map error, which is judged against one A
for both signs: 1.6% to 2.1% of A at the six points against 0.6% to 1.1% with symmetric steering.

Characteristics
---------------

Every figure below comes from the whole sign-off run named in the table's first line. The loop,
slope, settling and supply_step benches hold kimzo_core extracted from its layout (capacitance
only) and every other block as a schematic with junction areas and estimated wire loads. The
comparator bench holds the schematic. The stream rows come from the real-number model, whose
parameters the model bench takes from one channel's block runs on the extracted core at the same
corner. The ss and ff points are at -40 C and 85 C where the row asks for both temperatures, and
at -40 C (ss) and 85 C (ff) otherwise. The comparator's figure is the 3 sigma bound about the mean
of 30 mismatch samples at each corner.

The table below and the plots are those of the whole run of commit 0a847c7 (clean clone, empty
HOME), which simulated the netlist described here.

.. include:: datasheet_figures.rst

The drawn core alone (signoff/kimzo_core.toml) is clean in DRC (the kit's KLayout deck and Magic)
and LVS, and its B error on the extracted core at tt is 1.05% (slope, in the same whole run).

Rows not met
~~~~~~~~~~~~

supply_step
   A 100 mV supply step moves the held current by 0.63% to 2.98% of A, against 1%; it was 5.4% to
   9.0% before the quiet hold rail. The phase lines and the switch n-wells now follow vdd only
   through vddh, and their share with everything else outside the bias lines and J (rail_pct) is
   0.11% to 0.55%. The largest shift at every point comes from a step about 8 ns before cell 2
   samples: the J cascodes' drain junctions sit in the vdd n-well and put charge on xin and xo
   that cell 2 has not settled out when ph2 ends (J's share 1.06% to 2.51%, largest at 85 C).
   Steps in ph1 and early in ph2 move the held current by 0.04% to 0.60%.

transition_fraction
   Every model stream changes in about 0.74 of its bits, against 0.46 to 0.54. For 0 < X < A/B the
   next X is negative, so the sign stream is anti-persistent. Delivering every second decision of a
   map clocked at 20 MHz would meet the row on the model, but needs cells about twice as fast at
   ss -40 C and a 20 MHz clock.

spectrum_flat (stretch)
   The same anti-persistence tilts the spectrum toward high frequencies by about 15 dB.

Power and area
--------------

The supply power at 1.8 V, 27 C and 10 MHz is 1.25 mW (power row above, loop at tt, extracted
core), 0.70 mA. The drawn core, one channel's two memory cells, copy switch and slope mirror, measures
119.1 µm × 58.0 µm (6,907 µm²), from the bounding box of build/gds/kimzo_core.gds. The rest of the
IP is not drawn. The hold rail's filter capacitor alone is 267 pF of nfet gates, about 34,000 µm²,
which sets the IP's area more than the three cores do.

Production test mode
--------------------

kimzo_test (rtl/kimzo_test.sv) is synthesised beside the IP and reads dout1, dout2 and dout3. Over
20,000 bits of each stream it counts the ones, the transitions and the longest run, and for each
pair of streams the bits where the two differ. pass is asserted only if every count lies inside its
window. The tester can force the slope code through d_force_en, d_force1 and d_force0. With the code
forced to 0 every run is 2 or shorter and the pass flag drops.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - The IP's 10 MHz clock. test_en and the streams are sampled on its rising edge
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - test_en
     - input
     - High: count. A rise after at least one rising edge with test_en low starts a new count
   * - dout1, dout2, dout3
     - input
     - The IP's bit streams
   * - done
     - output
     - Asserted on the rising edge after bit 20,000, held until test_en is sampled low
   * - pass
     - output
     - The verdict, valid while done is high and 0 otherwise

The first bit counted is the one sampled on the first rising edge with test_en high. While rst_n is
low every register is cleared, so done and pass are 0.

.. list-table::
   :header-rows: 1

   * - Window, each 20,000 bits
     - Low
     - High
   * - Ones in each stream
     - 8,791
     - 11,035
   * - Transitions in each stream
     - 14,369
     - 15,173
   * - Longest run in each stream
     - 3
     - 6
   * - Bits where two streams differ
     - 9,306
     -

The windows are generated by scripts/test_windows.py from the model's streams at tt, ss and ff with
comparator offsets of −5%, 0 and +5% of A and map offsets of −2%, 0 and +2% of A. The count windows
lie 200 counts outside the extremes of those streams, and the longest run may exceed their maximum
by 2. The least longest run of 3 is a rule: it is what separates a part with its code stuck at 0.

Noise
-----

.. include:: datasheet_noise.rst

Plots
-----

.. figure:: return_map_tt.png

   X(n + 1) against X(n) of the three channels, loop at tt 27 C, extracted core.

.. figure:: b_codes.png

   Error of B for each code and input sign, slope at the six points and the ten mismatch samples,
   extracted core.

.. figure:: supply_step.png

   Held current across the 100 mV supply steps, supply_step, extracted core.

.. figure:: comparator_offset.png

   Comparator offset of 30 mismatch samples at each corner, comparator, schematic.

.. figure:: model_streams.png

   Ones and transition fractions of every model stream against their windows, model.

.. figure:: kimzo_core_layout.png

   The drawn core.
