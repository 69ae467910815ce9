In silicon the device noise of the memory cells and the comparators seeds the chaotic orbit. The
simulated bit streams do not contain it, because ngspice transients are noiseless. The figures
below are an estimate from small-signal .noise analyses at fixed operating points that stand for
the tracking and sensing phases, with DC sources in place of the phases. They are not a periodic
noise analysis, which ngspice does not have, and the charge injection and clock feedthrough of the
switches are not part of them.

A memory cell stores the current that its gate voltage carries when its switch opens. While it
tracks, that current has the input-referred density S_i(f) and the bandwidth of the cell's pole,
so one cell samples::

    σ_i² = ∫ S_i(f) df   from 1 kHz to 1/(4τ),   τ = 1 / (2π f_3dB)

where f_3dB is the 3 dB corner of the transimpedance from the cell's input to its gate. The
integral of the gate's own output density over the whole sweep is 2% lower at tt, the same within
1% at ff and 12% lower at ss, where the gain falls off faster than a single pole's. Two cells
sample in each cycle. Cell 1 tracks cell 2's held output, the slope mirror (code 3) and the ±A
unit, and cell 2 then copies cell 1's held current, so the per-cycle figure is
σ_cycle² = σ_route² + σ_copy².

The comparator's preamp noise e_n(f), referred to the sense node, and the kT/C of the sense reset
are converted into an input current with the sense window t_int (the width of ph1s) and the
capacitance C of the whole sense node (sense and xo with the route closed)::

    σ_V² = ∫ e_n(f)² df   from 1 kHz to 1/(2 t_int),   I_preamp = C·σ_V / t_int,   I_reset = √(kTC) / t_int

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 85 C
   * - One memory cell tracking alone, worst of 0 and ±A
     - 61.8 nA (0.62% of A)
     - 70.4 nA (0.70%)
     - 59.5 nA (0.59%)
   * - Its tracking time constant τ
     - 0.87 ns
     - 0.60 ns
     - 1.02 ns
   * - Per cycle, both cells in the channel
     - 107 nA (1.07% of A)
     - 117 nA (1.17%)
     - 103 nA (1.03%)
   * - Comparator, preamp and reset kT/C
     - 5.6 nA (0.056% of A)
     - 3.1 nA (0.031%)
     - 7.8 nA (0.078%)
   * - Sense node capacitance C
     - 175 fF
     - 186 fF
     - 173 fF
   * - Sense window t_int
     - 8.4 ns
     - 12.3 ns
     - 7.1 ns
   * - Cell 2's held noise averaged over the window
     - 28.5 nA
     - 23.2 nA
     - 32.0 nA


The preamp term counts the noise of vref as if it were independent at the reset and at the
strobe. Over the preamp's full bandwidth instead of the window's it would be about twice as large
(9.6 nA at tt and 14 nA at ff). A deviation of 1% of A grows by the slope B in every
cycle of the map, so it would reach A within about 8 (B = 1.8) to 25 (B = 1.2) cycles.

The figures come from one run of scripts/noise_estimate.py (make noise) with the decks
benches/noise/memcell_noise.sp and benches/noise/comp_noise.sp on the schematic netlists of commit
5275bb0 in spice/, with the kit's models and standard cells at the three points above, in about one
CPU-minute.
