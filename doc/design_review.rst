Design review
=============

The plan was reviewed twice before design work. The first review found eight faults, each with
a failing case, and the plan was changed before any circuit was drawn. The second review read
the corrected plan and the specification and raised four more cases. The first cut of the whole
VCO was then reviewed (findings 9 to 20) and the revised plan once more (findings 21 to 25),
the drawn core raised the cases of the fifth table, and the review of the drawn core (findings
26 to 37) those of the last.
The tables give each case, its severity, what was done and the run that covers it. Results name
the run that made them. The first three tables give schematic figures from before the core was
drawn, and the first two give the first cut's results as they stood, so where a later fix
replaced a first-cut answer the third table says so. The last two tables give extracted
figures.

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

Review of the first cut and of the revised plan
-----------------------------------------------

Results are from one ``.ci/run`` (pytest and ``signoff run signoff/vco.toml``) on a clean clone of
the revised circuit, which ended SIGNOFF OPEN with kick_agreement and model_agreement pending.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 9, 21: power-up with en high never starts the tail, a 30 ns low pulse leaves the tank dead
       for about 100 us, and a series enable switch would kick the filtered gate by 30 to 55 mV
     - high
     - The bias and filtered gate stay settled while iref flows. en steers the tail current
       between the core and a dummy diode, so the gate never slews. A start timer, charged by a
       copy of the tail and emptied while en is low, bypasses the filter after enable, power-up
       and a late reference. No nfet sits on a body other than vss
     - ``startup``, four cases at every corner. t90 of 5.6 to 13.0 ns after en and after a 30 ns
       low pulse, settled after a supply ramp in 233 to 297 ns and after a late reference in
       135 to 209 ns, tail gate within 1.2 mV of pbias in every case. Met (rows startup_time,
       settle_after_ramp, settle_after_reference)
   * - 10: start-up works only while the boost leg copies the mirror exactly
     - high
     - The boost leg and its timers are gone
     - As above
   * - 11, 22, 23: supply pushing comes from the nfet mirror's drain, a cascode has 0.29 V to work
       in, and a 0.12 V tail floor is in triode
     - high
     - Cascoded nfet mirror in weak inversion, its cascode gate from a resistor in the reference
       branch; pfet diode and tail at L = 2 um; tail Vsd floor of Vdsat + 0.1 V while oscillating
     - ``push`` at every corner: 12.6 to 19.3 MHz/V (ss_cold worst), against 54.1 for the first
       cut. Tail current 7.7 %/V at ss_cold from a deck of the bias and tail alone. ``startup``
       tail_vsd_v 0.390 V at ss_cold. Met (rows pushing, tail_headroom)
   * - 12: the frequency moves 67.6 MHz per mA of tail current
     - high
     - pfet pair at twice the nfet pair instead of 3.25 times, recentred by the bank's trim
     - ``push`` dfdi_mhz_per_ma: 38.7 at tt, 27.6 to 43.5 over the corners. Printed, no row
   * - 13: the tail gate filter's thermal noise is the largest single source
     - high
     - 4 Mohm of narrow res_high_po and 10 pF of MIM beside the L = 2 um tail's own 49 pF
     - ``startup`` filter_noise_db: -11.0 to -12.8 dB. Met (row tail_filter_noise)
   * - 14, 15, 24: the accumulation varactor's n-well path is unmodelled, the inversion-mode pair
       has a 10 mV window, and its body effect can spend the pushing budget
     - high
     - Three recorded attempts on the inversion-mode pair found no window, so the varactor is an
       accumulation pfet_01v8 with 1 um fingers and n-taps between rows, n-well on vtune (no
       body effect), its well resistance an explicit element at the corner's sheet resistance.
       Gates on a native follower of vbank through 3 kohm
     - ``tune`` at every corner: overlap 20.7 MHz at ss_hot, coverage 2.099 to 2.837 GHz, Kvco at
       most 137 MHz/V, no reversal; gate window of at least 100 mV. Departure listed in
       ``signoff/pending``
   * - 16: the bank's off switch sees 2.46 V at ff_cold and its off nodes push
     - high
     - Off nodes on a follower of vbank; on nodes on a 50 mV tap, because the on switch's channel
       rippled below vss with vdd on its gate
     - ``tune`` oxide_max_v over varactors and bank switches: 1.938 V at ff_cold. Met (row oxide)
   * - 17: tune reads vtune only at its ends
     - medium
     - 9 vtune points per code, local Kvco and reversals printed
     - Rows varactor_monotonic (0 MHz everywhere) and kvco_max (137 MHz/V at ff_cold). Met
   * - 18: benches read the tail gate and the varactor gates before they settle
     - medium
     - ``vco``, ``tune`` and the command benches average each gate over whole cycles and refuse a
       reading beyond 1 mV (tail gate) or 2 mV (varactor gates)
     - Rows tail_gate_settled (-0.25 mV worst), varactor_gates_settled (0.29 mV) and
       tune_gates_settled (1.55 mV). Met
   * - 19: ISF shifts are read unsettled and slow noise is summed without its cross-spectra
     - medium
     - A 2 % drift check, packets 18 cycles apart, both sizes at ntail, the slow terms weighted
       with the 1 MHz cross-spectra beyond the carrier level, old outputs removed
     - ``tests/cases/lc_slow_fixture.spice`` fails the drift check at 10-cycle spacing, pytest
       cases on correlated sources. Passes
   * - 20: layout readiness (deep n-well nfets, MIM overlap, one-sided trim)
     - medium
     - The deep n-well nfets are gone and the trim capacitor is two halves of opposite
       orientation, drawn mirrored about the tank axis. The MIM check is in the table of the
       drawn core below
     - Drawn core below
   * - 25: -117 dBc/Hz at tt is out of reach of the listed levers
     - medium
     - The tt budget is -115 dBc/Hz
     - ``isf`` at tt: -118.6 dBc/Hz, -118.3 at the worst corner (ff_hot). Met, and the stretch
       row met

