Design notes
============

Each entry is a failure met while building the first cut of the VCO, with its cause and the fix
that was kept. Figures name the bench and corner that showed them.

Varactor C-V reversed at both ends
----------------------------------

- Seen: ``benches/cv.sp`` on the planned varactor (gate to vss through res_high_po, source,
  drain and n-well on vtune) gave a U-shaped C-V at every corner. Capacitance fell until vtune
  of about 0.5 V and rose again above about 1 V, by 30 fF at tt and 60 fF at ss_cold out of a
  span of about 170 fF. A synthesizer loop would see its gain reverse.
- Cause: with the channel terminals on vtune the pfet accumulates at low vtune and inverts at
  high vtune, so it is a plain MOS capacitor.
- Fix: source and drain moved to vss and each gate biased from its own tank node. The gate
  never falls below the source, so no channel forms and the device only moves between
  accumulation and depletion. The C-V is monotonic at all five corners (``cv_reversal_ff`` of
  0). This departs from the inversion-mode varactor that the specification names, and the
  item is open in ``signoff/pending``.

Varactor gate oxide above the supply
------------------------------------

- Seen: with the gate biased near 0 V and vtune at vdd, the gate-channel voltage is vdd plus
  the gate swing, above 1.98 V at ff_cold.
- Cause: the gate bias sits at the bottom of the range that vtune spans.
- Fix: the gate follows the tank common mode (0.57 V at tt), so the peak is vdd minus the
  common mode plus the swing. ``tune`` prints 1.956 V at ff_cold, which leaves 24 mV.

Bank codes not settled in the tune bench
----------------------------------------

- Seen: frequency was not monotonic in the band code in ``benches/tune.sp``.
- Cause: the switch nodes were biased through 50 kohm, about 50 ns per code change against the
  bench's 32 ns segments.
- Fix: 20, 10 and 5 kohm for the 1, 2 and 4 LSB units, about 5 ns, at a cost of about 4 % of
  Rp with every unit off.

Band overlap short at ss_hot
----------------------------

- Seen: 7.6 MHz of overlap at ss_hot with 32 varactor fingers a side, against the
  specification's 10 MHz.
- Cause: the varactor span shrinks at 125 C while the bank step does not.
- Fix: 36 fingers a side, 14.2 MHz at ss_hot.

Buffer swing at ss_cold
-----------------------

- Seen: 47 % of vdd at the next stage's input at ss_cold (``vco`` bench).
- Cause: pfet_01v8 has an |Vth| of about 1.25 V at ss_cold, which leaves a 1.62 V inverter
  almost no overdrive.
- Fix: both inverters use nfet_01v8_lvt and pfet_01v8_lvt, 107 % at ss_cold.

Tank held at its initial voltage
--------------------------------

- Seen: every run of the 2.45 GHz search aborted with a time step too small.
- Cause: an ``.ic`` of 0.4 V across the tank forces that voltage across the coil in the
  operating point, 2e9 A through 2 nH.
- Fix: the search runs ring the tank with a 2 mA, 200 ps current pulse after the operating
  point.

Extra crossing at the end of an ISF run
---------------------------------------

- Seen: the ISF of tankp failed to match crossings against the reference at tt.
- Cause: after 32 packets of -2 % the injected run leads by 16 ps and has one more crossing
  than the reference before the run ends, and that crossing has no partner.
- Fix: the last measuring window ends a quarter period after the reference's last crossing,
  and only the crossings of the measuring windows are matched.

Noise analysis without an input
-------------------------------

- Seen: every ``.noise`` of the held-bias decks aborted.
- Cause: ngspice needs an input source with an AC value, and the supply has none.
- Fix: a separate 1 V AC source into 1 Mohm serves as the nominal input. It does not touch the
  circuit, so the output densities are unchanged.

ISF packet sizes disagreed at the hot and fast corners
------------------------------------------------------

- Seen: ``isf`` failed at ss_hot and ff_cold because the 0.5 % and 2 % ISFs differed by 16.6 %
  and 10.7 % rms.
- Cause: the large dc term of the tank ISF (c0 of -0.7 to -1.0) moves each packet of a
  sequence by up to a slot against its nominal phase. The resampling fit of 15 harmonics to 32
  bunched phases interpolated and rang.
- Fix: the fit keeps 8 harmonics. The same runs then agree within 0.1 % at ss_hot, ff_cold and
  tt.

Tail gate not settled in runs that start from the operating point
-----------------------------------------------------------------

- Seen: in a run with en high from the start, the tail gate sat 9 mV off pbias at ss_cold, so
  the tail current was about 10 % high and the frequency 47 MHz low. Pushing read 47.7 MHz/V.
- Cause: at the operating point the tank is still and ntail sits about 0.3 V higher than while
  oscillating. The step couples through the tail's gate-drain capacitance into the 1 Mohm and
  30 pF filter, which takes about 30 us to recover.
- Fix: the command benches (push, isf and their 2.45 GHz search) raise en at 1 ns and settle for
  180 ns, so the fast start holds the gate on pbias as it does in use. The gate then sits within
  1 mV of pbias.

Supply pushing above the specification at ss_cold
-------------------------------------------------

