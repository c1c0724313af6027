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
