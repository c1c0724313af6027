# Pith-Tank

Pith-Tank is a 2.4 GHz complementary LC VCO, hard IP for the radio of a SKY130 sensor chip. It
runs from 1.62 to 1.98 V over -40 to 125 C and covers 2.3 to 2.6 GHz with a 3-bit capacitor bank
and a varactor pair. The design is led by the impulse sensitivity function (ISF). Phase noise is
estimated from the ISF measured on the transistor circuit and from the cyclostationary device
noise, and every such figure is an estimate. A Verilog-A model, fitted to the extracted circuit
at each corner, stands in for it in long records. `doc/datasheet.rst` describes the IP as a user
sees it.

```
              vdd ───────────────────┬─────────────────────────────┐
                                     │                             │
   iref ──► bias (cascoded mirror) ── pbias ──► tail (pfet_01v8, 4 Mohm + 10 pF filter, start bypass)
                 └── vbank                       │ en steers the tail current: core or dummy
                                                 │ ntail
                              ┌──────────────────┴──┐
                              │  pfet_01v8_lvt xcp  │
   coil 2 nH, Q 10 ══ tankp ─────────────────────────── tankn ══ (off-core)
                              │  nfet_01v8_lvt xcp  │
                              └──────────────────┬──┘
                                                vss
   vtune ──► varactor pair (pfet_01v8, accumulation, AC-coupled, gates on vgb from vbank)
   b2 b1 b0 ──► bank (cap_mim_m3_1, binary 4:2:1, off nodes on a level from vbank)
   tankp ──► buffer ──► outp      tankn ──► buffer ──► outn      (en powers the buffers down)
```

## Where the design stands

The core is drawn and extracted, and every VCO bench simulates the extracted core with the bias,
buffers, coil and varwell as schematics. The extracted figures below come from one `.ci/run`
(pytest, `make mimcheck`, and `signoff run` on `signoff/core.toml` and `signoff/vco.toml`) on a
clean clone of commit 42ec245 with an empty HOME, pinned to six cores, which ended SIGNOFF PASS
for both configurations. Every row is met at every corner, and both circuit faults and the
layout fault were caught. Against the run of commit 1031ec4, the bank's wider span (design
notes, band top short at ff, 125 C with high passives) raised coverage_high by 47 to 57 MHz,
narrowed band_overlap by 1.7 to 4.2 MHz and raised kvco_max by 5 to 7 MHz/V. It also moved the
2.45 GHz point that isf and push find. At ss_hot it now lies on a steeper part of code 010's
tuning curve (Kvco 99 MHz/V there, 41 before), the varactor gates' bias holds 34.8 % of the
phase noise instead of 9.4 %, and the phase noise reads -118.0 dBc/Hz (-119.8 before). Pushing
reads 22.0 MHz/V at ss_cold and 22.8 at ss_hot (18.5 and 15.3 before), within the
specification's 30 and above the plan's 20 MHz/V, and at ff_hot 12.2 (8.8 before). Of the other
rows, function_tt reads 2.420 GHz (2.402 before), band_order 65.8 MHz (63.5), startup_time up
to 0.4 ns more, model_agreement at most 0.239 % (0.136), tune_gates_settled at most 1.52 mV
(1.51), the flicker corner 87 kHz (95) and kick_agreement 0.24 to 7.5 % (0.17 to 7.5). The rest
moved by less than 2 %, the varactor gates' settling by less than 2 uV.
signoff's own table labels these rows "met on the schematic", because the blocks beside the core
are not drawn. The schematic figures beside them are from the last run before the core was drawn
(`.ci/run` on commit 05770a5), whose circuit had trim halves of 15.1 um and a varactor well of
0.241 squares a finger. Phase noise and the 1/f^3 corner are ISF estimates.

