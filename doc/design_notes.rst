Design notes
============

Each entry is a failure met while building the VCO, with its cause and the fix that was kept.
Figures name the bench and corner that showed them. They are from the schematic up to the
section on the drawn core, whose entries say which netlist each figure comes from. The entries
up to "Packet breakpoints skipped" belong to the first cut. The rest came with its revision after
the design review of the first cut, which replaced the fast start, the boost leg and the first
varactor, so some early fixes no longer stand in the circuit.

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
- Cause: pfet_01v8 has a threshold of about -1.25 V at ss_cold, which leaves a 1.62 V inverter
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

- Status: closed by the revision's cascoded mirror and longer tail (see "Supply rejection of the
  tail current" below).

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

Enable by current steering
--------------------------

The bias and the filtered tail gate stay settled whenever the reference current flows. en only
steers the tail current between the core (``XMSC``) and a dummy nfet diode (``XMD``) that holds
the tail's drain near ntail's oscillating level, so the gate never slews on enable and the tail
never leaves saturation. A start timer closes the bypass across the filter resistor and drives
``start``:

- en low empties the timer at once, so ``start`` is high and the bypass is closed while disabled;
- the timer is charged by a 1:480 copy of the tail whose gate is the filtered gate, so after a
  supply ramp or a late reference current it cannot time out before the gate has arrived;
- a 1 Mohm leak empties it once the reference current has gone.

We chose this over the first cut's mended timers because the gate then needs no slew in the two
timed cases (en rising, 30 ns low pulse). Both reach 90 % of the amplitude in 5 to 11 ns at every
corner (``startup``), because the full tail current is there at once. The price is the disabled
current: with en low and the reference on, the tail runs into the dummy (``startup``
disabled_ma, 3.5 mA at tt). Power-down is en and the reference low together.

Tail gate not settled after power-up
------------------------------------

- Seen: ``startup`` at tt, supply ramp and late reference current: the tail gate ended 9.2 and
  8.9 mV from pbias, so both cases read 999.
- Cause: the bypass, a 4 um nfet of about 700 ohm, with the gate's 60 pF made a 42 ns settling
  time. The timer starts when the gate is about 60 mV from pbias and ran out with 2 to 9 mV left,
  which the 4 Mohm filter then holds for hundreds of microseconds.
- Fix: a 20 um bypass (about 150 ohm) and the diode at 1:8 of the tail in place of 1:12. The
  ``start`` inverter's nfet is long, so the bypass opens slowly and its channel charge goes back
  to pbias. The gate now ends within 1.2 mV of pbias in those cases at every corner.

Slow arrival of the reference current
-------------------------------------

- Seen: in a deck of the bias and tail alone at tt, pbias did not move for about 100 ns after the
  reference current started.
- Cause: the first cascodes were 800 um wide at L = 1 um and the mirror devices 240 um at
  L = 2 um. The 50 uA reference needed about 150 ns to charge their gates.
- Fix: mirror devices at L = 1 um and cascodes sized for the same density at a fifth of the area.
  The supply rejection was checked again after the change.

Break before make at the steering switches
------------------------------------------

- Seen: at ss_cold the tail's drain rose to 1.52 V for about a nanosecond after en rose, and the
  gate took a 1.9 mV kick.
- Cause: both switches were driven straight from en and en_b, so the dummy let go before the core
  switch closed.
- Fix: the dummy switch takes en_d, one inverter later than en_b.

Kick seeds
----------

- Seen: ``signoff sim`` refuses a deck with ``setseed`` in its control block, because a deck
  simulates one sample.
- Fix: two trrandom sources of the same density at the tank. Each run turns one of them off, and
  the second source draws other numbers than the first (checked on a small deck), so the second
  run starts from another noise sequence. ``startup`` prints both t90 and their spread
  (kick_spread_pct), which a row holds to 10 %.

Frequency against tail current read from the disabled state
-----------------------------------------------------------

- Seen: ``push`` printed 97.5 MHz/mA at tt and 197 MHz/mA at ss_cold for a 30 uA step into ntail.
- Cause: the step was held from the operating point. With en low the core has no other current,
  so the two runs started from different disabled states (ntail forward biasing its n-well at
  -30 uA), and the first varactor's gates, which settled over about 1.2 us, still held it at
  180 ns.
- Fix: the step starts with en. ``push`` read 43.0 MHz/mA at tt with the first varactor.

Tail gate filter noise
----------------------

- Seen: with the L = 2 um tail, the first cut's 1 Mohm in four 250 kohm segments (w = 1 um) and
  10 pF, the filter's noise current at 1 MHz was 6.5 dB below the tail's own (a ``.noise`` deck at
  tt with ntail held).
- Cause: the tail's gate capacitance (49 pF) is most of the filter capacitance, and the wide
  resistor's body capacitance shunts its upstream segments.
- Attempts at tt, filter noise relative to the tail's channel noise: 1 Mohm (w = 1 um) with
  30 pF, -9.0 dB, and with 50 pF, -11.0 dB; 2 Mohm (w = 0.35 um) with 10 pF, -9.8 dB, and with
  30 pF, -12.3 dB; 4 Mohm (w = 0.35 um) with 10 pF, -12.0 dB, and with 20 pF, -13.3 dB; 6 Mohm
  with 1 pF, -10.7 dB.
- Fix: 4 Mohm of w = 0.35 um in four segments and 10 pF of MIM, which keeps the bypass fast.
  ``startup`` prints filter_noise_db of -11.0 to -12.8 dB over the corners.

Supply rejection of the tail current
------------------------------------

Attempts, each the tail current's change per volt of supply at ss_cold from a deck of the bias
and tail alone, with ntail held at its oscillating level and the bench's 1 Mohm reference
source (2.2 %/V of the total):

