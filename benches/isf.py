"""Phase noise at 1 MHz from 2.45 GHz by the measured ISF and cyclostationary .noise (an estimate)."""

import re
import sys

import numpy as np

from benches import vcorun
from layout import netlist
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
REST = 4                                            # more spacings between blocks of packets
LEAD = 7                                            # cycles from the settled start to the first packet
# Newton stops within reltol, and two runs that stop at different points within it jitter their
# delays by femtoseconds, which at the default reltol needs 2 ps steps to stay small. A reltol a
# hundred times tighter with trtol a hundred times looser leaves the step control as it was.
STEP = 4e-12                                        # largest step between packets
PACKET_STEP = 1e-12                                 # largest step within MARGIN of a packet
MARGIN = 25e-12
TOLERANCES = ".option reltol=1e-5 trtol=700"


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
    blocks = len(TARGETS) * len(SIZES)
    end = vcorun.SETTLE + (LEAD + (blocks * (isf.SAMPLES + REST) + 2) * SPACING) / frequency
    start = inject.settle(oscillator, TARGETS, vcorun.SETTLE, end, save=[f"v({NTAIL})"])
    waves = start.waves
    time = waves["time"]
    phases = start.first - start.period + start.period * np.arange(isf.SAMPLES) / isf.SAMPLES
    bias = {node: np.interp(phases, time, waves[f"v({node})"]) for node in (TANKP, TANKN, NTAIL)}
    return start, bias


# SOURCE GROUPS
# .noise names each source by its instance path. The core's instances are sorted by what they
# connect to, because the extracted core numbers its devices. A schematic core is opened one
# level, with its inner nets named as extraction names them (xtail_gate).

GROUPS = ("nfet_pair", "pfet_pair", "tail", "tail_filter", "bias", "varactor", "varactor_bias",
          "bank", "coil", "rest")
GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
BLOCKS = {"xbias": "bias", "xvarwell": "varactor", "xcoil": "coil"}


def subcircuits(text):
    """Ports and instance lines (name, nodes, model) of each subcircuit of a netlist."""
    found, current = {}, None
    for line in netlist.lines(text.lower()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "devices": []})
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes, model, _ = netlist.instance(line)
            current["devices"].append((words[0], nodes, model))
    return found


def core_devices(text):
    """Instances of the core by their path below it, with their nets and models."""
    cells = subcircuits(text)
    if "core" not in cells:
        raise vcorun.BenchError("the netlist has no subcircuit core")
    devices = {}
    for name, nodes, model in cells["core"]["devices"]:
        if model not in cells:
            devices[name] = (nodes, model)
            continue
        ports = dict(zip(cells[model]["ports"], nodes))
        for inner, inner_nodes, inner_model in cells[model]["devices"]:
            mapped = [ports.get(node, f"{name}_{node}") for node in inner_nodes]
            devices[f"{name}.{inner}"] = (mapped, inner_model)
    return devices


def core_groups(devices):
    """Group of each core instance, from its nets and model."""
    tank, bits = {"tankp", "tankn"}, {"b0", "b1", "b2"}
    groups = {}
    for name, (nodes, model) in devices.items():
        fet = "fet" in model
        gate = nodes[1] if fet else None
        if fet and "lvt" in model and gate in tank:
            groups[name] = "nfet_pair" if "nfet" in model else "pfet_pair"
        elif any(node.startswith("xbank_") for node in nodes) or gate in bits:
            groups[name] = "bank"
        elif any(node.startswith("xvaractor_") for node in nodes):
            varactor = model.endswith("pfet_01v8") and gate in ("xvaractor_gp", "xvaractor_gn")
            groups[name] = "varactor" if varactor else "varactor_bias"
        elif fet and gate == "xtail_gate":
            groups[name] = "tail"

    # the filter is the resistor chain from pbias to the tail gate, with its capacitor and bypass
    chain, reached = {"pbias"}, True
    while reached:
        reached = False
        for name, (nodes, model) in devices.items():
            ends = set(nodes[:2])
            if name not in groups and "res" in model and ends & chain and not ends <= chain:
                chain |= ends
                reached = True
    for name, (nodes, model) in devices.items():
        if name in groups:
            continue
        terminals = set(nodes[:2] if "res" in model else nodes)
        if terminals & chain:
            groups[name] = "tail_filter"
        elif any(node.startswith("xtail_") for node in nodes) or {"ntail", "start"} & set(nodes):
            groups[name] = "tail"
        else:
            groups[name] = "rest"
    if "xtail_gate" not in chain or "tail_filter" not in groups.values():
        raise vcorun.BenchError("no resistor chain joins pbias to the tail gate, so the filter cannot be found")
    return groups