| Row | Limit | tt, extracted | Worst corner, extracted | Schematic, tt and worst | Status |
|---|---|---|---|---|---|
| function_tt, frequency at code 100, vtune = vdd/2 | 2.3 to 2.6 GHz | 2.420 | tt only | 2.409 | met |
| function, buffered swing | at least 90 % of vdd | 105.6 | 101.5 at ff_hot | 105.6, 101.5 at ff_hot | met |
| coverage_low | at most 2.3 GHz | 2.198 | 2.283 at ff_cold | 2.191, 2.282 at ff_cold | met |
| coverage_high | at least 2.6 GHz | 2.761 | 2.667 at ss_hot | 2.732, 2.620 at ss_hot | met |
| band_overlap | at least 10 MHz | 23.7 | 14.3 at ss_hot | 31.5, 20.7 at ss_hot | met |
| amplitude_low | at least 0.6 V | 1.021 | 0.838 at ss_hot | 1.031, 0.860 at ss_hot | met |
| amplitude_high | at most 1.4 V | 1.066 | 1.128 at ff_cold | 1.064, 1.131 at ff_cold | met |
| gm_rp | at least 1.8 | 3.45 | 2.62 at ss_hot | 3.45, 2.64 at ss_hot | met |
| startup_time | at most 200 ns | 8.8 | 13.1 at ss_hot | 8.3, 13.0 at ss_hot | met |
| phase_noise at 1 MHz, 2.45 GHz | at most -108 dBc/Hz | -119.24 | -118.00 at ss_hot | -118.6, -118.3 at ff_hot | met |
| phase_noise_stretch | at most -115 dBc/Hz at tt | -119.24 | tt only | -118.6 | met (stretch) |
| flicker_corner_stretch | at most 300 kHz at tt | 87 | tt only | 126 | met (stretch) |
| pushing at 2.45 GHz | at most 30 MHz/V | 15.7 | 22.8 at ss_hot | 16.8, 19.3 at ss_cold | met |
| supply_current | at most 6 mA at tt | 4.18 | tt only | 4.18 | met |
| amplitude_mismatch, 20 samples | 0.6 to 1.4 V | 1.018 to 1.063 | tt only | 1.007 to 1.069 | met |
| asymmetry, duty cycle | 45 to 55 % | 51.2 | 51.5 at ss_cold | 51.3, 51.5 at ss_cold | met |
| asymmetry_mismatch, 20 samples | 45 to 55 % | 50.8 to 51.7 | tt only | 50.9 to 51.7 | met |
| model_agreement, held-out settings | at most 1 % | 0.122 | 0.239 at ss_cold | not run | met |
| core_gm_rp (`signoff/core.toml`, core alone) | at least 1.8 | 3.45 | 2.62 at ss_hot | 3.46, 2.63 at ss_hot | met |

The core_gm_rp schematic figures are from `signoff sim signoff/core.toml core --schematic` at
each corner on the circuit of commit 42ec245. The project's own rows hold the plan's budgets and the
review's cases:

| Row | Limit | tt, extracted | Worst corner, extracted | Schematic, tt and worst | Status |
|---|---|---|---|---|---|
| varactor_monotonic, reversal of f(vtune) | at most 1 MHz | 0 | 0 everywhere | 0 everywhere | met |
| kvco_max, over 0.2 V to vdd - 0.2 V | at most 150 MHz/V | 122.9 | 129.5 at ff_cold | 128.4, 137.1 at ff_cold | met |
| oxide, varactors and bank switches | at most 1.98 V | 1.753 | 1.938 at ff_cold | 1.754, 1.938 at ff_cold | met |
| tail_gate_settled (vco) | within 1 mV | -0.24 | -0.26 at ss_hot | -0.23, -0.25 at ss_hot | met |
| varactor_gates_settled (vco) | within 2 mV | 0.02 | 0.06 at ss_cold | 0.11, 0.29 at ss_hot | met |
| tune_gates_settled | within 2 mV | 1.30 | 1.52 at ss_cold | 1.12, 1.55 at ss_hot | met |
| tail_headroom, tail Vsd oscillating | at least 0.3 V | 0.610 | 0.391 at ss_cold | 0.610, 0.390 at ss_cold | met |
| tail_filter_noise at 1 MHz | at most -10 dB | -12.0 | -11.0 at ff_cold | -12.0, -11.0 at ff_cold | met |
| settle_after_ramp, tail gate and amplitude, en tied high | at most 400 ns | 264 | 305 at ss_hot | 256, 297 at ss_hot | met |
| settle_after_reference, tail gate and amplitude, en high | at most 400 ns | 176 | 217 at ss_hot | 169, 209 at ss_hot | met |
| kick_agreement, two noise kicks | at most 10 % | 4.7 | 7.5 at ss_hot | 0.8, 10.5 at ss_cold | met |
| band_order, code 100 above code 011 at vdd/2 | at least 30 MHz | 65.8 | tt only | not run | met |