- Seen: ``push`` reads about 44 MHz/V at ss_cold against the specification's 30 MHz/V.
- Cause: the tail current rises by about 27 %/V of supply, through the channel-length
  modulation of the nfet mirror (its drain is pbias, only 0.29 V at ss_cold) and of the tail.
  The frequency falls by 1.9 MHz for each percent of tail current at ss_cold, three quarters of
  it from the pairs' own capacitance (a run with the varactor replaced by a MIM capacitor) and a
  quarter from the varactor.
- Attempts, each a ``push`` run at ss_cold:
  
  - varactor gates biased from the tank common mode, the first cut: 47.7 MHz/V with the
    operating-point start, about 45 MHz/V with the enable start;
  - varactor gates biased from the iref diode, which does not move with the supply:
    44.4 MHz/V. It was reverted, because the gates then charge from iref after enable and leave
    the tail gate 4.6 mV off at ss_cold (``startup`` t90 unsettled), and the oxide peak rose to
    2.02 V at ff_cold (``tune``);
  - buffer coupling capacitor cut from 128 fF to 50 fF: 44.3 MHz/V, no change;
  - mirror devices at L = 2 um: the oscillator did not start, because the boost leg's gate then
    takes its charge from iref.

- Status: open in ``signoff/pending``. A replica bias that gives the pfet diode the tail's
  source-drain voltage would remove both modulation terms and is the next step.

Noise decks with the VCO disabled
---------------------------------

- Seen: after the command benches moved to an enable sequence, ``isf`` at tt read 6 dB better
  than before and the ntail ISF weighted almost no tail noise.
- Cause: the en source became a pulse from 0 V, and the operating point of ``.noise`` takes a
  pulse at its initial value, so the held-bias and gate-noise decks ran with the tail off.
- Fix: the en source carries a dc value of vdd beside its pulse. ``.op`` and ``.noise`` see en
  high, and the transient still starts with en low (checked on a small deck).

Tail gate too slow to settle through its diode
----------------------------------------------

- Seen: a bypass across the 1 Mohm filter resistor alone did not meet start-up.
- Cause: the pfet diode has only 100 uA to pull about 30 pF of tail gate down 1.2 V, about
  300 ns, and then settles with C/gm of about 30 ns.
- Fix: a boost leg in the bias, a nine-fold copy of the mirror and the diode that joins pbias
  for about 110 ns after enable, so the gate slews and settles ten times faster at the same Vsg.

Fast-start timer well forward biased
------------------------------------

- Seen: 11 uA into the p-well of the tail's timer nfet while its output was pulled to en.
- Cause: the tail has no vss pin, so that nfet sits in a p-well on pbias, and the output went
  below pbias.
- Fix: the timer's inverter runs from vdd to pbias, so its output never falls below pbias. In
  layout these nfets need a deep n-well.

Bypass too weak at ss_cold
--------------------------

- Seen: at ss_cold the tail gate stuck 150 mV high and the tail ran at 0.2 mA, while the first
  startup bench still printed t90 of 132 ns from the noise kick alone.
- Cause: an nfet_01v8 bypass has little overdrive at about 0.9 V of gate drive.
- Fix: an nfet_01v8_lvt bypass 80 um wide, and the startup bench reports t90 only when the
  amplitude, its late drift and the tail gate have settled (999 ns otherwise).

Boost gate switch at ss_cold
----------------------------

- Seen: the boost ramped slowly at ss_cold and left the gate 11 mV high.
- Cause: an nfet_01v8 of 1 um could not pass 0.8 V.
- Fix: an nfet_01v8_lvt switch 10 um wide.

Boost ending before the bypass
------------------------------

- Seen: at ff_hot a pbias glitch at the end of the boost froze a 10 mV error into the gate.
- Cause: the boost ended while the bypass still joined pbias to the gate.
- Fix: matched RC timers, the boost's 1.5 times the bypass's, so the boost always ends last.

Boost timer oscillated
----------------------

- Seen: the boost timer oscillated at ff_hot.
- Cause: its threshold was taken from pbias, which the end of the boost itself moves.
- Fix: a separate 12.5 uA replica level for the timer threshold.

Half-on timer inverter
----------------------

- Seen: the bias drew 0.222 mA at ff_hot.
- Cause: a plain inverter after the replica-level timer sat half on.
- Fix: a pfet against a 490 kohm pull-down, 0.134 mA at ff_hot.

Operating point of a long narrow nfet
-------------------------------------

- Seen: a NaN operating point at the ss corners.
- Cause: an nfet_01v8 of w = 0.42 um and l = 20 um used as a pull-down.
- Fix: a res_high_po in its place.

Comparisons in a control block
------------------------------

- Seen: the startup bench wrote stray files and its settle test never held.
- Cause: ngspice reads ``<`` and ``>`` in ``.control`` lines as file redirection.
- Fix: ``lt`` and ``gt``.

Packet breakpoints skipped
--------------------------

- Seen: on the LC fixture, one PWL source for all 32 packets hit only the first packet's
  corners as time points, and one PWL per packet hit 101 of 128.
- Cause: ngspice chains PWL breakpoints from one corner to the next, and the chain breaks on
  rounding.
- Fix: every packet has its own PWL, and the ISF uses the charge that each run actually
  delivered on its own time steps, which differs from the nominal charge by up to 1.3 %.