Drawn core
----------

The core was drawn after the revision, and the cases below were met on the way or raised by the
layout. Results are from the same ``.ci/run`` as the README's table, on the extracted core unless
a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 20: Magic may count the MIM plates' overlap twice
     - medium
     - It does. The extraction is signoff's, so the VCO benches simulate a netlist with the
       metal4 over metal3 term taken out of each plate's wiring (``layout/netlist.py``)
     - ``make mimcheck``: a lone 35 um cap_mim_m3_1 extracts 106.9 fF between its plates beside
       the model's 2187 to 2770 fF, 3.9 to 4.9 % over the cap corners. Listed in
       ``signoff/pending`` (mim-double-count, 'tool:')
   * - The drawn wiring loads the tank and pulls the band down
     - high
     - 114 fF of real wiring on the differential tank at tt, taken back by narrower trim halves
       (14.2 um instead of 15.1 um, and 12.82 um since the band top row below)
     - ``tune`` at every corner: coverage_high 2.667 GHz at ss_hot, band_overlap at least 14.3 MHz
       (ss_hot). Met
   * - The varactor wells are drawn with more resistance than the model held
     - medium
     - 0.438 squares a finger as drawn instead of 0.241, in the cell varwell beside the core,
       because neither extraction nor LVS can carry an n-well resistance
     - ``tune`` and ``isf`` at every corner with the drawn figure. Listed in ``signoff/pending``
       (varactor-well-extraction, 'tool:')
   * - Magic's netlist writes 1,152 finger instances and makes every bench ten times slower
     - high
     - Parallel fingers of one size on the same nets merged into one instance with m and mult,
       junction areas kept
     - ``tests/test_netlist.py``. ``vco`` takes 37 s at tt in the CI run instead of more than 10 minutes.
       signoff matches the merged netlist with the schematic before each bench
   * - A circuit fault inside the core can no longer be simulated
     - medium
     - The band-bit swap moved to the VCO's wiring of the core. The core's layout fault (the
       tankn strap via of the varactor left out) is caught by LVS
     - Faults of ``signoff/vco.toml`` and ``signoff/core.toml``. Both caught
   * - ff, 125 C, 1.98 V with high passives: the band top is 2.561 GHz
     - low
     - Narrower trim, bank units 9 % larger with more even steps, the 4-unit's pull-downs doubled
     - ``make crossings`` on commit 219725d: 2.613 GHz there. Met
   * - The datasheet misstates power-down current, bias settling, en tied high and band code
     - low
     - Power-down figures withdrawn, settling named as the tail gate's and amplitude's, en raised
       after supply and reference, band code chosen again with temperature
     - Documents only
   * - The core is larger than the 0.03 to 0.045 mm2 that the plan expected
     - low
     - None yet. The tail's 480 fingers of 10 um by 2 um and their filter take 25,175 um2, the
       bank 14,440, the varactor 10,450, the pairs 1,088 and the pin channel about 6,300
     - ``signoff/core.toml``: 61,854 um2 (216.5 by 284.5 um). No row holds the area

Review of the drawn core
------------------------

Three of its twelve findings are answered so far, in the benches and CI. Findings 26 to 30, 32,
33, 35 and 36 (the tank's real resistance, current density, band margin, the buffer's load,
code changes, the start timer's placement and the model's disabled state) are not yet answered
and stand in the plan. Results are from the ``.ci/run`` of commit 1031ec4 named in the README's CI time.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 31: CI takes 2 h 11 min on two cores, over the 120 minutes allowed
     - high
     - isf from two paired packet runs at 4 ps steps between packets, the start-up kicks stopped
       once the tank has grown, a pulse kick in the vco bench, one survey run for the 2.45 GHz
       search, Kvco from one run, KLU for the command benches' transients, the bank fault at a
       short bench
     - ``.ci/run`` on a clean clone pinned to two cores, with the CPU minutes of commit
       4326c0f's run beside it (README, CI time). Commit 1031ec4: green in 52 min 37 s on two
       cores, 103.1 CPU minutes, 45.7 % of the 225.6 of commit 4326c0f. Commit b3a8756: green
       in 49 min 17 s on two cores, 96.5 CPU minutes, 42.8 %
   * - 34: the bank fault is caught only because the tune bench refuses its readings
     - medium
     - ``benches/order.sp`` reads codes 011 and 100 at vtune = vdd/2 at tt, and the project row
       band_order holds their difference to at least 30 MHz. The fault is aimed at that row
     - Fault ``tests/faults/bank_bits_swapped.patch`` in ``signoff/vco.toml``: band_order reads
       -298.3 MHz with the fault and 63.5 MHz without, with the gates settled in both. Caught
   * - 37: phase noise is 9.4 dB above Leeson's F = 1 bound and the bench does not say which
       source holds it
     - medium
     - isf sorts every .noise source into a group (nfet pair, pfet pair, tail, tail gate filter,
       bias, varactor, varactor gate bias, bank switches, coil, the rest) and prints each
       group's share, which add up to the total within 0.1 %
     - ``isf`` at every corner, ``tests/test_sources.py``. At tt the varactor gate bias holds
       27.6 %, the tail 25.3 %, the pairs 30.6 % and the coil 8.0 % of -118.95 dBc/Hz. The budget
       of -118 dBc/Hz with the real resistance in waits for findings 26 and 28