- first cut (nfet mirror and tail at L = 1 um): 23.9 %/V;
- nfet mirror at L = 4 um: 17.1 %/V; at L = 8 um: 14.3 %/V; with the tail at L = 2 um as well:
  11.9 %/V, and at L = 4 um: 11.0 %/V. A long mirror alone cannot reach 8 %/V, because at 0.3 V
  of drain it is barely in saturation;
- cascoded nfet mirror (reference resistor 1.6 kohm) with the tail at L = 2 um: 7.4 %/V;
- the same with the cascodes at L = 0.5 um: 8.7 %/V (rejected);
- the kept circuit, with the tail's own Vsd reduced by the steering switch: 8.3 %/V at ss_cold
  and 7.8 %/V at ss_hot with a 400 um switch, and 7.7 %/V and 7.1 %/V with the kept 800 um switch.

Varactor attempts in inversion mode
-----------------------------------

- Seen: no gate-bias window for the pfet_01v8 pair (source and drain on vtune, n-well on vdd).
  Figures from a private large-signal deck (the pair alone, 1.0 V differential drive at 2.45 GHz),
  with Kvco taken at a 2.11 pF tank:

  - attempt 1, 2.5 pF coupling, 36 fingers of 5 x 0.5 um, Vgb 0.42 V: span 158 fF and Kvco
    189 MHz/V at ss_cold, oxide 2.03 V at ff_cold (2.17 V at 1.3 V amplitude);
  - attempt 2, 0.47 pF coupling, 100 fingers: oxide 1.975 V at Vgb 0.35 V (ff_cold, 1.3 V),
    span 86 to 89 fF and Kvco 118 to 126 MHz/V at ss_cold for Vgb 0.35 to 0.45 V. The C-V moves
    0.24 V per volt of n-well, 28 MHz/V of pushing at this size and about 45 at the span needed;
  - attempt 3, 1.27 pF coupling, 100 fingers: oxide 2.02 V at Vgb 0.45 V, Kvco 267 to 285 MHz/V
    at ss_cold.

- Cause: the C-V edge sits at Vgb plus the threshold magnitude with the body effect, 1.1 to 1.5 V, and is about
  0.45 V wide. The oxide needs Vgb above about 0.65 times the coupling ratio, so only 0.5 to
  0.6 V of the 1.62 V range tunes at ss_cold. The pfet_01v8_lvt pair was sharper still and has
  the same body effect.
- Fix: an accumulation pfet_01v8 with 1 um fingers and its n-well on vtune, with n-taps between
  its rows. It has no body effect, and its transition is 1.0 to 1.4 V wide for each unit of span.
  Its n-well path is an explicit resistor of 0.24 squares a finger at the kit's n-well sheet
  resistance for the corner. The departure is listed in ``signoff/pending``.

Start switches on the varactor gates
------------------------------------

- Seen: gates 7 to 16 mV off vgb after start ended (private deck, tt, stand-in bias).
- Cause: at enable the tank common mode rises from 0.05 to 0.57 V and pushes about 1.3 pC
  into each gate. A high-impedance vgb could not take it. A transmission gate with the gate
  swing across it rectified by about 80 mV, and its channel charge kicked the gates at release.
- Fix: no switches. A native follower makes vgb stiff, and 3 kohm gate resistors settle the gates
  in about 12 ns, at about 4 % of the coil's conductance.

Bank charge on vbank
--------------------

- Seen: vbank swung between 0.6 and 1.43 V during code steps, and the frequency drifted 3 MHz
  over 700 ns (private deck, tt). The first vtune point read 9 MHz above the second.
- Cause: each unit that turns off draws up to 2 pC from vbank, and the tank pushes charge back
  through the unit capacitors at enable.
- Fix: the off level comes from a native follower of filtered vbank.

Gates unsettled after a unit turns on
-------------------------------------

- Seen: 3 to 4.8 mV of gate error at codes 3, 6 and 7 (private tune deck, ss_hot).
- Cause: the switch nodes discharged through 5 to 20 kohm and pulled the tank common mode for
  about 7 ns.
- Fix: w = 1 um nfet pull-downs on the switch nodes, and 14 ns segments.

Bank on-switch oxide at the fast corners
----------------------------------------

- Seen: ``tune`` oxide_max_v of 1.994 V at ff_cold and 1.9995 V at ff_hot.
- Cause: an on switch has vdd on its gate while the tank ripples its channel 10 to 20 mV below
  vss.
- Fix: the on switch's nodes sit on a 50 mV tap of the off-level follower's load. ``tune`` then
  reads 1.932 V at ff_hot.

Tune bench errors
-----------------

- Seen: vgate_error_mv printed empty and the refusal never fired (tt).
- Cause: a vector named ge is read by ngspice as the comparison operator.
- Fix: renamed.

- Seen: a 15 mV gate shift from code to code (tt).
- Cause: the gate error was averaged over 4 ns, which is not a whole number of cycles.
- Fix: the error is averaged over exactly 8 periods, between zero crossings.

- Seen: 7.5 CPU minutes for one transient per vtune point.
- Cause: the trrandom kick sets a breakpoint every 10 ps for the whole run.
- Fix: a 2 mA, 200 ps pulse kick. The bench takes 2.6 to 2.9 CPU minutes per corner, and its
  figures moved by at most 3 MHz.

Gate errors read over part of a cycle
-------------------------------------

- Seen: every command bench refused its 2.45 GHz search at tt, with a varactor gate 4.9 mV off
  vgb.
- Cause: the settling check took the mean of the samples over 10 ns, which is neither a whole
  number of cycles nor weighted by time, while the gates swing by 0.5 V.
- Fix: the gates and their levels are averaged over whole cycles of the tank
  (``tank.waveform.cycle_mean``, and between zero crossings in ``vco``). ``vco`` reads 0.1 mV at
  tt.

Buffers drawing current in power-down
-------------------------------------

