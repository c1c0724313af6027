# Pith-Tank

Pith-Tank is a 2.4 GHz complementary LC VCO, hard IP for the radio of a SKY130 sensor chip. It
runs from 1.62 to 1.98 V over -40 to 125 C and covers 2.3 to 2.6 GHz with a 3-bit capacitor bank
and a varactor pair. The design is led by the impulse sensitivity function (ISF). Phase noise is
estimated from the ISF measured on the transistor circuit and from the cyclostationary device
noise, and every such figure is an estimate.

```
              vdd ─────────────────┬──────────────────────────────┐
                                   │                              │
   iref ──► bias ── pbias ──► tail (pfet_01v8, RC filter, fast start)
   en   ──►   (boost leg)          │ ntail                        │
                          ┌────────┴─────────┐                    │
                          │ pfet_01v8_lvt xcp │                    │
   coil 2 nH, Q 10 ══ tankp ──────────────── tankn ══ (off-core)   │
                          │ nfet_01v8_lvt xcp │                    │
                          └────────┬─────────┘                    │
                                  vss                             │
   vtune ──► varactor pair (pfet_01v8, accumulation mode, AC-coupled) on tankp, tankn
   b2 b1 b0 ──► bank (cap_mim_m3_1, binary 4:2:1, nfet_01v8 switches) on tankp, tankn
   tankp ──► buffer ──► outp      tankn ──► buffer ──► outn
```

## Where the design stands

Every figure below is from the schematic with estimated junction areas, because the core is
not drawn yet. All but the phase noise come from one `signoff run signoff/vco.toml` on this
machine, whose failures were the pushing and model_agreement rows, both now listed in
`signoff/pending`. The phase noise figures come from `signoff sim signoff/vco.toml isf` at
all five corners, run after a fix to the noise decks of that bench (see
`doc/design_notes.rst`). Phase noise and the 1/f^3 corner are ISF estimates.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt, frequency at code 100, vtune = vdd/2 | 2.3 to 2.6 GHz | 2.411 | tt only | met |
| function, buffered swing | at least 90 % of vdd | 105.7 | 101.7 at ff_hot | met |
| coverage_low | at most 2.3 GHz | 2.178 | 2.245 at ff_cold | met |
| coverage_high | at least 2.6 GHz | 2.724 | 2.623 at ss_hot | met |
| band_overlap | at least 10 MHz | 32.4 | 14.2 at ss_hot | met |
| amplitude_low | at least 0.6 V | 1.015 | 0.868 at ss_hot | met |
| amplitude_high | at most 1.4 V | 1.036 | 1.105 at ff_cold | met |
| gm_rp | at least 1.8 | 3.73 | 2.86 at ss_hot | met |
| startup_time | at most 200 ns | 45.2 | 55.1 at ss_hot | met |
| phase_noise at 1 MHz, 2.45 GHz | at most -108 dBc/Hz | -114.0 | -112.5 at ff_cold | met |
| phase_noise_stretch | at most -115 dBc/Hz at tt | -114.0 | tt only | missed (stretch, gates nothing) |
| flicker_corner_stretch | at most 300 kHz at tt | 1314 | tt only | missed (stretch, gates nothing) |
| pushing at 2.45 GHz | at most 30 MHz/V | 30.1 | 54.1 at ss_cold | missed, pending |
| supply_current | at most 6 mA at tt | 3.74 | tt only | met |
| amplitude_mismatch, 20 samples | 0.6 to 1.4 V | 0.98 to 1.06 | tt only | met |
| asymmetry, duty cycle | 45 to 55 % | 52.1 | 52.3 at ss_cold | met |
| asymmetry_mismatch, 20 samples | 45 to 55 % | 51.4 to 52.4 | tt only | met |
| model_agreement | at most 1 % | not built | | pending |
| varactor_monotonic (project row) | at most 1 fF reversal | 0 | 0 at every corner | met |
| varactor_oxide (project row) | at most 1.98 V | 1.753 | 1.956 at ff_cold | met |

At tt the phase noise sum is -118.0 dBc/Hz of white device and coil noise weighted by the
measured ISFs, -117.1 dBc/Hz of slow tail-current noise through the dc term of the ntail ISF
(c0 of -1.76), -124.4 dBc/Hz from the varactor gate resistors and -129.7 dBc/Hz of slow noise
at the tank nodes. The tank ISF has a Gamma_rms of 0.70 and a c0 of -0.89, because a charge
into one tank node also moves the common mode. The slow tail term sets the 1/f^3 corner.

