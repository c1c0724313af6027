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

RESULTS_SECTION

## Setting up and running

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest,
and `signoff`, the sign-off command of the project, which is installed on the machine and not
part of this repository. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does | Wall time |
|---|---|---|
| `make vco` | the VCO at the typical corner, printing frequency, amplitude, current and the phase noise estimate | TIME_VCO |
| `.ci/run` | installs the Python packages, then `make test`: pytest, `signoff run` on every configuration in `signoff/`, and the pending list | TIME_CI |

`make plots` redraws the PNG files in `doc/` from the last `signoff run` (it needs matplotlib,
which CI does not install).

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: xcp, tail, varactor, bank, core, bias, buffer, coil, vco |
| `benches/` | ngspice decks (vco, tune, startup, cv) and the command benches push and isf with their shared runner |
| `tank/` | ISF, noise and waveform measurement code |
| `tests/` | pytest known answers, the LC fixture in `cases/`, planted faults in `faults/` |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | design review, design notes, datasheet plots and their generator |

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