- Seen: ``startup`` with en and the reference low: 1.0 mA at tt and 2.2 mA at ff_hot.
- Cause: with the tank idle each self-biased inverter sits at its trip point.
- Fix: en opens a footer under the first inverter and holds its output high, which leaves both
  inverters without a path. ``startup`` off_ua reads 3.8 uA at tt.

Gate sensitivity below its own check
------------------------------------

- Seen: the 20 nA per gate that ``isf`` injected to find the frequency's sensitivity to the
  varactor gates moves them by about 0.03 mV through 3 kohm, below the bench's 0.1 mV check.
- Fix: the current goes into vgb, which moves both gates together and leaves them settled on it.
  The gate noise is taken as the common mode of the two gates, from ``.noise`` of one gate and of
  their difference, because the follower's noise reaches both gates alike.

ISF shifts read before they settled
-----------------------------------

- Seen: ``isf`` at tt (first cut's circuit) at 10-cycle spacing: the delay still moved across the
  reading window by up to 3.5 % of the shift at tankp and 7.2 % at ntail.
- Cause: a packet's amplitude disturbance decays by about 0.65 a cycle, later more slowly, and
  turns into phase while it decays.
- Fix: packets 14 cycles apart and a 2 % drift check. Worst drift 1.16 % (tankp) and 1.38 %
  (ntail). A packet whose own shift is below the rms shift of its sequence is held to 2 % of that
  rms shift, because near a zero of the ISF the earlier packets' tails still move the delay.

Slow node read as half its dc term
----------------------------------

- Seen: ``tests/cases/lc_slow_fixture.spice`` (capacitance on a node that drains over about 245
  cycles): single packets read after 1200 cycles give c0 = -0.495, the 10-cycle sequence read
  -0.221 with the sizes agreeing within 0.27 %.
- Cause: each packet detunes the tank long after its window, and the error is linear in the
  charge, so the size check cannot see it.
- Fix: the drift check, which fails the sequence at 27 of 32 packets (up to 7.1 %).

Packet runs too slow at a 1 ps step
-----------------------------------

- Seen: ``isf`` at tt took 841.6 s of CPU (seven 1 ps runs, each settling 180 ns).
- Fix: 2 ps between packets, and PWL points 1.25 ps apart that keep the step under 0.7 ps within
  25 ps of each packet. The ISFs agree with an all-1 ps run within 0.62 % (tankp) and 0.72 %
  (ntail) rms at tt.

Packet runs resumed at the wrong temperature
--------------------------------------------

- Seen: the packet runs, resumed with ``snload`` from one saved settling run, oscillated 1.9 %
  faster than the saved run at ss_cold, 2.6 % slower at ss_hot and 2.7 % faster at ff_cold,
  while at tt they matched. The packets then drifted through the cycle, and the two packet
  sizes disagreed by 7.1 % at ss_hot and 126 % at ff_cold.
- Cause: a resumed circuit takes the kit's resistors at their 27 C values (a res_high_po fed by
  1 uA settled 0.46 % off its -40 C voltage after a resume, towards its 27 C one), so the bias
  levels that set the varactor moved.
- Fix: every packet run settles from the operating point as the first run did, at about 1.5
  times the CPU time.

Delay noise at a 5 ps step
--------------------------

- Seen: LC fixture at 5 ps between packets: the sizes differed by 7.5 % and delays jittered by
  about 15 fs on identical time points. Drift 5.9 % at 3 ps, 0.92 % at 2.5 ps, 0.49 % at 2 ps.
- Cause: Newton stops at reltol = 1e-3, and the two runs converge to different points within it
  once the predictor is poor. A tighter reltol makes the step control diverge between runs.
- Fix: 2 ps between packets.

Crossings interpolated linearly
-------------------------------

- Seen: crossings from every fifth point of a 1 ps VCO run were off by up to 6.8 fs (linear).
- Fix: the ISF readings take the root of a cubic through four points (0.1 fs at 5 ps). The LC
  fixture's drift at 1 ps fell from 0.67 % to 0.22 %.

Snapshot keeps its step and stop
--------------------------------

- Seen: a run resumed from a 5 ps snapshot kept 5 ps and ran to the saved run's stop.
- Fix: the settling run uses the packet runs' step. The snapshots have since gone (see above).

Packet breakpoints lost after a resume
--------------------------------------

- Seen: PWL points that all lie after the saved time are not honoured by a resumed run.
- Cause: ngspice sets a PWL's next breakpoint only when the run reaches one of its points.
- Fix: each settling source has one zero point just after the settling, repeated in every packet
  PWL. It stays now that the runs are not resumed, so that all runs share their breakpoints.

Known answers that could not fail
---------------------------------

- Seen: assertions on 1e-14 C charges and 1e-22 A^2/Hz densities passed with the sign flipped.
- Cause: ``pytest.approx`` adds an absolute tolerance of 1e-12 by default.
- Fix: ``abs=0`` on such assertions.

Crossings outside the locked corners
------------------------------------

The shortest benches of every block (``vco`` for the core, buffer and bank, ``startup`` for the
bias and tail, ``cv`` for the varactor) were run once by ``make crossings``
(``signoff/extra/crossings.toml``, schematic) at five crossings that the specification's ranges
allow: ss at -40 C with low resistors and capacitors, ss at 125 C with low passives, ff at
125 C and 1.62 V, ff at -40 C with high passives, and ss at -40 C and 1.98 V. No block stopped
working:

- gm_rp 2.67 to 4.30, t90 6.6 to 10.3 ns, supply current 3.62 to 4.71 mA, buffered swing 103 to
  108 % and duty 50.7 to 51.5 %;
- tail headroom at least 0.392 V (ss at -40 C, low passives), filter noise -11.1 to -12.2 dB,
  settling after a supply ramp 240 to 286 ns and after a late reference 141 to 199 ns, kicks
  within 6.6 %;
- gates settled within 0.28 mV (tail) and 0.08 mV (varactor).

