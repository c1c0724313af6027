Pith-Tank datasheet
===================

Pith-Tank is a 2.4 GHz complementary LC voltage-controlled oscillator, hard IP for the radio of a
SKY130 sensor chip. Cross-coupled nfet_01v8_lvt and pfet_01v8_lvt pairs at L = 0.35 um drive a
tank of a 2 nH differential coil, a 3-bit binary cap_mim_m3_1 bank and an AC-coupled
accumulation-mode varactor pair. A filtered pfet_01v8 tail sets the current from a reference of
50 uA, and two self-biased inverters per side buffer the tank to rail-to-rail outputs. The band
code and vtune together cover 2.3 to 2.6 GHz at every corner, and the phase noise at 1 MHz from
2.45 GHz is estimated at -118 to -120 dBc/Hz from the measured impulse sensitivity function
(ISF).

The core (pairs, tail, varactor pair, bank) is drawn and extracted. The bias mirror, the
buffers, the varactor wells' spreading resistance and the coil are schematics or models beside
it. Unless a figure says otherwise it comes from the extracted core in that circuit.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - core, bias and buffer supply
   * - vss
     - ground
     - 0 V
     - also the substrate and the varactors' p+ diffusions
   * - iref
     - current input
     - 45 to 55 uA into the pin
     - reference of the bias mirror, from a source referred to vdd; the pin sits near 0.8 V
   * - en
     - digital input
     - 0 or vdd
     - high runs the oscillator; low steers the tail into a dummy and powers the buffers down
   * - vtune
     - analog input
     - 0 to vdd
     - varactor n-wells; frequency rises with vtune
   * - b2, b1, b0
     - digital inputs
     - 0 or vdd
     - band code, b2 the MSB; each step adds bank capacitance and lowers the frequency
   * - outp, outn
     - outputs
     - 0 to vdd
     - buffered tankp and tankn, for a divider input of about 20 fF

The tank nodes tankp and tankn are the core's metal5 straps, where the off-core coil (2 nH
differential, Q of 10 at 2.45 GHz, Rp of 308 ohm) connects. No other load may be placed on them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
     - iref
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - 50 uA
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - 45 uA
   * - ss_hot
     - ss
     - 1.62 V
     - 125 C
     - high
     - 45 uA
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
     - 55 uA
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low
     - 55 uA

Enable and power-up
-------------------

With en low and the reference on, the tail current runs into a dummy, the buffers' footers are
open and their first stages are held high, so outp and outn sit low. The VCO then draws about
3.5 mA at tt. Power-down is en and iref both low. No power-down current is given, because the
startup bench's power-down case lets the reference return to its full value before its
reading, so that reading is not the current with the reference off.

en must be raised once the supply and the reference have settled. When en rises, a start timer
bypasses the tail gate filter and holds the varactor gates on their bias for 140 to 160 ns, so
the tail current is on at once. The differential amplitude reaches 90 % of its final value
within 8.8 ns at tt and 13.1 ns at ss_hot, and every figure below is read after 180 ns.

The varactor gate level and the bank's off level follow vbank through their own 1 Mohm and
5 pF filters, a time constant of 5 us. After the supply or the reference arrives they take tens
of microseconds to settle, and the frequency moves until they have. The startup bench times
the tail gate, the tail current and the amplitude alone in two cases: they settle within 264 ns
(tt) to 305 ns (ss_hot) of a 100 ns supply ramp with en tied high, and within 176 ns (tt) to
217 ns (ss_hot) when the reference starts after en. en tied high is a bench case, not a way to
run the IP. With en tied high and a 2 us supply ramp, the start timer releases the filter
bypass while the supply and the reference are still rising, and the amplitude stays below 90 %
of its final value until the tail gate filter (4 Mohm and 10 pF) has settled.

The band code and vtune may change at any time. The band code must be chosen again when the
temperature has moved, because one code's range does not follow the band's drift over -40 to
125 C. A code step settles within one cycle in the model, and the transistor
benches allow 14 ns for a one-bit step and 56 ns for a three-bit step before a reading.

Results
-------

