"""Phase noise at 1 MHz from 2.45 GHz by the measured ISF and cyclostationary .noise (an estimate)."""

import re
import sys

import numpy as np

from benches import vcorun
from tank import inject, isf, noise, waveform

OFFSET = 1e6
TANKP, TANKN = "xvco.tankp", "xvco.tankn"
NTAIL = "xvco.xcore.ntail"
GATES = ("xvco.xcore.xvaractor.gp", "xvco.xcore.xvaractor.gn")
GATE_SHIFT_A = 20e-9


def coil():
    """Inductance and parallel loss of the coil model."""
    text = (vcorun.ROOT / "circuits" / "coil.spice").read_text()
    inductance = re.search(r"^L\S*\s+tankp\s+tankn\s+(\S+)n\s*$", text, re.M | re.I)
    resistance = re.search(r"^R\S*\s+tankp\s+tankn\s+(\S+)\s*$", text, re.M | re.I)
    if not inductance or not resistance:
        raise vcorun.BenchError("circuits/coil.spice has no L and R between tankp and tankn")
    return float(inductance.group(1)) * 1e-9, float(resistance.group(1))


# SETTLED CYCLE
# One run gives the phase origin, the period, q_max and the node voltages at the 32 phases
# that the .noise runs are biased at. It runs at the search step, because each packet's phase
# is taken again from its own run.

def settled_cycle(oscillator, setting):
    save = [f"v({TANKP})", f"v({TANKN})", f"v({NTAIL})"]
    deck = inject.build_deck(oscillator.header, oscillator.circuit, vcorun.SETTLE, 5e-12, save,
                             title="isf settling", initial="op")
    waves = vcorun.run("isf/settle", deck, vcorun.SETTLE)
    time = waves["time"]
    differential = waves[save[0]] - waves[save[1]]
    edges = waveform.last_cycles(time, differential, 10)
    period = (edges[-1] - edges[0]) / 10
    amplitude = waveform.peak_amplitude(time, waves[save[0]], waves[save[1]], cycles=10)
    phases = edges[-2] + period * np.arange(isf.SAMPLES) / isf.SAMPLES
    bias = {node: np.interp(phases, time, waves[name]) for node, name in zip((TANKP, TANKN, NTAIL), save)}
    return edges[-1], period, amplitude, bias


# CYCLOSTATIONARY NOISE
# The tank nodes and ntail are held by voltage sources at each phase's voltages, and the noise
# current into each held node is read through a current-controlled source. Differences of
# pairs give the cross-spectra. The coil would short the held tank, so it is left out and
# its 4kT/Rp is added by hand.

def node_noise(setting, bias, frequencies):
    names = ("p", "n", "t")
    nodes = (TANKP, TANKN, NTAIL)
    outputs = {"p": "v(sp)", "n": "v(sn)", "t": "v(st)",
               "pn": "v(sp,sn)", "pt": "v(sp,st)", "nt": "v(sn,st)"}
    holding = []
    for name, node in zip(names, nodes):
        holding.append(f"vhold{name} {node} 0 dc {bias[node][0]:.6f}")
        holding.append(f"hsense{name} s{name} 0 vhold{name} 1")
    vco = "\n".join(line for line in vcorun.vco_subcircuit().splitlines()
                    if not line.lower().startswith("xcoil"))
    control = []
    for phase in range(isf.SAMPLES):
        for name, node in zip(names, nodes):
            control.append(f"alter vhold{name} dc = {bias[node][phase]:.6f}")
        for key, output in outputs.items():
            control.append(f"noise {output} vnoisein lin {len(frequencies)} {frequencies[0]:.6e} {frequencies[-1]:.6e}")
            control.append("setplot noise1")
            control.append(f"wrdata noise_{phase}_{key}.txt onoise_spectrum")
            control.append("destroy all")
    circuit = "\n".join([vco, vcorun.fixture(**setting), *holding])
    folder = noise_deck("noise", "held-bias noise", circuit, control)

    spectra = {key: np.zeros((isf.SAMPLES, len(frequencies))) for key in outputs}
    for phase in range(isf.SAMPLES):
        for key in outputs:
            path = folder / f"noise_{phase}_{key}.txt"
            if not path.exists():
                raise vcorun.BenchError(f".noise wrote no {path.name}")
            data = np.loadtxt(path, ndmin=2)
            if data.shape[0] != len(frequencies) or not np.allclose(data[:, 0], frequencies, rtol=1e-6):
                raise vcorun.BenchError(f"{path.name} does not hold the frequencies {frequencies}")
            spectra[key][phase] = data[:, 1] ** 2
    return spectra


def weighted_density(spectra, gammas, column):
    """One-sided density of sum_i Gamma_i(phase) i_i at each phase."""
    single = {key: spectra[key][:, column] for key in "pnt"}
    cross = {pair: 0.5 * (single[pair[0]] + single[pair[1]] - spectra[pair][:, column])
             for pair in ("pn", "pt", "nt")}
    total = sum(gammas[key] ** 2 * single[key] for key in "pnt")
    total = total + 2 * sum(gammas[pair[0]] * gammas[pair[1]] * cross[pair] for pair in cross)
    if np.any(total < -1e-3 * np.max(np.abs(total))):
        raise vcorun.BenchError("the weighted noise density is negative, so the cross-spectra are inconsistent")
    return np.maximum(total, 0.0)


def noise_deck(name, title, circuit, control):
    """Run a deck of .noise analyses in its own folder and return that folder."""
    deck = "\n".join([f"* Pith-Tank {title}", vcorun.header(), circuit,
                      "vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1meg",
                      ".control", "set num_threads=1", "option numdgt=12", *control,
                      ".endc", ".end", ""])
    folder = vcorun.corner()["dir"] / "isf" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(vcorun.SPICEINIT)
    (folder / "deck.cir").write_text(deck)
    inject.run_ngspice(folder, "deck.cir")
    return folder


