# Pith-Tank

Pith-Tank is a 2.4 GHz complementary LC VCO, hard IP for the radio of a SKY130 sensor chip. It
runs from 1.62 to 1.98 V over -40 to 125 C and covers 2.3 to 2.6 GHz with a 3-bit capacitor bank
and a varactor pair. The design is led by the impulse sensitivity function (ISF). Phase noise is
estimated from the ISF measured on the transistor circuit and from the cyclostationary device
noise, and every such figure is an estimate.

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

Every figure below is from the schematic with estimated junction areas, because the core is
not drawn yet. All come from one `.ci/run` (pytest and `signoff run signoff/vco.toml`) on a clean
clone of commit 05770a5 with an empty HOME, which ended SIGNOFF OPEN. Its two failures,
kick_agreement and model_agreement, are listed in `signoff/pending`. Phase noise and the 1/f^3
corner are ISF estimates.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt, frequency at code 100, vtune = vdd/2 | 2.3 to 2.6 GHz | 2.409 | tt only | met |
| function, buffered swing | at least 90 % of vdd | 105.6 | 101.5 at ff_hot | met |
| coverage_low | at most 2.3 GHz | 2.191 | 2.282 at ff_cold | met |
| coverage_high | at least 2.6 GHz | 2.732 | 2.620 at ss_hot | met |
| band_overlap | at least 10 MHz | 31.5 | 20.7 at ss_hot | met |
| amplitude_low | at least 0.6 V | 1.031 | 0.860 at ss_hot | met |
| amplitude_high | at most 1.4 V | 1.064 | 1.131 at ff_cold | met |
| gm_rp | at least 1.8 | 3.45 | 2.64 at ss_hot | met |
| startup_time | at most 200 ns | 8.3 | 13.0 at ss_hot | met |
| phase_noise at 1 MHz, 2.45 GHz | at most -108 dBc/Hz | -118.6 | -118.3 at ff_hot | met |
| phase_noise_stretch | at most -115 dBc/Hz at tt | -118.6 | tt only | met (stretch) |
| flicker_corner_stretch | at most 300 kHz at tt | 126 | tt only | met (stretch) |
| pushing at 2.45 GHz | at most 30 MHz/V | 16.8 | 19.3 at ss_cold | met |
| supply_current | at most 6 mA at tt | 4.18 | tt only | met |
| amplitude_mismatch, 20 samples | 0.6 to 1.4 V | 1.007 to 1.069 | tt only | met |
| asymmetry, duty cycle | 45 to 55 % | 51.3 | 51.5 at ss_cold | met |
| asymmetry_mismatch, 20 samples | 45 to 55 % | 50.9 to 51.7 | tt only | met |
| model_agreement | at most 1 % | not built | | pending |

The project's own rows hold the plan's budgets and the review's cases:

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| varactor_monotonic, reversal of f(vtune) | at most 1 MHz | 0 | 0 everywhere | met |
| kvco_max, over 0.2 V to vdd - 0.2 V | at most 150 MHz/V | 128.4 | 137.1 at ff_cold | met |
| oxide, varactors and bank switches | at most 1.98 V | 1.754 | 1.938 at ff_cold | met |
| tail_gate_settled (vco) | within 1 mV | -0.23 | -0.25 at ss_hot | met |
| varactor_gates_settled (vco) | within 2 mV | 0.11 | 0.29 at ss_hot | met |
| tune_gates_settled | within 2 mV | 1.12 | 1.55 at ss_hot | met |
| tail_headroom, tail Vsd oscillating | at least 0.3 V | 0.610 | 0.390 at ss_cold | met |
| tail_filter_noise at 1 MHz | at most -10 dB | -12.0 | -11.0 at ff_cold | met |
| settle_after_ramp, en tied high | at most 400 ns | 256 | 297 at ss_hot | met |
| settle_after_reference, en high | at most 400 ns | 169 | 209 at ss_hot | met |
| kick_agreement, two noise kicks | at most 10 % | 0.8 | 10.5 at ss_cold | missed, pending |

At tt the phase noise sum is -121.0 dBc/Hz of white device and coil noise weighted by the
measured ISFs, -122.9 dBc/Hz from the noise of the varactor gates' bias and -130.0 dBc/Hz of
slow noise through the dc terms of the tank and ntail ISFs, in all -118.6 dBc/Hz. The tank ISF
has a Gamma_rms of 0.50 and a c0 of -0.50 at tankp, the ntail ISF 0.53 and -1.05. Over the
corners the total is -118.3 to -119.7 dBc/Hz and the 1/f^3 corner 13 to 292 kHz (ff_cold).