The frequency at code 100 and vtune = vdd/2 fell to 2.288 GHz with ff transistors and high
passives. That setting is held to 2.3 to 2.6 GHz at tt only, and the band plan covers the range
through the other codes, so it is recorded here and not kept as a row. The tuning range itself
(``tune``) was not run at the crossings.

On the extracted core, ``make crossings`` (now with ``tune``) was run once more on the
circuits and layout of commit 49c64a1. Two cases miss, and both are listed in
``signoff/pending``:

- coverage_low: the lowest frequency is 2.347 GHz at ss, -40 C with low resistors and
  capacitors and 2.302 GHz at ss, 125 C with low passives. The MIM capacitors of the bank and
  the varactor coupling follow the cap corner, so the whole band moves with it. The codes still
  span 2.35 to 2.86 GHz there, so the range is wide enough, but one band plan cannot sit on both
  cap extremes while ff at -40 C with high passives keeps coverage_high with only 20 MHz
  (2.620 GHz). ss at 125 C with high passives, which would be the hardest case for
  coverage_high, was not run. No attempt has been made yet.
- startup_time: at ss, -40 C and 1.98 V with high passives the bench reads 999 ns after en and
  after both kicks. The VCO reaches 90 % of its amplitude 8.5 ns after en, with the tail gate
  0.2 mV from pbias, but the start timer releases the filter bypass 159.8 ns after en, 0.9 ns
  after the bench's reading window opens, and the bench counts no start-up before the bypass
  has opened. On the schematic the timer ended in time at every crossing. No attempt has been
  made yet. The window was left where it is, because moving it would change what the row
  measures.

Everything else held: gm_rp 2.67 to 4.30, t90 6.4 to 11.7 ns elsewhere, band_overlap at least
20.7 MHz, Kvco at most 140 MHz/V, oxide at most 1.932 V, amplitude 0.892 to 1.138 V, tail
headroom at least 0.392 V, settling after a supply ramp at most 292 ns and after a late
reference at most 206 ns, kicks within 7.5 %. The frequency at code 100 fell to 2.288 GHz with
ff transistors and high passives, as on the schematic.

On the drawn core of commit 219725d, ``make crossings`` was run again with a sixth crossing, ff
at 125 C and 1.98 V with high passives (see "Band top short at ff, 125 C with high passives").
coverage_high holds there at 2.613 GHz. The two coverage_low misses stand at 2.346 GHz (ss,
-40 C, low passives) and 2.302 GHz (ss, 125 C, low passives), and the start timer at ss, -40 C
and 1.98 V with high passives still reads 999 ns. Both stay listed. Everything else held:
band_overlap at least 16.7 MHz, kvco_max at most 147.7 MHz/V (ss, -40 C, low passives),
oxide at most 1.930 V, tune_gates_settled at most 1.78 mV, amplitude 0.884 to 1.138 V, gm_rp
2.67 to 4.29, tail headroom at least 0.391 V, settling after a supply ramp at most 294 ns and
after a late reference at most 206 ns, kicks within 9.1 % (ff, -40 C, high passives). The
frequency at code 100 fell to 2.276 GHz at the new crossing.

Drawn core
----------

The core is drawn by ``layout/core.tcl`` from the kit's device generators, one script a block
(``xcp.tcl``, ``tail.tcl``, ``varactor.tcl``, ``bank.tcl``), stacked from the coil's side as bank,
varactor, pairs and tail, with the tank straps on metal5 and the other pins routed in a channel
on the left. ``make layout`` builds it and ``signoff/core.toml`` checks it. The entries below are
the failures met on the way. Block checks used scratch configurations of kind analog with the
block alone (``signoff run ... --only drc,lvs``), not kept.

Repeated generator cells
~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``expected boolean value`` on the second identical device (Magic, tail block).
- Cause: ``cellname list exists`` returns the cell's name once it is there, not 1.
- Fix: ``dev`` in ``layout/devices.tcl`` compares the answer with ``0``.

Source and drain straps shorted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: vdd, vss and ntail all on one net in LVS (tail block).
- Cause: ``viadrn 40`` without a sign centres the drain contacts, so the horizontal straps
  crossed both. On this machine ``viasrc -40`` puts the source contacts at the bottom of the
  fingers, the reverse of the recipe's wording.
- Fix: ``viasrc -40 viadrn +40`` where the straps run below and above.

Resistor guard rings against the precision resistor rules
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: rpm.3 with rpm.6 and nsd.5a in Magic's full rules on every res_high_po of the tail
  filter, reproduced on a single generator resistor.
- Fix: the filter resistors are drawn without their own rings (``guard 0``) inside the vdd
  n-well of the tail rows, which is tied by those rows' rings.

MIM spacing in the bank
~~~~~~~~~~~~~~~~~~~~~~~

- Seen: over 1,100 capm.8, capm.11 and capm.2b errors on the first 63.5 um bank.
- Cause: via2 under capm, bottom plates 0.6 um apart, via stacks within 1.34 um of capm.
- Fix: re-planned to 76 um. Bottom plates are reached only through their strip beside the axis,
  and the two 35 um level capacitors are stacked.

Bank nets split or shorted (LVS)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: von on vss, and 23 nets in the layout against 20 in the schematic (bank block).
- Cause: a ring via reaching 0.045 um into both diffusion stripes of a pull-down, and unit
  straps sized from the ring instead of the diffusion.
- Fix: the via moved onto the ring strap, the lines extended onto the straps.

Extracted fingers ten times slower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``vco`` at tt took 10 CPU minutes on Magic's netlist against 44 s on the schematic, and
  was stopped there.