![Band ranges](doc/bands.png)

![ISF at tt](doc/isf.png)

Kvco at 2.45 GHz is 101 MHz/V at tt and 120 MHz/V at ss_cold, against the plan's budget of
60 MHz/V. The tail runs at 2.98 mA with 0.70 V across it at tt and 2.53 mA with 0.49 V at
ss_cold. The planted fault (band MSB and LSB swapped in the bank) was caught by band_overlap
at every corner.

What is open is listed in `signoff/pending`, which `.ci/run` prints. The core layout, the
Verilog-A model and two of the planted faults are not built yet.

## Bench CPU time

One run of each bench at one corner, single-threaded, taken from the run folders of the
`signoff run` above while eight runs shared the machine's eight cores.

| Bench | Prints | CPU per corner |
|---|---|---|
| vco | freq_ghz, swing_pct, idd_ma, amp_v, duty_pct | 40 s |
| tune | fmin_ghz, fmax_ghz, overlap_mhz, amp_min_v, amp_max_v, vgs_max_v | 2 min 15 s |
| startup | gm_rp, t90_ns, tail_vsd_v, tail_ma, bias_ma | 50 s |
| cv | cv_mid_v, cv_span_ff, cv_reversal_ff | 1 s |
| push | pushing_mhz_per_v, kvco_mhz_per_v | 4 min |
| isf | pn_1mhz_dbc, pn_1mhz_eq21_dbc, corner_khz, gamma_rms, c0 and the parts of the sum | 15 min 30 s |

The whole `signoff run` took 20 minutes on eight cores (140 CPU minutes).

## Setting up and running

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest,
and `signoff`, the sign-off command of the project, which is installed on the machine and not
part of this repository. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does | Wall time |
|---|---|---|
| `make vco` | installs the Python packages, then runs the VCO at the typical corner and prints frequency, amplitude, current and the phase noise estimate | about 16 min (the isf bench) |
| `.ci/run` | installs make and ngspice from Debian where missing, then `make test`: the Python packages, pytest, `signoff run` on every configuration in `signoff/`, and the pending list | 20 min on eight cores, measured on a clean clone with an empty HOME |

`make plots` redraws the PNG files in `doc/` from the last `signoff run` (it needs matplotlib,
which CI does not install). The committed plots were made by
`python3 doc/plots.py build/signoff/vco/spec build/isf3/spec` from the two runs above.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: xcp, tail, varactor, bank, core, bias, buffer, coil, vco |
| `benches/` | ngspice decks (vco, tune, startup, cv) and the command benches push and isf with their shared runner |
| `tank/` | ISF, noise and waveform measurement code |
| `tests/` | pytest known answers, the LC fixture in `cases/`, planted faults in `faults/` |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | design review, design notes, and the plots with `plots.py`, which made them |

## Blocks

| Block | Ports | Contents |
|---|---|---|
| xcp | ntail vss tankp tankn | nfet_01v8_lvt and pfet_01v8_lvt cross-coupled pairs at L = 0.35 um |
| tail | vdd pbias en ntail | pfet_01v8 current source, 1 Mohm and 10 pF gate filter, fast-start bypass |
| varactor | tankp tankn vtune vss | accumulation-mode pfet_01v8 pair, AC-coupled, gates biased from the tank |
| bank | tankp tankn b2 b1 b0 vdd vss | three switched cap_mim_m3_1 units, 4:2:1, and a fixed trim capacitor |
| core | vdd vss pbias en vtune b2 b1 b0 tankp tankn | xcp, tail, varactor and bank, the cell to be drawn |
| bias | vdd vss iref en pbias | nfet mirror from iref, pfet diode, enable switches, start-up boost leg |
| buffer | vdd vss in out | AC-coupled self-biased inverter and a second inverter |
| coil | tankp tankn | lumped 2 nH with 308 ohm in parallel (Q = 10 at 2.45 GHz), off-core |
| vco | vdd vss iref en vtune b2 b1 b0 outp outn | the whole IP |

The band bits and enable are 1.8 V pins. Code 000 is the least capacitance and the highest band.
The bench sinks the reference current (50 uA at tt, 45 uA at ss, 55 uA at ff) into `iref`.