def source_group(path, core):
    """Group of a noise source from its instance path (xvco.xcore.x8 or a bench element)."""
    parts = path.split(".")
    if parts[0] != "xvco" or len(parts) < 3:
        return "rest"
    if parts[1] != "xcore":
        return BLOCKS.get(parts[1], "rest")
    for key in (".".join(parts[2:4]), parts[2]):
        if key in core:
            return core[key]
    raise vcorun.BenchError(f"the noise source {path} is not an instance of the core")


def grouped_densities(vectors, core, name):
    """Density of each group of sources in a .noise plot, which must add up to the output's."""
    parts = {group: 0.0 for group in GROUPS}
    summed = 0.0
    for vector, value in vectors.items():
        if vector.startswith("onoise_") and vector != "onoise_spectrum":
            element = vector[len("onoise_"):]
            if element.endswith(("_1overf", "_thermal")):
                continue
        elif vector.startswith("onoise."):
            element = vector[len("onoise."):]
            if element.rsplit(".", 1)[-1] in GENERATORS:
                continue
        else:
            continue
        words = element.split(".")
        path = ".".join(words[1:]) if len(words) > 1 and len(words[0]) == 1 else element
        density = np.asarray(value, dtype=float) ** 2
        group = source_group(path, core)
        parts[group] = parts[group] + density
        summed = summed + density
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        raise vcorun.BenchError(f"the noise sources of {name} do not add up to its output")
    return {group: np.broadcast_to(value, total.shape) for group, value in parts.items()}


# CYCLOSTATIONARY NOISE
# The tank nodes and ntail are held by voltage sources at each phase's voltages, and the noise
# current into each held node is read through a current-controlled source. Differences of
# pairs give the cross-spectra. The coil would short the held tank, so it is left out and
# its 4kT/Rp is added by hand.

def node_noise(setting, bias, frequencies, groups):
    """Densities of the held nodes' currents at each phase, in all and for each group of sources."""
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
            control.append(f"noise {output} vnoisein lin {len(frequencies)} {frequencies[0]:.6e} "
                           f"{frequencies[-1]:.6e} 1")
            control.append("setplot noise1")
            control.append(f"write noise_{phase}_{key}.raw")
            control.append("destroy all")
    circuit = "\n".join([vco, vcorun.fixture(**setting), *holding])
    files = {(phase, key): f"noise_{phase}_{key}.raw" for phase in range(isf.SAMPLES) for key in outputs}
    folder = noise_deck("noise", "held-bias noise", circuit, control, files.values())

    shape = (isf.SAMPLES, len(frequencies))
    spectra = {key: np.zeros(shape) for key in outputs}
    parts = {group: {key: np.zeros(shape) for key in outputs} for group in GROUPS}
    for (phase, key), name in files.items():
        vectors = inject.read_raw(folder / name)
        if not np.allclose(vectors.get("frequency", []), frequencies, rtol=1e-6):
            raise vcorun.BenchError(f"{name} does not hold the frequencies {frequencies}")
        spectra[key][phase] = vectors["onoise_spectrum"] ** 2
        for group, density in grouped_densities(vectors, groups, name).items():
            parts[group][key][phase] = density
    return spectra, parts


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
    # A step of the current within one run read 7 to 9 % less sensitivity 40 ns later, so each
    # current has a settled run of its own.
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


def gate_noise(setting, groups):
    """Common-mode density of the varactor gates at the offset, in all and for each group of sources."""
    gates = [vcorun.net(gate) for gate in GATES]
    folder = noise_deck("gate_noise", "varactor gate noise", vcorun.circuit(setting), [
        f"noise v({gates[0]}) vnoisein lin 1 {OFFSET:.6e} {OFFSET:.6e} 1",
        "setplot noise1",
        "write gate_noise.raw",
        "destroy all",
        f"noise v({gates[0]},{gates[1]}) vnoisein lin 1 {OFFSET:.6e} {OFFSET:.6e} 1",
        "setplot noise1",
        "write gate_difference.raw",
    ], ["gate_noise.raw", "gate_difference.raw"])
    single, difference = (inject.read_raw(folder / name) for name in ("gate_noise.raw", "gate_difference.raw"))
    density = noise.common_mode_density(float(single["onoise_spectrum"][0] ** 2),
                                        float(difference["onoise_spectrum"][0] ** 2))
    single_parts = grouped_densities(single, groups, "gate_noise.raw")
    difference_parts = grouped_densities(difference, groups, "gate_difference.raw")
    parts = {group: float(single_parts[group][0] - difference_parts[group][0] / 4) for group in GROUPS}
    return density, parts