The figures below are from one ``.ci/run`` on a clean clone of commit 42ec245 with an empty
HOME, which ended SIGNOFF PASS for ``signoff/core.toml`` and ``signoff/vco.toml``. They are
extracted figures (the core extracted, the blocks beside it schematics), typed out of that run's
``values.csv`` by ``doc/results_table.py``. Where a bench reads a row several times at a corner
(startup_time after the first enable, after a 30 ns low pulse on en, and from a second kick)
the worst is shown.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - function_tt
     - 2.3 to 2.6 GHz
     - 2.42
     - 
     - 
     - 
     - 
   * - function
     - at least 90 % of vdd
     - 105.6
     - 108.1
     - 105.2
     - 103.9
     - 101.5
   * - coverage_low
     - at most 2.3 GHz
     - 2.198
     - 2.147
     - 2.111
     - 2.283
     - 2.248
   * - coverage_high
     - at least 2.6 GHz
     - 2.761
     - 2.743
     - 2.667
     - 2.844
     - 2.768
   * - band_overlap
     - at least 10 MHz
     - 23.65
     - 15.35
     - 14.33
     - 33.34
     - 30.22
   * - amplitude_low
     - at least 0.6 V peak, differential
     - 1.021
     - 1.019
     - 0.8384
     - 1.118
     - 0.9217
   * - amplitude_high
     - at most 1.4 V peak, differential
     - 1.066
     - 1.088
     - 0.9569
     - 1.128
     - 0.9688
   * - gm_rp
     - at least 1.8
     - 3.446
     - 3.615
     - 2.624
     - 4.31
     - 2.862
   * - startup_time
     - at most 200 ns
     - 8.814
     - 9.125
     - 13.13
     - 6.21
     - 9.83
   * - phase_noise
     - at most -108 dBc/Hz
     - -119.2
     - -119.8
     - -118
     - -119.5
     - -118.5
   * - phase_noise_stretch (stretch)
     - at most -115 dBc/Hz
     - -119.2
     - 
     - 
     - 
     - 
   * - flicker_corner_stretch (stretch)
     - at most 300 kHz
     - 87.4
     - 
     - 
     - 
     - 
   * - pushing
     - at most 30 MHz/V
     - 15.65
     - 21.95
     - 22.81
     - 13.12
     - 12.15
   * - supply_current
     - at most 6 mA
     - 4.179
     - 
     - 
     - 
     - 
   * - amplitude_mismatch
     - 0.6 to 1.4 V peak, differential
     - 1.018 to 1.063
     - 
     - 
     - 
     - 
   * - asymmetry
     - 45 to 55 %
     - 51.25
     - 51.52
     - 50.83
     - 51.27
     - 51.25
   * - asymmetry_mismatch
     - 45 to 55 %
     - 50.79 to 51.67
     - 
     - 
     - 
     - 
   * - model_agreement
     - at most 1 %
     - 0.1223
     - 0.2388
     - 0.1409
     - 0.1096
     - 0.1287
   * - varactor_monotonic
     - at most 1 MHz
     - 0
     - 0
     - 0
     - 0
     - 0
   * - kvco_max
     - at most 150 MHz/V
     - 122.9
     - 127.6
     - 119
     - 129.5
     - 125.9
   * - oxide
     - at most 1.98 V
     - 1.753
     - 1.574
     - 1.562
     - 1.938
     - 1.931
   * - tail_gate_settled
     - -1 to 1 mV
     - -0.2362
     - -0.2169
     - -0.2565
     - -0.2401
     - -0.2469
   * - varactor_gates_settled
     - -2 to 2 mV
     - 0.0199
     - 0.0572
     - 0.0397
     - 0.0034
     - -0.0151
   * - tune_gates_settled
     - -2 to 2 mV
     - 1.304
     - 1.518
     - 1.111
     - 0.9021
     - 0.9051
   * - tail_headroom
     - at least 0.3 V
     - 0.6101
     - 0.3912
     - 0.4499
     - 0.7876
     - 0.8541
   * - tail_filter_noise
     - at most -10 dB
     - -11.98
     - -11.84
     - -12.83
     - -11.01
     - -12.09
   * - settle_after_ramp
     - at most 400 ns
     - 263.5
     - 297.5
     - 304.5
     - 238.6
     - 249.4
   * - settle_after_reference
     - at most 400 ns
     - 176.4
     - 179
     - 216.8
     - 140.7
     - 177
   * - kick_agreement
     - at most 10 %
     - 4.744
     - 0.3695
     - 7.515
     - 0.2402
     - 3.9
   * - band_order
     - at least 30 MHz
     - 65.77
     - 
     - 
     - 
     - 
   * - order_tail_gate_settled
     - -1 to 1 mV
     - -0.2517
     - 
     - 
     - 
     - 
   * - order_varactor_gates_settled
     - -2 to 2 mV
     - 0.5043
     - 
     - 
     - 
     -

The rows are the specification's and the project's own. function_tt, supply_current and the
phase noise stretch rows are judged at tt only. amplitude_mismatch and asymmetry_mismatch are
ranges over 20 fixed-seed mismatch samples at tt. Phase noise and the 1/f^3 corner are ISF
estimates at the band code and vtune that give 2.45 GHz at each corner. signoff's own report
labels every row "met on the schematic", because the blocks beside the core are schematics.

Typical curves
--------------

.. figure:: tuning.png

   Frequency against vtune of every band code at tt, at ss_hot (the highest code lowest) and at
   ff_cold (the lowest code highest). Extracted, tune bench of the CI run of 42ec245. The grey
   band is 2.3 to 2.6 GHz.

.. figure:: bands.png

   Range of each band code at the same corners. Extracted, tune bench of the same run.

