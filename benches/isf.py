"""Phase noise at 1 MHz from 2.45 GHz by the measured ISF and cyclostationary .noise (an estimate)."""

import re
import sys

import numpy as np

from benches import vcorun
from tank import inject, isf, noise

OFFSET = 1e6
TANKP, TANKN = "xvco.tankp", "xvco.tankn"
NTAIL = "xvco.xcore.ntail"
GATES = ("xvco.xcore.xvaractor.gp", "xvco.xcore.xvaractor.gn")
GATE_BIAS = "xvco.xcore.xvaractor.vgb"
GATE_SHIFT_A = 5e-6
TARGETS = {"tankp": (TANKP, "0"), "ntail": (NTAIL, "0")}
SIZES = (0.005, 0.02)                               # packet charges as fractions of q_max
SPACING = 18                                        # cycles between packets, for the drift check
LEAD = 7                                            # cycles from the settled start to the first packet
STEP = 2e-12                                        # largest step between packets
PACKET_STEP = 1e-12                                 # largest step within MARGIN of a packet
MARGIN = 25e-12


def coil():
    """Inductance and parallel loss of the coil model."""
    text = (vcorun.ROOT / "circuits" / "coil.spice").read_text()
    inductance = re.search(r"^L\S*\s+tankp\s+tankn\s+(\S+)n\s*$", text, re.M | re.I)
    resistance = re.search(r"^R\S*\s+tankp\s+tankn\s+(\S+)\s*$", text, re.M | re.I)
    if not inductance or not resistance:
        raise vcorun.BenchError("circuits/coil.spice has no L and R between tankp and tankn")
    return float(inductance.group(1)) * 1e-9, float(resistance.group(1))


# SETTLED START
# One run settles the VCO through the enable sequence at the packet runs' largest step, and
# every packet run repeats that settling before its packets. It gives the phase origin, the
# period, q_max and the node voltages at the 32 phases that the .noise runs are biased at.

def settled_start(oscillator, frequency):
    end = vcorun.SETTLE + (LEAD + (isf.SAMPLES + 2) * SPACING) / frequency
    start = inject.settle(oscillator, TARGETS, vcorun.SETTLE, end, save=[f"v({NTAIL})"])
    waves = start.waves
    time = waves["time"]
    phases = start.first - start.period + start.period * np.arange(isf.SAMPLES) / isf.SAMPLES
    bias = {node: np.interp(phases, time, waves[f"v({node})"]) for node in (TANKP, TANKN, NTAIL)}
    return start, bias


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
    files = {(phase, key): f"noise_{phase}_{key}.txt" for phase in range(isf.SAMPLES) for key in outputs}
    folder = noise_deck("noise", "held-bias noise", circuit, control, files.values())

    spectra = {key: np.zeros((isf.SAMPLES, len(frequencies))) for key in outputs}
    for (phase, key), name in files.items():
        data = np.loadtxt(folder / name, ndmin=2)
        if data.shape[0] != len(frequencies) or not np.allclose(data[:, 0], frequencies, rtol=1e-6):
            raise vcorun.BenchError(f"{name} does not hold the frequencies {frequencies}")
        spectra[key][phase] = data[:, 1] ** 2
    return spectra


def noise_deck(name, title, circuit, control, outputs):
    """Run a deck of .noise analyses in its own folder and return that folder.

    The outputs are removed before the run and must all be written by it.
    """
    deck = "\n".join([f"* Pith-Tank {title}", vcorun.header(), circuit,
                      "vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1meg",
                      ".control", "set num_threads=1", "option numdgt=12", *control,
                      ".endc", ".end", ""])
    folder = vcorun.corner()["dir"] / "isf" / name
    folder.mkdir(parents=True, exist_ok=True)
    outputs = list(outputs)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(vcorun.SPICEINIT)
    (folder / "deck.cir").write_text(deck)
    inject.run_ngspice(folder, "deck.cir")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise vcorun.BenchError(f".noise wrote no {missing[0]} ({len(missing)} files missing)")
    return folder


# VARACTOR GATES
# Slow noise at the varactor gates moves the frequency directly, in first order through their
# common mode. The sensitivity is taken from a small current into vgb, which moves both gates
# together and leaves them settled on it. The common-mode noise comes from .noise of one gate
# and of the difference, because ngspice cannot take the noise of a sum.

def gate_sensitivity(setting):
    bias = vcorun.net(GATE_BIAS)
    runs = {}
    for sign in (-1, 1):
        source = f"igate 0 {bias} dc {sign * GATE_SHIFT_A}"
        runs[sign] = vcorun.oscillation(f"isf/gate{sign:+d}", setting, extra=source,
                                        probes=[f"v({bias})"])
    shift = runs[1]["probes"][f"v({bias})"] - runs[-1]["probes"][f"v({bias})"]
    if not abs(shift) > 1e-4:
        raise vcorun.BenchError("the current into vgb did not move the varactor gates")
    return (runs[1]["frequency"] - runs[-1]["frequency"]) / shift