def main():
    where = vcorun.corner()
    (where["dir"] / "isf_gamma.txt").unlink(missing_ok=True)
    groups = core_groups(core_devices(where["netlist"].read_text()))
    found = vcorun.find_setting()
    setting = {"vdd": where["vdd"], "vtune": found["vtune"], "code": found["code"]}
    print(f"code = {found['code']}")
    print(f"vtune_v = {found['vtune']:.4f}")

    # ISF
    oscillator = inject.Oscillator(f"{vcorun.transient_header()}\n{TOLERANCES}", vcorun.circuit(setting, vcorun.KICK), vcorun.TANK,
                                   where["dir"] / "isf", max_step=STEP, packet_step=PACKET_STEP,
                                   margin=MARGIN, workers=2, initial="op", spiceinit=vcorun.SPICEINIT)
    start, bias = settled_start(oscillator, found["frequency"])
    period, amplitude = start.period, start.amplitude
    inductance, resistance = coil()
    q_max = amplitude / ((2 * np.pi / period) ** 2 * inductance)
    measured = inject.sequential_isfs(oscillator, start, q_max, sizes=SIZES, spacing=SPACING, lead=LEAD,
                                      rest=REST, name="packets")
    tank, tail = measured["tankp"], measured["ntail"]
    gammas = {"p": tank.gamma, "n": isf.half_period_shift(tank.gamma), "t": tail.gamma}

    # DEVICE NOISE
    spectra, sources = node_noise(setting, bias, [OFFSET, 1 / period], groups)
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
    nodes = {"slow": dc_terms, "slow_tank": {key: dc_terms[key] for key in "pn"}, "slow_tail": {"t": dc_terms["t"]}}
    slow_dbc = {name: noise.excess_flicker(terms, slow, carrier, q_max, OFFSET) for name, terms in nodes.items()}
    sensitivity = gate_sensitivity(setting)
    gate_density, gate_parts = gate_noise(setting, groups)
    gate_dbc = noise.fm_phase_noise(sensitivity, gate_density, OFFSET)

    # A slow term of None adds nothing, and its part prints as "none"
    slow_terms = [slow_dbc["slow"]] if slow_dbc["slow"] is not None else []
    total = noise.total([white_dbc, *slow_terms, gate_dbc])
    total_eq21 = noise.total([white_eq21_dbc, *slow_terms, gate_dbc])
    corner_hz = OFFSET * 10 ** ((slow_dbc["slow"] - white_dbc) / 10) if slow_terms else 0.0

    # SOURCE BREAKDOWN
    # The white, slow and gate terms are linear in the densities, so each group's part of them
    # adds up to the total. A slow part can be negative where a group holds less at the offset
    # than at the carrier.
    at = lambda column: {group: {key: value[:, column] for key, value in spectra_of.items()}
                         for group, spectra_of in sources.items()}
    white_parts = noise.weighted_parts(gammas, at(1))
    white_parts["coil"] += coil_density * np.mean((gammas["p"] - gammas["n"]) ** 2)
    slow_parts = {group: 0.0 for group in GROUPS}
    if slow_terms:
        offset_parts, carrier_parts = noise.weighted_parts(dc_terms, at(0)), noise.weighted_parts(dc_terms, at(1))
        slow_parts = {group: offset_parts[group] - carrier_parts[group] for group in GROUPS}
    linear = lambda dbc: 10 ** (dbc / 10)
    scales = (linear(noise.phase_noise(1.0, q_max, 1.0, OFFSET)),
              linear(noise.flicker_phase_noise(1.0, q_max, 1.0, OFFSET)),
              linear(noise.fm_phase_noise(sensitivity, 1.0, OFFSET)))
    shares = {group: scales[0] * white_parts[group] + scales[1] * slow_parts[group] + scales[2] * gate_parts[group]
              for group in GROUPS}
    if not abs(sum(shares.values()) / linear(total) - 1) < 1e-3:
        raise vcorun.BenchError(f"the source groups add up to {10 * np.log10(sum(shares.values())):.2f} dBc/Hz, "
                                f"not the total of {total:.2f}")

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
    for group, share in shares.items():
        if share > 0:
            print(f"pn_{group}_dbc = {10 * np.log10(share):.2f}")
        else:
            print(f"pn_{group}_dbc: none, the group takes away {-share / linear(total):.2%} of the total")
        print(f"share_{group}_pct = {100 * share / linear(total):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (vcorun.BenchError, inject.SimulationError, ValueError) as error:
        print(f"isf: {error}", file=sys.stderr)
        sys.exit(1)