- Cause: Magic writes every finger as its own instance, 1,152 for the core against 40.
- Fix: ``layout/netlist.py`` merges parallel fingers of one size on the same nets into one
  instance with m (and mult, which scales the kit's mismatch term as independent fingers would),
  keeping the total junction areas. The VCO benches simulate that netlist through the core's
  ``extracted`` key. ``vco`` then takes 70 s. The match of the merged netlist with the schematic
  is checked by signoff.

MIM plates counted twice
~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: 106.9 fF between the plates of a lone 35 um cap_mim_m3_1 beside the model's 2471 fF at
  tt, 4.3 % (``make mimcheck``), and the same term on every MIM of the core: 65 fF of the 179 fF
  that extraction added to the differential tank at tt (``core`` bench, code 100).
- Cause: Magic's sky130 tech puts the MIM layers out of the metal stack, so the top plate does
  not screen metal4 from metal3 and their overlap (84.03 aF/um2 in the tech file) is added. The
  kit's model already holds the measured capacitance of the whole plate.
- Fix: none in the extraction, which is signoff's (a 'tool:' row in ``signoff/pending``).
  ``layout/netlist.py`` takes the overlap out of the plate wiring, about 1 fF of real wiring is
  left on each unit capacitor. Trimming against the double count instead would have moved the
  band up on silicon by 1.6 % at code 111, past coverage_low at ff_cold.

Frequency after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``vco`` at tt read 2.3135 GHz on Magic's netlist and 2.3459 GHz with the MIM overlap
  out, against 2.4086 GHz on the schematic.
- Cause: 114 fF of real wiring on the differential tank at tt (``core``), 40 fF of it in the
  pairs' drain columns and buses, beside the shared drain diffusion that halves their junction
  area.
- Fix: the trim halves shrink from 15.1 to 14.2 um (0.47 to 0.41 pF each). The bottom plate
  crossings of the trim then missed the smaller plates and LVS split two nets, so the halves
  keep their strip edge and the crossings reach 0.45 um further. In the CI run of commit
  49c64a1 the extracted VCO then reads 2.4032 GHz at tt, coverage_high 2.613 GHz and
  band_overlap 16.0 MHz at ss_hot, and coverage_low 2.284 GHz at ff_cold.

Varactor well resistance as drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the drawn rows have a 0.79 um finger pitch, 0.39 um from the diffusion to the tap below
  and 0.75 um to the tap above (the gate contacts sit there), where the model assumed 1.05, 0.34
  and 0.34 um.
- Fix: the spreading resistance follows the drawing, 0.438 squares a finger instead of 0.241
  (about 5.0 ohm a side at tt). It sits in ``circuits/varwell.spice`` beside the core, because
  Magic extracts no well resistance and LVS refuses an ideal resistor inside the core.

Probes of a flat core
~~~~~~~~~~~~~~~~~~~~~

- Seen: ``no such vector as 'v(xvco.xcore.xtail.gate)'`` in ``vco`` on the extracted core.
- Cause: the extracted core is flat and names that net ``xtail_gate``.
- Fix: the decks probe the flat names, and the command benches ask ``vcorun.net`` for the
  netlist's own name. The decks therefore need the drawn core; ``--schematic`` runs of them fail
  at those probes.

Circuit fault inside the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the planted fault with the band MSB and LSB swapped in ``circuits/bank.spice`` gave no
  band_overlap figure at any corner, because signoff refuses an extracted core that no longer
  matches the patched schematic. Patching the drawn bank's pin labels instead stops
  ``signoff extract`` at its own LVS.
- Cause: every block of the core is now judged as drawn, so a slip inside it is a layout slip
  and LVS catches it before any bench runs.
- Fix: the swap moved to where ``circuits/vco.spice`` wires its band pins to the core, which stays
  a schematic, and band_overlap judges it there. The layout fault of the core (a missing tank
  strap via) is caught by LVS in ``signoff/core.toml``.

Kick agreement on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the first full run on the extracted core read kick_spread_pct of 0.2 % (ff_cold) to
  8.8 % (ff_hot), against 10.5 % at ss_cold on the schematic, where the row missed.
- Cause: nothing was changed for it. The two kicks still give t90 about a nanosecond apart, and
  the spread moves with the tank's capacitance, so the row now holds with little margin and may
  miss again when the tank moves.

Model and its fit
-----------------

``model/vco.va`` is fitted in each run of the ``model`` bench to one transient of the whole VCO
with the extracted core: codes 000 and 111 at five vtune levels for the fit, codes 010 and 101 at
the four levels between them held out. The entries below are the failures met on the way.

Model phase without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the model's transient stopped at its initial operating point with a singular matrix.
- Cause: a phase that is only integrated has no dc solution, and ngspice 45 evaluates the
  transient's own operating point with ``analysis("static")`` false, so that test alone does not
  catch it.
- Fix: the phase is also held at zero while ``$abstime`` is zero. The envelope then starts at
  its settled value, so a run with en high begins oscillating at full amplitude.

Gates unsettled after three bits switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``model`` refused its reading 28 ns after the code stepped from 000 to 111 at vtune 0,
  with the varactor gates 3.4 mV (ss_cold) and 5.4 mV (ss_hot) off vgb against its 2 mV check.
  tt and the ff corners passed.
- Cause: the tune bench steps one bit at a time in Gray order, 14 ns apart. Here all three bits
  switch at once, so the tank's common mode moves further and the gates recover over more of
  their 12 ns time constant.
- Fix: 56 ns after each code step. Every reading then passed at all five corners.

CI over two hours on two cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the ``.ci/run`` of the drawn core took about 129 minutes on two cores, against 120, and
  the model bench and its fault add about 13 CPU minutes.
- Cause: the ``push`` bench ran its six readings at a 2 ps largest step, 43 to 53 s each at tt,
  while ngspice's own error control already holds the step near 2 ps at 5 ps (30,005 points in
  60 ns of the vco bench). The ISF packet runs, about 100 s each, are most of the rest, and each
  must settle from the operating point (see "Packet runs resumed at the wrong temperature").