.. figure:: phase_noise.png

   Phase noise against offset at 2.45 GHz, ISF estimate. The isf bench gives each term at
   1 MHz; the white and varactor gate terms are drawn with a 1/f^2 slope and the slow term
   with 1/f^3, so away from 1 MHz the curves are an extrapolation. Extracted, isf bench of the
   CI run of 42ec245.

.. figure:: isf.png

   ISF of tankp and of the tail node ntail at tt, from charge packets at 32 phases. Extracted,
   isf bench of the CI run of 42ec245.

.. figure:: startup.png

   Differential tank voltage after en rises at 1 ns, at tt, code 000 and vtune 0 (model bench's
   transistor run, extracted, CI run of 42ec245). The bench's current kick at 5 ns starts the
   oscillation. The dashed line is the model's envelope with the time constant fitted in the
   same run.

.. figure:: layout.png

   The drawn core, plotted by ``doc/layout_plot.py`` from the GDS that ``make layout`` builds.

Area
----

The core is 216.5 by 284.5 um, 61,854 um2: the tail and its gate filter 25,175 um2, the bank
14,440, the varactor pair 10,450, the pairs 1,088 and the pin channel about 6,300. The coil is
not included.

Behavioural model
-----------------

``model/vco.va`` is a Verilog-A model for OpenVAF with the IP's pins. Its tank capacitance is a
fixed part, one step a band code and a tanh of vtune, with the frequency from the coil's 2 nH.
Its amplitude is a plane in band code and vtune, and it follows en through a first-order
envelope. The phase is a state integrated with ``ddt`` and read through a cosine, so the model
has no events. outp and outn carry the buffered outputs' fundamental about vdd/2, and the
supply and iref pins draw the fitted currents.

The ``model`` bench fits it at each corner to one transient of the VCO with the extracted core
(codes 000 and 111 at vtune 0, vdd/4, vdd/2, 3vdd/4 and vdd), then runs the compiled model in
ngspice at codes 010 and 101 with vtune at vdd/8, 3vdd/8, 5vdd/8 and 7vdd/8 and compares its
frequency with the transistor readings there (model_agreement).

Fitted figures of the same CI run, from the model bench's log at each corner (also typed out by
``doc/results_table.py``):

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - largest frequency error, held-out settings (%)
     - 0.1223
     - 0.2388
     - 0.1409
     - 0.1096
     - 0.1287
   * - largest frequency error, fitted settings (%)
     - 0.0619
     - 0.0449
     - 0.0641
     - 0.0747
     - 0.076
   * - Kvco at code 100, vdd/2 (MHz/V)
     - 75.72
     - 88.13
     - 70.28
     - 75.4
     - 53.89
   * - band step from 011 to 100 at vdd/2 (MHz)
     - 66.36
     - 70.73
     - 66.63
     - 64.97
     - 60.91
   * - differential amplitude at code 100, vdd/2 (V)
     - 1.042
     - 1.049
     - 0.894
     - 1.124
     - 0.9429
   * - start-up time constant (ns)
     - 2.529
     - 2.453
     - 2.893
     - 2.181
     - 2.846

The model leaves out phase noise and jitter, supply pushing and the tail current's effect on
frequency, the start timer and the bias settling after en, the harmonics and edges of the
buffered outputs, and any dependence on vdd, temperature and iref within a corner: it holds
only for the corner it was fitted at. Its start-up is a single time constant from en, where the
circuit waits for a kick and then grows.

``make records`` fits it at tt and keeps two long records in ``doc/records``: the tuning curves
of every code at vdd/64 steps (``sweep``) and the settling of a code step from 011 to 100
(``settle``).

.. figure:: records/sweep.png

   Tuning curves of every band code from the model, fitted at tt by ``make records`` on the
   working tree of commit d89d20f (model figures, not transistors).

Known limits and departures
---------------------------

These stand in ``signoff/pending``, which CI prints:

- The varactor is an accumulation-mode pfet_01v8 pair with its n-wells on vtune, not the
  inversion-mode pair that the specification names. Three recorded attempts found no gate bias
  that keeps its oxide within 1.98 V and still tunes over most of the supply, and the inversion
  device's body effect added 28 to 45 MHz/V of pushing.
- Magic's extraction counts the metal4 over metal3 overlap inside each MIM capacitor beside the
  kit's model (3.9 to 4.9 %). The VCO benches take it out of the netlist, while the core's own
  configuration judges Magic's netlist as it is.
- The varactor wells' spreading resistance (0.438 squares a finger, about 5 ohm a side at tt)
  cannot be extracted and sits in a model cell beside the core.
- Outside the locked corners, coverage_low misses with low passives at ss (2.346 GHz at -40 C,
  2.302 GHz at 125 C), and at ss, -40 C, 1.98 V with high passives the start timer releases just
  after the start-up bench's reading window opens, which the bench reads as no start-up.

Beyond that list, the core's area is above the 0.03 to 0.045 mm2 that the plan expected, and
kick_agreement holds with little margin.