The two settle rows time the tail gate, the tail current and the amplitude. The varactor gate
level and the bank's off level follow vbank through 1 Mohm, 5 pF filters and settle over tens
of microseconds after the supply or the reference arrives, and the frequency moves until then.

At tt the phase noise sum is -121.5 dBc/Hz of white device and coil noise weighted by the
measured ISFs, -123.8 dBc/Hz from the noise of the varactor gates' bias and -132.1 dBc/Hz of
slow noise through the dc terms of the tank and ntail ISFs, in all -119.24 dBc/Hz. The isf
bench also sorts every noise source into a group and prints each group's share of that total,
and the shares add up to it. At tt the varactor gate bias holds 28.5 %, the tail 23.5 %, the
nfet pair 20.7 %, the pfet pair 10.4 %, the coil 8.2 %, the bias 6.5 %, the tail gate filter
1.4 % and the bank switches 0.5 %. The coil alone would give about -130 dBc/Hz, so the pairs,
the tail and the varactor gates' bias resistors are where the phase noise can be bought back.
At ss_hot the varactor gate bias holds 34.8 %, the tail 25.9 % and the coil 10.3 %. The tank
ISF has a Gamma_rms of 0.47 and a c0 of -0.44 at tankp, the ntail ISF 0.47 and -0.94. Over the
corners the total is -118.00 to -119.81 dBc/Hz and the 1/f^3 corner up to 246 kHz (ff_cold).
At ss_hot the node currents hold no more at 1 MHz than at the carrier, so the isf bench finds
no slow term there and prints a corner of 0.

![Tuning curves at tt, ss_hot and ff_cold](doc/tuning.png)

![Band ranges](doc/bands.png)

![ISF at tt](doc/isf.png)

![Phase noise against offset, ISF estimate](doc/phase_noise.png)

![Start-up after en at tt](doc/startup.png)

Kvco at the 2.45 GHz point is 94 MHz/V at tt and 75 to 99 MHz/V elsewhere (push), above the
plan's 70 MHz/V, which was set for the body effect of an inversion-mode device that this
varactor does not have. The frequency moves 35.6 MHz per mA of tail current at tt (26.8 to 45.9
over the corners). The tail runs at 3.13 mA with 0.61 V across it at tt and 2.78 mA with 0.39 V
at ss_cold. With en low and the reference on, the tail runs into its dummy and the VCO draws
3.5 mA at tt. No power-down current (en and the reference both low) is given, because the
startup bench's power-down case lets the reference return to its full value before its reading.

Three planted faults were caught in the CI run. The band MSB and LSB swapped where the VCO wires
its pins to the core fail band_order, a project row of the short order bench at tt: code 011
reads 333.8 MHz below code 100 instead of 65.8 MHz above it, with the gates settled in both
readings. The bias mirror's output leg drawn
with 30 fingers instead of 15 fails supply_current, 7.06 mA at tt. It also moves the
model: the model bench at tt on a patched copy of commit 42ec245 (outside CI) fitted an
amplitude of 1.516 V instead of 1.042 V, a Kvco of 63.0 instead of 75.7 MHz/V and a band step of
59.5 instead of 66.4 MHz, and still agreed with the transistors within 0.10 %. The layout fault, a missing via
on the varactor's tankn strap, is caught by LVS in `signoff/core.toml`.

## Model

`model/vco.va` is a Verilog-A model of the whole IP for OpenVAF, with the IP's pins. The tank
capacitance is a fixed part, one step a band code and a tanh of vtune, the frequency follows
from the coil's 2 nH, the amplitude is a plane in code and vtune, en drives a first-order
envelope, and the phase is a state integrated with `ddt` and read through a cosine, with no
events. The `model` bench runs one transient of the VCO with the extracted core at each corner,
reads codes 000 and 111 at five vtune levels for the fit and codes 010 and 101 at the four
levels between them as held-out settings, fits the model (`model/fit.py`), compiles it, runs it
in ngspice at the held-out settings and prints the largest frequency error as model_agreement.

| Fitted figure (CI run above) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frequency error, held-out settings (%) | 0.122 | 0.239 | 0.141 | 0.110 | 0.129 |
| frequency error, fitted settings (%) | 0.062 | 0.045 | 0.064 | 0.075 | 0.076 |
| Kvco at code 100, vdd/2 (MHz/V) | 75.7 | 88.1 | 70.3 | 75.4 | 53.9 |
| band step from 011 to 100 (MHz) | 66.4 | 70.7 | 66.6 | 65.0 | 60.9 |
| amplitude at code 100, vdd/2 (V) | 1.042 | 1.049 | 0.894 | 1.124 | 0.943 |