- Fix: ``push`` takes the 5 ps step of the other command runs, 20 to 27 s a reading. Pushing read
  16.14 against 16.16 MHz/V at tt and 18.51 against 18.57 MHz/V at ss_cold, Kvco 96.5 against
  96.7 MHz/V at tt (one ``push`` run at each step). The second circuit fault is caught at the
  vco bench's supply_current, a tt-only row, so it costs one short run.
- Still over: ``.ci/run`` of commit e07dd78 on two cores took 2 h 11 min (245 CPU minutes),
  green. The isf packet runs and the 2.45 GHz searches of isf and push were cut later (the four
  entries that follow).

Band search of two minutes a corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the 2.45 GHz search of ``isf`` and ``push`` took 7 settled runs at tt (about 133 CPU s)
  and 9 at ss_hot and ff_cold, and ``push`` took 267 CPU s at tt and 335 s at ss_hot.
- Cause: every band end and every tuning step was a run of its own, each settling 180 ns from
  enable before a 10 ns reading.
- Fix: one survey run reads codes 001 to 101 at both vtune ends and code 011 on a vtune
  staircase, with a 100 ohm vtune source. The walk and the choice of code take their ranges
  from it, and the vtune steps start from its curve. The varactor gates lag a vtune step by up
  to about 20 mV, so each survey reading is placed at vtune less that lag and is held to 40 mV
  on the gates instead of 2 mV (the tail gate keeps 1 mV). Survey readings only steer the search,
  and settled runs still confirm the frequency. ``push`` reads both Kvco points in one run, 40 ns
  after the vtune step, each with the settled runs' checks.
- Result: the search took the survey and two settled runs at tt, ss_hot and ff_cold (about 92
  and 99 CPU s at tt and ss_hot), and ``push`` 219, 225 and 209 CPU s. The codes were the old
  ones. Against the old search, pushing read 16.133 against 16.144 MHz/V at tt, 15.318 against
  15.261 at ss_hot and 12.784 against 12.777 at ff_cold, and Kvco 95.86 against 96.54, 41.43
  against 41.23 and 86.52 against 86.48 MHz/V.
- Still open: the survey's curve misses the settled frequency by 1.5 to 3 MHz, so one settled
  step is not enough.
- Tried and not kept: the tail current step of ``push`` and the two gate-bias currents of
  ``isf``'s gate sensitivity, each stepped within one run as Kvco is. 40 ns after the step the
  frequency read 6 % less change (dfdi 36.1 against 38.3 MHz/mA at tt) and the gate sensitivity
  7 to 9 % less than from settled runs, so each current keeps a run of its own.

Noise kicks as breakpoints
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the vco bench of commit 96e58d2 took 82.4 CPU s at tt on the machine of the CI figures
  in the README, and ``startup`` about 400 s, although they run at 5 and 10 ps largest steps.
- Cause: a trrandom kick sets a breakpoint every 10 ps for the whole run. After each one ngspice
  restarts its step at a tenth of the gap and takes a first-order step, which also damps the
  tank, so the settled amplitude read 0.2 % (vco) and 0.5 % (startup) low.
- Fix: ``vco`` takes the tune bench's 2 mA, 200 ps pulse, because every figure it prints is read
  from the settled oscillation. ``startup`` keeps both noise kicks until the tank has grown far
  above them (to 30 ns, from 220 to 259 ns around the second en edge, to 300 ns on the supply
  ramp and to 200 ns with the late reference), then alters both to a quiet trrandom and resumes
  at 10 ps steps. A t90 reads 999 ns if the tank is below half its final amplitude when its
  kick stops. Up to there each kick draws what it drew before. The kicks stop and restart
  together, because with the first kick restarted alone the second kick's run drew the first
  kick's numbers one sample late, and the two t90 agreed within 0.14 % at tt and ff_hot.
- Result (the CI runs of commits 4326c0f and 7e1c988, old against new): ``vco`` at tt reads 2.4032
  against 2.4021 GHz, amplitude 1.0416 against 1.0437 V, swing 105.56 % in both, current 4.1751
  against 4.1753 mA and duty 51.298 against 51.273 %, and the mismatch samples and the other
  corners move alike (amplitude by up to 0.2 %). Its settling errors moved too (CI runs of commits
  e07dd78 and 1031ec4), the varactor gates' by up to 0.16 mV (0.202 to 0.039 mV at ss_hot) and the
  tail gate's by up to 8 uV, inside their 2 mV and 1 mV. In ``startup`` the first kick's t90 is
  the old one within 3 ps at every corner, and the second kick's at tt, ss_cold and ff_cold, but
  it moved from 12.80 to 13.22 ns at ss_hot and from 9.17 to 9.57 ns at ff_hot, so the random
  stream's position in the second kick's run depends on more than the count of kick samples. That
  was not traced further. kick_agreement moved from 4.09 to 7.46 % at ss_hot and from 8.84 to
  4.37 % at ff_hot and is the old figure elsewhere. The t90 after the en pulse draws new numbers and
  moved by up to 0.49 ns. settle_after_ramp and settle_after_reference moved by up to 1.6 ns,
  tail_headroom by up to 1.8 mV, because the runs no longer damp the tank at breakpoints after the
  kicks stop (the peak at tt is 1.0437 instead of 1.0389 V). Both sequences stay fixed from run to
  run.
- Note that kick_agreement compares two draws. Other pairs of draws of the same density (sgauss
  sequences in a trial bench at tt, ss_cold, ss_hot and ff_hot, not kept) gave kick_spread from
  0.3 to 12.7 %, the largest at ff_hot, so the row holds with the draws it has and does not bound
  the spread.

Bank fault caught by a refusal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: with the band bits swapped, band_overlap failed as no value at every corner, because the
  tune bench refused its readings (design review of the drawn core, finding 34), and the fault
  reran tune at five corners.