def gate_noise(setting):
    gates = [vcorun.net(gate) for gate in GATES]
    folder = noise_deck("gate_noise", "varactor gate noise", vcorun.circuit(setting), [
        f"noise v({gates[0]}) vnoisein lin 1 {OFFSET:.6e} {OFFSET:.6e}",
        "setplot noise1",
        "wrdata gate_noise.txt onoise_spectrum",
        "destroy all",
        f"noise v({gates[0]},{gates[1]}) vnoisein lin 1 {OFFSET:.6e} {OFFSET:.6e}",
        "setplot noise1",
        "wrdata gate_difference.txt onoise_spectrum",
    ], ["gate_noise.txt", "gate_difference.txt"])
    single, difference = (float(np.loadtxt(folder / name, ndmin=2)[0, 1] ** 2)
                          for name in ("gate_noise.txt", "gate_difference.txt"))
    return noise.common_mode_density(single, difference)


def main():
    where = vcorun.corner()
    (where["dir"] / "isf_gamma.txt").unlink(missing_ok=True)
    found = vcorun.find_setting()
    setting = {"vdd": where["vdd"], "vtune": found["vtune"], "code": found["code"]}
    print(f"code = {found['code']}")
    print(f"vtune_v = {found['vtune']:.4f}")

    # ISF
    oscillator = inject.Oscillator(vcorun.header(), vcorun.circuit(setting, vcorun.KICK), vcorun.TANK,
                                   where["dir"] / "isf", max_step=STEP, packet_step=PACKET_STEP,
                                   margin=MARGIN, initial="op", spiceinit=vcorun.SPICEINIT)
    start, bias = settled_start(oscillator, found["frequency"])
    period, amplitude = start.period, start.amplitude
    inductance, resistance = coil()
    q_max = amplitude / ((2 * np.pi / period) ** 2 * inductance)
    measured = inject.sequential_isfs(oscillator, start, q_max, sizes=SIZES, spacing=SPACING, lead=LEAD,
                                      name="packets")
    tank, tail = measured["tankp"], measured["ntail"]
    gammas = {"p": tank.gamma, "n": isf.half_period_shift(tank.gamma), "t": tail.gamma}

    # DEVICE NOISE
    spectra = node_noise(setting, bias, [OFFSET, 1 / period])
    temperature = 273.15 + where["temp"]
    coil_density = noise.thermal_current_density(resistance, temperature)
    carrier = {key: value[:, 1] for key, value in spectra.items()}
    white = noise.weighted_density(gammas, carrier) + coil_density * (gammas["p"] - gammas["n"]) ** 2
    white_dbc = noise.cyclostationary_phase_noise(white, q_max, OFFSET)
    white_eq21_dbc = noise.cyclostationary_phase_noise_eq21(white, q_max, OFFSET)

    # SLOW NOISE
    # What the node currents hold at 1 MHz beyond their carrier level is flicker and bias noise.
    # It reaches the phase through the dc ISF terms, and the cross-spectra keep the signs with
    # which one device enters several nodes.
    slow = {key: value[:, 0] for key, value in spectra.items()}
    dc_terms = {key: isf.dc_coefficient(gamma) for key, gamma in gammas.items()}
    parts = {"slow": dc_terms, "slow_tank": {key: dc_terms[key] for key in "pn"}, "slow_tail": {"t": dc_terms["t"]}}
    slow_dbc = {name: noise.excess_flicker(terms, slow, carrier, q_max, OFFSET) for name, terms in parts.items()}
    sensitivity = gate_sensitivity(setting)
    gate_dbc = noise.fm_phase_noise(sensitivity, gate_noise(setting), OFFSET)

    # A slow term of None adds nothing, and its part prints as "none"
    slow_terms = [slow_dbc["slow"]] if slow_dbc["slow"] is not None else []
    total = noise.total([white_dbc, *slow_terms, gate_dbc])
    total_eq21 = noise.total([white_eq21_dbc, *slow_terms, gate_dbc])
    corner_hz = OFFSET * 10 ** ((slow_dbc["slow"] - white_dbc) / 10) if slow_terms else 0.0

    phases = 2 * np.pi * np.arange(isf.SAMPLES) / isf.SAMPLES
    np.savetxt(where["dir"] / "isf_gamma.txt", np.column_stack([phases, tank.gamma, tail.gamma]),
               header="phase_rad gamma_tankp gamma_ntail")

    print(f"amplitude_v = {amplitude:.4f}")
    for name, result in measured.items():
        print(f"gamma_rms_{name} = {result.gamma_rms:.4f}")
        print(f"c0_{name} = {result.c0:.4f}")
        print(f"sizes_{name}_pct = {100 * isf.check_agreement(*result.by_size.values()):.2f}")
        print(f"drift_{name}_pct = {100 * result.drift:.2f}")
    print(f"pn_white_dbc = {white_dbc:.2f}")
    for name, value in slow_dbc.items():
        print(f"pn_{name}_dbc = {value:.2f}" if value is not None else f"pn_{name}_dbc: none, the offset holds no more than the carrier")
    print(f"gate_khz_per_v = {sensitivity / 1e3:.1f}")
    print(f"pn_gate_dbc = {gate_dbc:.2f}")
    print(f"pn_1mhz_dbc = {total:.2f}")
    print(f"pn_1mhz_eq21_dbc = {total_eq21:.2f}")
    print(f"corner_khz = {corner_hz / 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (vcorun.BenchError, inject.SimulationError, ValueError) as error:
        print(f"isf: {error}", file=sys.stderr)
        sys.exit(1)