The model leaves out phase noise, pushing, the start timer, the outputs' harmonics and any
change of vdd, temperature or iref within a corner. `tests/test_model.py` checks the compiled
model against its equations and runs its phase over 1000 cycles without drift.

What is open is listed in `signoff/pending`, which `.ci/run` prints. The varactor departs from
the inversion-mode device that the specification names, and two 'tool:' rows say what the
extraction cannot carry (the MIM plate overlap and the varactor well resistance). The cells
that are still schematics or not yet drawn (bias, buffer and the whole IP, pith_tank) stand there
too, with the configurations that will judge them. Outside the
locked corners, `make crossings` on the extracted core found coverage_low missed with low
passives (2.346 GHz at ss and -40 C) and the start timer releasing the filter bypass just after
the start-up bench's reading window opens at ss, -40 C and 1.98 V with high passives, which the
bench reads as no start-up. Both are listed. coverage_high holds at all six crossings, the
least being 2.613 GHz at ff, 125 C and 1.98 V with high passives.

## Layout

The core is drawn by `layout/core.tcl` from the kit's device generators, one Magic script a
block, and built by `make layout` (about 10 s). It stacks the bank, the varactor pair, the
cross-coupled pairs and the tail from the coil's side, with the tank straps on metal5 down the
axis and the other pins brought in from a channel on the left. The pairs are interdigitated
with end dummies, the varactor halves and bank units are mirrored about the tank axis, the trim
capacitor is two halves of opposite orientation, the filter MIM sits over the tail, and each
varactor n-well is an island of its own on the pins wellp and welln. The core is 216.5 by
284.5 um, 61,854 um2, of which the tail and its filter take 25,175 um2, the bank 14,440, the
varactor 10,450 and the pairs 1,088. That is above the 0.03 to 0.045 mm2 that the plan expected.

![Drawn core](doc/layout.png)

`signoff run signoff/core.toml` checks the drawn core (DRC in Magic and KLayout, LVS, and
core_gm_rp on the extracted core with the coil and bias at every corner) and catches its layout
fault, a missing via on the varactor's tankn strap, by LVS. The VCO benches simulate
`build/extracted/core_sim.spice`, which `layout/netlist.py` makes from Magic's netlist by merging
parallel fingers and taking out the MIM plates' metal4 over metal3 overlap that Magic adds
beside the kit's model (106.9 fF on a 35 um capacitor, 3.9 to 4.9 % over the cap corners,
`make mimcheck`). The varactor wells' spreading resistance cannot be extracted, so the cell
varwell holds it beside the core. Both stand in `signoff/pending` as 'tool:' rows. Extraction
adds 114 fF of real wiring to the differential tank at tt (core bench, code 100), which the
trim capacitor takes back.

## Bench CPU time

One run of each bench at one corner on the extracted core, read from the run folders of the CI
run named above (first file to last file of each run). signoff ran up to six benches at a time
on the six cores, and isf runs two ngspice runs at once for its packets and gate sensitivity, so
the isf times hold a share of another bench and the others are close to their CPU time. The
machine ran slower on the day of that run than on the day of the earlier CI runs (CI time
below), and the times are about 1.4 to 1.6 times those of the two-core run of commit 1031ec4.

| Bench | Prints | Time per corner |
|---|---|---|
| vco | freq_ghz, swing_pct, idd_ma, amp_v, duty_pct, the gates' settling errors | 36 to 39 s (33 to 41 s for each of the 20 mismatch samples) |
| tune | fmin_ghz, fmax_ghz, overlap_mhz, amp_min_v, amp_max_v, Kvco, reversal, oxide | 4 min 0 s to 4 min 7 s |
| startup | gm_rp, t90_ns after enable, after an en pulse and from a second kick, headroom, currents, filter noise | 4 min 29 s to 5 min 27 s |
| cv | cv_mid_v, cv_span_ff, cv_reversal_ff, cv_q_mid (no row, not run by signoff) | 1 s |
| push | pushing_mhz_per_v, kvco_mhz_per_v, dfdi_mhz_per_ma, gate_error_mv | 4 min 11 s to 6 min 18 s |
| isf | pn_1mhz_dbc, corner_khz, gamma_rms and c0 per node, each source group's density and share, the parts of the sum | 8 min 59 s to 10 min 37 s |
| model | freq_error_pct, fit_error_pct, kvco_mhz_per_v, band_step_mhz, amplitude_v, tau_start_ns | 2 min 47 s to 2 min 53 s |
| order | band_order_mhz and the gates' settling errors, at tt only | 32 s |
| core (`signoff/core.toml`) | tail_ma, tank_pf, gm_rp | 7 to 10 s |