![Tuning curves at tt](doc/tuning.png)

![Band ranges](doc/bands.png)

![ISF at tt](doc/isf.png)

Kvco at the 2.45 GHz point is 105 MHz/V at tt and 82 to 100 MHz/V elsewhere (push), above the
plan's 70 MHz/V, which was set for the body effect of an inversion-mode device that this
varactor does not have. The frequency moves 38.7 MHz per mA of tail current at tt (27.6 to 43.5
over the corners). The tail runs at 3.13 mA with 0.61 V across it at tt and 2.78 mA with 0.39 V
at ss_cold. With en low and the reference on, the tail runs into its dummy and the VCO draws
3.5 mA at tt. With en and the reference both low it draws 3.7 uA at tt and 20 uA at ff_hot
(startup). The planted fault (band MSB and LSB swapped in the bank) was caught by band_overlap
at every corner.

What is open is listed in `signoff/pending`, which `.ci/run` prints. The core layout, the
Verilog-A model and two of the planted faults are not built yet, the varactor departs from the
inversion-mode device that the specification names, and kick_agreement misses at ss_cold.

## Bench CPU time

One run of each bench at one corner, single-threaded, read from the run folders of the
first `signoff run` of the revised circuit while eight runs shared the machine's eight cores, so
they are upper bounds. The isf times were measured once the bench was final.

| Bench | Prints | Time per corner |
|---|---|---|
| vco | freq_ghz, swing_pct, idd_ma, amp_v, duty_pct, the gates' settling errors | 1 min 20 s |
| tune | fmin_ghz, fmax_ghz, overlap_mhz, amp_min_v, amp_max_v, Kvco, reversal, oxide | 3 min 40 s |
| startup | gm_rp, t90_ns for four cases and two kicks, headroom, currents, filter noise | 7 min 10 s |
| cv | cv_mid_v, cv_span_ff, cv_reversal_ff, cv_q_mid (no row, not run by signoff) | 1 s |
| push | pushing_mhz_per_v, kvco_mhz_per_v, dfdi_mhz_per_ma, gate_error_mv | 7 min 20 s |
| isf | pn_1mhz_dbc, corner_khz, gamma_rms and c0 per node, the parts of the sum | 18 min (17 min 50 s to 19 min 24 s of user time by `/usr/bin/time`, the five corners running at once) |

That CI run took 28 min 25 s on eight cores, 196 CPU minutes (`/usr/bin/time`), of which the
isf bench takes about 90. On two cores it should take about 100 minutes. It was not run there.

## Setting up and running

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest,
and `signoff`, the sign-off command of the project, which is installed on the machine and not
part of this repository. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does | Wall time |
|---|---|---|
| `make vco` | installs the Python packages, then runs the VCO at the typical corner and prints frequency, amplitude, current and the phase noise estimate | about 20 min (the isf bench) |
| `.ci/run` | installs make and ngspice from Debian where missing, then `make test`: the Python packages, pytest, `signoff run` on every configuration in `signoff/`, and the pending list | 28 min on eight cores, measured on a clean clone with an empty HOME |

`make plots` redraws the PNG files in `doc/` from the last `signoff run` (it needs matplotlib,
which CI does not install). The committed plots were made by `python3 doc/plots.py
build/signoff/vco/spec build/isf/spec` from the first `signoff run` of the revised circuit,
whose tune figures the CI run repeated, and an isf run at tt
(`signoff sim signoff/vco.toml isf --corner tt --out build/isf`).
`make crossings` runs the shortest benches at corners beyond the locked ones (results in
`doc/design_notes.rst`).

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: xcp, tail, varactor, bank, core, varwell, bias, buffer, coil, vco |
| `layout/` | the Magic scripts that draw the core (`core.tcl` and one a block on `devices.tcl`), `netlist.py`, which merges the extracted fingers for simulation, and `mimcheck.py` |
| `benches/` | ngspice decks (vco, tune, startup, cv) and the command benches push and isf with their shared runner |
| `tank/` | ISF, noise and waveform measurement code |
| `tests/` | pytest known answers, the LC fixtures and netlist cases in `cases/`, planted faults in `faults/` |
| `signoff/` | the configurations of the VCO (kind models) and of the drawn core (kind analog), the copies of the locked limits, the pending list, and `extra/crossings.toml` for `make crossings` |
| `doc/` | design review, design notes, and the plots with `plots.py` and `layout_plot.py`, which made them |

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
that enable needs no settling of the tail gate. Power-down is en and iref low together.
The bench sinks the reference current (50 uA at tt, 45 uA at ss, 55 uA at ff) into `iref`.