# VARACTOR GATES
# Slow noise at the varactor gates moves the frequency directly. Its sensitivity is taken from
# a small common current into both gates, and the gate noise voltage from .noise at the bias point.

def gate_sensitivity(setting):
    runs = {}
    for sign in (-1, 1):
        sources = "\n".join(f"igate{index} 0 {gate} dc {sign * GATE_SHIFT_A}" for index, gate in enumerate(GATES))
        save = [f"v({gate})" for gate in GATES]
        runs[sign] = vcorun.oscillation(f"isf/gate{sign:+d}", setting, step=2e-12, extra=sources,
                                        probes=save)
    shift = np.mean([runs[1]["probes"][name] - runs[-1]["probes"][name] for name in runs[1]["probes"]])
    if not abs(shift) > 1e-4:
        raise vcorun.BenchError("the gate current did not move the varactor gates")
    return (runs[1]["frequency"] - runs[-1]["frequency"]) / shift


def gate_noise(setting):
    folder = noise_deck("gate_noise", "varactor gate noise", vcorun.circuit(setting), [
        f"noise v({GATES[0]}) vnoisein lin 1 {OFFSET:.6e} {OFFSET:.6e}",
        "setplot noise1",
        "wrdata gate_noise.txt onoise_spectrum",
    ])
    path = folder / "gate_noise.txt"
    if not path.exists():
        raise vcorun.BenchError(".noise wrote no gate_noise.txt")
    return float(np.loadtxt(path, ndmin=2)[0, 1] ** 2)


def main():
    where = vcorun.corner()
    found = vcorun.find_setting()
    setting = {"vdd": where["vdd"], "vtune": found["vtune"], "code": found["code"]}
    print(f"code = {found['code']}")
    print(f"vtune_v = {found['vtune']:.4f}")

    # ISF
    oscillator = inject.Oscillator(vcorun.header(), vcorun.circuit(setting, vcorun.KICK), vcorun.TANK,
                                   where["dir"] / "isf", max_step=1e-12, initial="op")
    first, period, amplitude, bias = settled_cycle(oscillator, setting)
    inductance, resistance = coil()
    q_max = amplitude / ((2 * np.pi / period) ** 2 * inductance)
    tank = inject.sequential_isf(oscillator, TANKP, q_max, first, period, sizes=(0.005, 0.02), name="tankp")
    tail = inject.sequential_isf(oscillator, NTAIL, q_max, first, period, sizes=(0.02,), name="ntail",
                                 reference=tank.reference)
    gammas = {"p": tank.gamma, "n": isf.half_period_shift(tank.gamma), "t": tail.gamma}

    # DEVICE NOISE
    spectra = node_noise(setting, bias, [OFFSET, 1 / period])
    temperature = 273.15 + where["temp"]
    coil_density = noise.thermal_current_density(resistance, temperature)
    white = weighted_density(spectra, gammas, 1) + coil_density * (gammas["p"] - gammas["n"]) ** 2
    white_dbc = noise.cyclostationary_phase_noise(white, q_max, OFFSET)
    white_eq21_dbc = noise.cyclostationary_phase_noise_eq21(white, q_max, OFFSET)

    # SLOW NOISE
    # What a node's current holds at 1 MHz beyond its density at the carrier is taken as flicker
    # and bias noise, and reaches the phase through that node's dc ISF term.
    slow = []
    for key in "pnt":
        excess = np.maximum(spectra[key][:, 0] - spectra[key][:, 1], 0.0)
        slow.append(noise.cyclostationary_flicker(gammas[key], excess, q_max, OFFSET))
    sensitivity = gate_sensitivity(setting)
    gate_dbc = noise.fm_phase_noise(sensitivity / len(GATES), gate_noise(setting), OFFSET) + 10 * np.log10(len(GATES))

    total = noise.total([white_dbc, *slow, gate_dbc])
    total_eq21 = noise.total([white_eq21_dbc, *slow, gate_dbc])
    slow_power = sum(10 ** (value / 10) for value in slow)
    corner_hz = OFFSET * slow_power / 10 ** (white_dbc / 10)

    phases = 2 * np.pi * np.arange(isf.SAMPLES) / isf.SAMPLES
    np.savetxt(where["dir"] / "isf_gamma.txt", np.column_stack([phases, tank.gamma, tail.gamma]),
               header="phase_rad gamma_tankp gamma_ntail")

    print(f"amplitude_v = {amplitude:.4f}")
    print(f"gamma_rms = {tank.gamma_rms:.4f}")
    print(f"c0 = {tank.c0:.4f}")
    print(f"gamma_rms_ntail = {tail.gamma_rms:.4f}")
    print(f"c0_ntail = {tail.c0:.4f}")
    print(f"pn_white_dbc = {white_dbc:.2f}")
    print(f"pn_slow_tank_dbc = {noise.total(slow[:2]):.2f}")
    print(f"pn_slow_tail_dbc = {slow[2]:.2f}")
    print(f"gate_khz_per_v = {sensitivity / 1e3:.1f}")
    print(f"pn_gate_dbc = {gate_dbc:.2f}")
    print(f"pn_1mhz_dbc = {total:.2f}")
    print(f"pn_1mhz_eq21_dbc = {total_eq21:.2f}")
    print(f"corner_khz = {corner_hz / 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (vcorun.BenchError, inject.SimulationError, isf.ISFError, waveform.WaveformError) as error:
        print(f"isf: {error}", file=sys.stderr)
        sys.exit(1)