On the day of the earlier runs the isf bench alone at tt took 495 CPU s (`/usr/bin/time`),
against 1,225 s for the bench of commit 96e58d2 (design notes, ISF packet runs paired).

## CI time

CI is held to a share of the CPU time of commit 96e58d2's CI on the same machine, user plus
system time from GNU time (`/usr/bin/time -v`), so that it also lands on a machine of two
cores. The runs below were on clean clones with an empty HOME, on one eight-core machine. The
first four ran on one day and the last three on a later day, when the same work took more CPU
time, so each share is taken against the reference run of its own day.

| Run | Cores | Wall time | CPU minutes | Share of 96e58d2 |
|---|---|---|---|---|
| commit 4326c0f, which is commit 96e58d2 with the copies of the bias, buffer and pith_tank limits files that `signoff run` compares with the lock | six (`taskset -c 2-7`) | 42 min 36 s | 225.6 (13,434.7 s user, 102.0 s system) | the reference of the first day |
| commit 1031ec4 | two (`taskset -c 0,1`) | 52 min 37 s | 103.1 (6,131.4 s user, 54.9 s system) | 45.7 % |
| commit ce04f45, which adds to 1031ec4 only docs, their table script, a Makefile message and the pending list | six (`taskset -c 0-5`) | 18 min 57 s | 102.6 (6,100.3 s user, 56.4 s system) | 45.5 % |
| commit b3a8756: ce04f45 with two small clean-ups of the isf code and a design note | two (`taskset -c 0,1`) | 49 min 17 s | 96.5 (5,743.9 s user, 49.1 s system) | 42.8 % |
| commit 4326c0f again | six (`taskset -c 0-5`) | 55 min 27 s | 291.3 (17,341.3 s user, 139.0 s system) | the reference of the later day |
| commit 42ec245: the wider bank of commit 219725d and docs | six (`taskset -c 0-5`) | 28 min 30 s | 155.7 (9,254.1 s user, 88.5 s system) | 53.4 % |
| commit 0e994ff, the last run: 42ec245 with these docs and the bank script's switch loop, which draws the same shapes | six (`taskset -c 0-5`) | 20 min 35 s | 111.0 (6,595.9 s user, 65.7 s system) | 38.1 % |

All seven ended SIGNOFF PASS for `signoff/core.toml` and `signoff/vco.toml`. The runs of commits
1031ec4, ce04f45 and b3a8756 wrote the same values.csv, and so did those of 42ec245 and 0e994ff,
whose CPU times differ by 40 %, so the machine's speed moved within the later day too. The two-core runs of the same figures
differ by 6.8 % in CPU time. The plan allows 60 % now and 75 % once the drawn bias, buffers, top
cell and calibration logic are in. A run of commit 7e1c988, before the isf bench's 4 ps steps,
took 131.5 CPU minutes (58.3 %) and 66 min 58 s on two cores. Neither later run was repeated
on two cores. The reference took 1.29 times the CPU time on the later day, while each bench's run
in the run of commit 42ec245 took 1.4 to 1.6 times as long as in the run of commit 1031ec4. On the later day,
`signoff sim` of the vco bench at tt, alone on one core, took 35.1 CPU s on commit 890757e and
40.5 s on commit 42ec245, and of tune 192.8 and 185.4 s. Each was run once, so how much of 42ec245's larger share
came from the machine and how much from the wider bank was not separated.

## Setting up and running

The project needs ngspice 45, Magic, Netgen, KLayout and OpenVAF, the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib (`requirements.txt`),
and `signoff`, the sign-off command of the project, which is installed on the machine and not
part of this repository. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does | Wall time |
|---|---|---|
| `make vco` | installs the Python packages, draws and extracts the core, then runs the VCO at the typical corner and prints frequency, amplitude, current and the phase noise estimate | 7 to 11 min, most of it the isf bench |
| `.ci/run` | installs make, ngspice, Magic, Netgen and KLayout from Debian where missing (OpenVAF and signoff must be on the machine), then `make test`: the Python packages, pytest, the MIM check, the drawn core, `signoff run` on every configuration in `signoff/`, and the pending list | 49 min on two cores (commit b3a8756) and 19 to 29 min on six (commits ce04f45, 42ec245 and 0e994ff), measured on clean clones with an empty HOME (CI time above) |

