Design review
=============

The plan was reviewed twice before design work. The first review found eight faults, each with
a failing case, and the plan was changed before any circuit was drawn. The second review read
the corrected plan and the specification and raised four more cases. The tables give each
case, its severity, what was done and the run that covers it. Results name the run that made
them and are schematic figures, because the core is not drawn yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - The core does not fit 1.62 V at ss_cold within its capacitance budget
     - high
     - Pairs sized at ss_cold in moderate inversion with 0.9 pF allowed on the tank, a wide
       pfet_01v8 tail, tail Vsd of at least 0.12 V
     - ``startup`` (tail_vsd_v, tail_ma), coverage_high and amplitude_low at ss_cold.
       At ss_cold the tail carries 2.53 mA with 0.49 V across it while oscillating, coverage_high reads 2.764 GHz and the least amplitude 1.013 V. Met.
   * - A DC-coupled varactor leaves gaps between bands at ss_cold
     - high
     - Gates AC-coupled through cap_mim_m3_1 and biased through res_high_po
     - ``tune`` band_overlap at every corner, ``cv`` at every corner. Least overlap 14.2 MHz at ss_hot. Met.
   * - The varactor n-well on vdd gives 20 to 41 MHz/V of pushing
     - high
     - n-well on vtune, Kvco printed beside pushing
     - ``push`` at every corner. 30.1 MHz/V at tt, 54.1 MHz/V at ss_cold. Missed, pending. The n-well fix holds, but the tail current now dominates (design notes, supply pushing).
   * - A 40 ns gate filter misses start-up, and a symmetric deck starts from rounding error
     - high
     - Fast start around a slow filter, a seeded trrandom kick sized to 4kT/Rp
     - ``startup`` startup_time at every corner, two seeds at ss_hot. t90 of 39 to 55 ns over the five corners. Met. The two-seed run could not be made (pending).
   * - 7.5 mS of negative conductance at tt leaves Gm Rp below 1.8 at ss_hot
     - medium
     - (gm_n + gm_p)/2 of at least 6.4 mS at ss_hot
     - ``startup`` gm_rp at ss_hot. 2.86 at ss_hot. Met.
   * - One-sided densities read 3 dB low in the 4 dw^2 expression, and the coil a further 6 dB
     - medium
     - The judged figure uses 2 dw^2, every source is weighted by the ISF of the two nodes it
       connects, and the 4 dw^2 figure is printed beside it
     - ``tests/test_noise.py``: the ideal tank gives -130.7 dBc/Hz directly and through a tankp
       ISF. Passes.
   * - The ISF packet is comparable to the simulator's own phase error
     - medium
     - A reference run with zero-charge pulses, a 1 ps step, packets of both signs, two sizes
       that must agree within 5 %
     - ``tests/test_fixture.py`` on the LC fixture: Gamma_rms 0.7077, c0 about 1e-5. Passes.
       Without the zero-charge pulses the figure does not move on the fixture, so the test
       fails that case through the step comparison alone.
   * - Sixty-five ISF runs per corner overrun CI
     - medium
     - One settled run per node with 32 packets in sequence, one reference run
     - ``isf`` at tt, timed. 15 min 30 s of CPU per corner with the 180 ns enable sequence before the packets, over the 10-minute budget. The whole signoff run took 20 minutes on eight cores.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - With source, drain and n-well on vtune the varactor is a plain MOS capacitor whose C-V
       reverses, so a loop would see reversed gain
     - high
     - The case held. The varactor became an accumulation-mode pfet_01v8 pair with source and
       drain on vss and gates biased from the tank nodes, monotonic by construction
     - Row varactor_monotonic, ``cv`` at every corner. Monotonic at all five corners (0 fF). Met.
   * - Bias and varactor-resistor noise at 1 MHz is left out of the judged phase noise
     - medium
     - The held-bias ``.noise`` counts the bias and filter noise that reaches ntail, weighted
       by the dc term of the ntail ISF, and the varactor gates add K^2 S_v / (2 fm^2) with a
       measured K. The tail filter corner is about 5 kHz with a fast start around it.
     - ``isf`` (pn_slow_tail_dbc, pn_gate_dbc). At tt the slow tail term is -117.1 dBc/Hz and the gate term -124.4 dBc/Hz in a total of -114.0 dBc/Hz. The bias and filter noise is counted, and the slow tail term now sets the 1/f^3 corner (1314 kHz at tt).
   * - No row is tied to the extracted core, so the rows can pass on the schematic alone
     - high
     - Not built yet. The core layout, its configuration of kind analog and the benches on the
       extracted core come next
     - Listed in ``signoff/pending``
   * - The varactor gate oxide is overstressed at high vtune, and nothing judges it
     - high
     - The case held for the planned gate bias near 0 V. The gate now follows the tank common
       mode, and a row holds the peak gate-channel voltage to 1.98 V
     - Row varactor_oxide, ``tune`` vgs_max_v at every corner. 1.956 V at ff_cold. Met, with 24 mV of margin.