- Fix: ``benches/order.sp`` reads codes 011 and 100 at vtune = vdd/2 in one 234 ns transient at
  tt, with a project row band_order on their difference (at least 30 MHz, half an LSB step) and
  its own settling rows for the tail gate and the varactor gates. The fault is aimed at that row.
- Result: 63.45 MHz on the design and -298.3 MHz with the fault, where the core sees codes 110
  and 001, with the gates settled in both (35 CPU s a run).

ISF packet runs paired
~~~~~~~~~~~~~~~~~~~~~~

- Seen: ``isf`` of commit 96e58d2 took 1,225 CPU s at tt and 1,245 s at ss_hot, most of it in
  nine packet runs of about 106 s: a reference and one run for each target, size and sign, each
  settling 180 ns through the enable sequence before its 32 packets.
- Fix: two packet runs. Each carries a block of 32 packets for every target and size, the small
  blocks first, the sign alternating from block to block and four spacings of rest between
  blocks (below). The second run carries every packet with the opposite sign, so each run is the
  other's reference: a reading is Gamma times the charge difference, and the even-order terms of
  the two signs cancel as before. The drift check holds each block to its own shifts. The packet
  runs take the KLU solver (the same time points, 22 % faster on the settling deck).
- Tried on the way, each an isf run at tt unless named: packets 10 cycles apart drifted by 7 to
  9 % across the reading window and 16 cycles apart by up to 2.35 % at ntail at ss_hot, so the
  spacing stays 18. With the blocks in target order, ntail's small block read the slow tails of
  tankp's large one and the sizes differed by 5.5 %. With one sign for every block, the two runs
  drifted up to 1.16 rad apart in phase. A reading then holds the ISF at both runs' phases, so
  the fit takes each reading's basis at both (``isf.uniform_pairs``) and the blocks alternate in
  sign. Runs that far apart can also cross on either side of a packet next to a crossing, which
  read as a 42 fs jump at one packet of ntail's large block at ss_cold and ff_cold (drift 3.0 and
  3.5 %), so a crossing now counts only where both runs cross on the same side of each packet.
- Then the steps: with two runs that each serve as the other's reference, Newton's stops within
  reltol jitter the two runs' delays by femtoseconds, and at the default tolerances the steps
  between packets had to stay at 2 ps. On the LC fixture 4 and 5 ps steps drifted by 5 to 7 %.
  reltol 1e-6 with trtol 7,000 brought that to 0.36 %, but the VCO's two runs then took
  different time points at 2 of 128 packets and the bench refused them. reltol 1e-5 with trtol
  700, a hundred times tighter and a hundred times looser, leaves the step control as it was and
  held at 4 ps. With two spacings of rest ntail drifted 1.88 % at ss_hot, from the first packet
  of a block, so the rest is four spacings.
- Result, one isf run of each at tt and ss_hot: the old way, the paired runs at 2 ps and the
  paired runs at 4 ps that the bench keeps:

  ===================  =======  =======  =======  =======  =======  =======
  Figure               tt old   tt 2 ps  tt 4 ps  ss_hot   ss_hot   ss_hot
                                                  old      2 ps     4 ps
  ===================  =======  =======  =======  =======  =======  =======
  Gamma_rms at tankp   0.4886   0.4896   0.4896   0.4538   0.4545   0.4548
  c0 at tankp          -0.4770  -0.4753  -0.4738  -0.3918  -0.3916  -0.3911
  Gamma_rms at ntail   0.5106   0.5110   0.5103   0.4148   0.4158   0.4156
  c0 at ntail          -1.0122  -1.0122  -1.0108  -0.8228  -0.8246  -0.8241
  pn_1mhz_dbc          -118.95  -118.94  -118.95  -119.84  -119.82  -119.82
  ===================  =======  =======  =======  =======  =======  =======

  At 4 ps Gamma_rms and c0 agree with the old way within 0.7 % and the phase noise within
  0.02 dB. The sizes agree within 1.74 and 1.27 % at tt (0.13 and 0.36 % before). The 4 ps runs
  held at every corner (one run each, ``signoff sim ... isf`` at the five corners): the sizes
  within 1.74 % and the drift within 1.77 %, at ntail at ss_hot, where the ntail ISF and so the
  shifts are smallest. That is close to the 2 % the drift check allows. At tt the worst drift
  is 1.08 %, against 0.93 % at 2 ps and 0.91 % the old way. The bench took 495 CPU s at
  tt against 1,225 s before (``/usr/bin/time``, pytest sharing the machine for part of it).
- The LC fixture holds the new way to its known answers (``tests/test_fixture.py``: Gamma_rms
  of 1/sqrt(2), +1 and -1 at the edges, single packets). The slow fixture still fails the drift
  check, and without it now also fails the sizes check (7.7 %).

Phase noise without its sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: at tt the isf bench gave -119.0 dBc/Hz against -131.4 dBc/Hz from Leeson with F = 1,
  the coil alone and the measured amplitude, and did not say which sources held it (design
  review of the drawn core, finding 37).
- Fix: every .noise source is put in a group by the nets and model of its instance, because the
  extracted core numbers its devices (pair fingers by their gates on the tank, bank and varactor
  parts by their nets, the tail by its gate, the filter as the resistor chain from pbias to the
  tail gate with what hangs on it). The white, slow and varactor gate terms are linear in the
  densities, so each group's part of them adds up to the total, which the bench checks within
  0.1 %. ``tests/test_sources.py`` holds the grouping to two small netlists.
- Result (isf at tt and ss_hot in the CI run of commit 1031ec4, in percent of the total):

  ==================  ====  ======
  Group               tt    ss_hot
  ==================  ====  ======
  varactor gate bias  27.6  9.4
  tail                25.3  37.6
  nfet pair           20.5  21.0
  pfet pair           10.1  13.8
  coil                8.0   15.3
  bias                6.3   0.9
  tail gate filter    1.5   0.0
  bank switches       0.5   1.4
  varactor, rest      0.2   0.7
  ==================  ====  ======