`make plots` redraws the PNG files in `doc/` from the last `signoff run`, and
`python3 doc/results_table.py` types out the datasheet's results tables from its values. The
committed tuning, band, ISF, phase noise and start-up plots were made by
`python3 doc/plots.py build/signoff/vco/spec` from the run folders of the CI run named above, so
they are extracted figures, and the layout plot by `python3 doc/layout_plot.py` from the GDS
that `make layout` built from the same layout scripts.
`make crossings` runs the shortest benches and tune at six corners beyond the locked ones
(results in `doc/design_notes.rst`, 9 min 16 s and 52 CPU minutes on eight cores, commit 219725d).
`make records` fits the Verilog-A model at tt through the model bench and writes its two long
records, the tuning curves of every code at vdd/64 steps and the settling of a code step, to
`doc/records/` (about 3 minutes). The committed records were made that way from commit d89d20f.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: xcp, tail, varactor, bank, core, varwell, bias, buffer, coil, vco |
| `layout/` | the Magic scripts that draw the core (`core.tcl` and one a block on `devices.tcl`), `netlist.py`, which merges the extracted fingers for simulation, and `mimcheck.py` |
| `benches/` | ngspice decks (vco, tune, startup, cv) and the command benches push, isf and model with their shared runner |
| `model/` | the Verilog-A model `vco.va`, its fit (`fit.py`), its ngspice runner (`simulate.py`) and the long records (`records.py`) |
| `tank/` | ISF, noise and waveform measurement code |
| `tests/` | pytest known answers, the LC fixtures and netlist cases in `cases/`, planted faults in `faults/` |
| `signoff/` | the configurations of the VCO (kind models) and of the drawn core (kind analog), the copies of the locked limits, the pending list, and `extra/crossings.toml` for `make crossings` |
| `doc/` | datasheet, design review, design notes, the plots with `plots.py` and `layout_plot.py`, which made them, `results_table.py`, and the model's long records in `records/` |

## Blocks

| Block | Ports | Contents |
|---|---|---|
| xcp | ntail vss tankp tankn | nfet_01v8_lvt and pfet_01v8_lvt cross-coupled pairs at L = 0.35 um, pfet pair twice the nfet pair |
| tail | vdd vss pbias en ntail start | pfet_01v8 current source at L = 2 um, 4 Mohm and 10 pF gate filter, en steering between core and dummy, start timer and filter bypass |
| varactor | tankp tankn wellp welln vbank vdd vss | accumulation-mode pfet_01v8 pair, each side's n-well its own island on a pin, gates AC-coupled and biased from a follower of vbank |
| varwell | wellp welln vtune | the spreading resistance of the drawn varactor wells to vtune, which extraction cannot carry |
| bank | tankp tankn b2 b1 b0 vbank vdd vss | three switched cap_mim_m3_1 units, 4:2:1, off and on levels from a follower of vbank, split trim capacitor |
| core | vdd vss pbias vbank en wellp welln b2 b1 b0 tankp tankn | xcp, tail, varactor and bank, the drawn cell |
| bias | vdd vss iref pbias vbank | cascoded nfet mirror from iref, pfet diode to pbias, the bank level vbank |
| buffer | vdd vss en in out | AC-coupled self-biased inverter with a power-down footer, and a second inverter |
| coil | tankp tankn | lumped 2 nH with 308 ohm in parallel (Q = 10 at 2.45 GHz), off-core |
| vco | vdd vss iref en vtune b2 b1 b0 outp outn | the whole IP |

The band bits and enable are 1.8 V pins. Code 000 is the least capacitance and the highest band.
en low stops the oscillation and the buffers but keeps the bias and the tail current running, so
that enable needs no settling of the tail gate. en is raised once the supply and the reference
have settled, and the band code is chosen again when the temperature has moved. Power-down is
en and iref low together.
The bench sinks the reference current (50 uA at tt, 45 uA at ss, 55 uA at ff) into `iref`.