Datasheet mismatch rows empty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: the datasheet's results table, typed out of the CI run of commit e07dd78, showed no
  figure for amplitude_mismatch and asymmetry_mismatch.
- Cause: ``doc/results_table.py`` took a sample's corner from the text before ``_sample_``,
  and values.csv names the samples ``tt sample 1`` to ``tt sample 20``, so they matched no
  corner.
- Fix: the script splits at ``sample`` with a space or an underscore either side. From the CI
  run of commit 1031ec4 the rows show 1.021 to 1.067 V and 50.82 to 51.67 % at tt.

Band top short at ff, 125 C with high passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen: at ff, 125 C, 1.98 V with high resistors and capacitors (iref 55 uA), a crossing that
  no run had reached, the extracted VCO's highest frequency was 2.561 GHz (``tune``, code 000,
  vtune = vdd), 39 MHz short of coverage_high. coverage_low (2.071 GHz) and the amplitude held.
- Cause: ff's thinner oxide loads the varactor pair and the cross-coupled pairs, the high
  capacitor corner loads every MIM of the tank (trim, bank, varactor coupling), and from -40 C to
  125 C the top falls a further 59 MHz. The tank's least capacitance there was 1.931 pF. The
  largest capacitance at the low capacitor corners could not fall, because coverage_low already
  misses at ss, -40 C with low passives (2.347 GHz, listed), so the ratio of the two had to grow.
- Fix: less fixed trim and a larger bank. The trim halves are 12.82 by 14.2 um (were 14.2 um
  squares). The units are widened at their old heights to 24.33 by 22.5, 17.74 by 15.9 and
  12.14 by 11.2 um (were squares of 22.5, 15.9 and 11.2 um), with their switches grown to 52, 27
  and 13 fingers, so each unit keeps its Q. The step from code 011 to 100 had been 11 % (tt)
  to 14 % (ss_hot) larger than the step from 000 to 001, and is now 5 and 7 % larger, which
  keeps band_overlap without a larger varactor. The sizes
  came from a linear fit of each unit's step and off capacitance to the tune runs at the five
  corners and six crossings. The 4-unit's switch-node pull-downs are 2 um wide.
- Attempts, ``tune`` on the extracted core. First, trim halves of 13.44 um and units about 6 %
  larger as squares, with the sizes edited in the extracted netlist: the top reached 2.621 GHz,
  but coverage_low at ss, -40 C with low passives rose to 2.360 GHz, past the listed 2.347, and
  kvco_max there read 149.2 MHz/V. Second, the sizes above, drawn, with 1 um pull-downs: the top
  reached 2.612 GHz, but 14 ns after the 4-unit turned on at ss_hot the varactor gates sat
  2.27 mV off (tune_gates_settled, at most 2 mV; 1.51 mV before). The larger unit pulls the
  tank's common mode for longer through the same pull-downs. Keeping its switch at 48 fingers
  gave 2.31 mV. Third, 2 um pull-downs on the 4-unit: 1.11 mV there, kept.
- A larger varactor, which band_overlap would have needed with the old uneven steps, was not
  tried, because the top band's kvco_max grows with the cube of its frequency and already reads
  147.7 MHz/V at ss, -40 C with low passives.
- Result (``tune`` at the five corners and six crossings on the drawn core of commit 219725d,
  before and after): 2.613 GHz at the new crossing. coverage_high at ss_hot rose from 2.613 to
  2.667 GHz, coverage_low at ff_cold moved from 2.284 to 2.283 GHz, band_overlap fell from 16.0
  to 14.3 MHz (ss_hot), kvco_max rose from 123.3 to 129.5 MHz/V (ff_cold), amplitude_low fell
  from 0.848 to 0.838 V (ss_hot), and tune_gates_settled reads at most 1.52 mV (ss_cold).
- Also moved (CI run of commit 42ec245 against that of commit 1031ec4): with the band higher,
  the 2.45 GHz point that isf and push find at ss_hot lies on a steeper part of code 010's
  tuning curve (Kvco 99 MHz/V, 41 before). The varactor gates' bias now holds 34.8 % of the
  phase noise there instead of 9.4 %, and the phase noise reads -118.0 dBc/Hz (-119.8 before).
  Pushing reads 22.0 MHz/V at ss_cold, 22.8 at ss_hot and 12.2 at ff_hot (18.5, 15.3 and 8.8
  before), within the specification's 30 MHz/V and above the plan's 20. Which source of supply
  sensitivity grew with the slope was not traced.

Power-up, power-down and band code statements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Seen, in runs of modified copies of the startup bench that the project does not keep: the
  datasheet and the README stated four things that the circuit does not do. The settling times
  after a supply ramp and after a late reference were given as the bias's, while the startup bench
  watches only the tail gate, the tail current and the amplitude. The varactor gate level and the
  bank's off level, behind 1 Mohm and 5 pF, settle over tens of microseconds, and the frequency
  moves until they have. en tied high was offered as a way to run, but with a 2 us supply ramp the
  start timer releases the filter bypass while the supply and the reference are still rising, and
  the amplitude stays low until the tail gate filter settles. The power-down current (3.7 uA at
  tt, 20 uA at ff_hot) came from the startup bench's power-down case, whose reference returns to
  its full value before the reading, so it is not the current with the reference off (the off_ua
  figure in "Buffers drawing current in power-down" was read the same way). And the band code was
  said to change at any time, with nothing on temperature, while one code's range does not follow
  the band's drift over -40 to 125 C.
- Cause: each statement was written from what a bench printed, not from what the bench held.
- Fix: documents only. The settling figures are named as the tail gate's and the amplitude's,
  with the slower levels beside them. en is raised once the supply and the reference have
  settled, and en tied high is named a bench case. The power-down figures are withdrawn until a
  case holds the reference at 0 V. The band code is chosen again when the temperature has moved.
