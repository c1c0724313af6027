"""Whole-VCO transient runs for the command benches, through signoff's header and netlist."""

import os
from pathlib import Path

import numpy as np

from tank import inject, waveform

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
TARGET_HZ = 2.45e9
TANK = ("v(xvco.tankp)", "v(xvco.tankn)")
KICK = "ikick xvco.tankn xvco.tankp pulse(0 2m 5n 50p 50p 200p 1)"
# Every transient starts disabled and raises en at 1 ns, as in use. The start pulse that follows
# holds the tail gate and the varactor gates on their levels for up to 140 ns, so readings begin
# at 180 ns. The operating points of .noise and .op see en high through the source's dc value.
SETTLE = 180e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


def corner():
    """Corner settings from signoff's environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is not set") from None


def vco_subcircuit():
    """circuits/vco.spice without its includes, which signoff's netlist replaces."""
    text = (ROOT / "circuits" / "vco.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def fixture(vdd, vtune, code, tune=None, bits=None, tune_ohms=1000):
    """Sources, loads and the VCO, as benches/vco.sp has them.

    tune and bits replace the dc values of the vtune source and the three bit sources (b2, b1, b0)
    with source texts such as a PWL, for runs that step through settings.
    """
    levels = [(code >> bit) & 1 for bit in (2, 1, 0)]
    tune = f"{vtune}" if tune is None else tune
    bits = [f"{level * vdd}" for level in levels] if bits is None else list(bits)
    return f"""
vsup sup 0 {vdd}
rsup sup vdd 0.5
cdec vdd 0 200p
vref refsup 0 {vdd}
iref refsup iref {{iref}}
rref refsup iref 1meg
ven enr 0 dc {vdd} pulse(0 {vdd} 1n 100p 100p 1 2)
ren enr en 1k
vtun tunr 0 {tune}
rtun tunr vtune {tune_ohms}
ctun vtune 0 50p
vb2 b2r 0 {bits[0]}
rb2 b2r b2 1k
vb1 b1r 0 {bits[1]}
rb1 b1r b1 1k
vb0 b0r 0 {bits[2]}
rb0 b0r b0 1k

xvco vdd 0 iref en vtune b2 b1 b0 outp outn vco

xlnp lp outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpp lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnn ln outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
"""


def net(path):
    """A net named as in the schematic (xvco.xcore.xtail.gate), as the netlist at hand names it.

    An extracted core is flat and names the inner net of a block xtail_gate, so below xcore the
    path is joined by underscores. A net that the netlist does not have is an error.
    """
    parts = path.split(".")
    if "xcore" not in parts:
        return path
    below = parts.index("xcore") + 1
    if len(parts) - below < 2:
        return path
    text = corner()["netlist"].read_text().lower().split("\n")
    start = next((i for i, line in enumerate(text) if line.split()[:2] == [".subckt", "core"]), None)
    if start is None:
        raise BenchError(f"the netlist has no subcircuit core, so {path} cannot be found")
    body = []
    for line in text[start + 1:]:
        if line.startswith(".ends"):
            break
        body.append(line)
    if any(line.split() and line.split()[-1] == "tail" for line in body):
        return path
    flat = "_".join(parts[below:]).lower()
    if not any(flat in line.split() for line in body):
        raise BenchError(f"the extracted core has no net {flat} for {path}")
    return ".".join(parts[:below] + [flat])


def header():
    where = corner()
    return f".include {where['header']}\n.include {where['netlist']}"


def transient_header():
    """header() with the KLU solver, for transient decks only.

    KLU takes the same time points and leaves the waveforms within a microvolt, 8 % faster at a
    5 ps step and 22 % at 2 ps. The .noise decks keep the default solver, which KLU breaks in
    ngspice 45.
    """
    return f"{header()}\n.option klu"


def circuit(setting, extra=""):
    return "\n".join([vco_subcircuit(), fixture(**setting), extra])


def run(name, deck, stop):
    """Run a deck in its own folder below the bench's and return its waveforms by name."""
    folder = corner()["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        return inject.run_deck(deck, folder, stop)
    except inject.SimulationError as error:
        raise BenchError(str(error)) from None


# SETTLING
# The tail gate and the varactor gates sit behind filters of microseconds. Their settled values
# are pbias and vgb, because neither filter carries dc current, so a reading is refused while
# the mean of a gate over the window is further from its value than the limit.

SETTLING = (
    ("gate_error_mv", ("xvco.xcore.xtail.gate",), "xvco.pbias", 1.0),
    ("vgate_error_mv", ("xvco.xcore.xvaractor.gp", "xvco.xcore.xvaractor.gn"),
     "xvco.xcore.xvaractor.vgb", 2.0),
)


def settling():
    """SETTLING with its nets as the netlist at hand names them, as saved vectors."""
    return [(name, tuple(f"v({net(node)})" for node in nodes), f"v({net(target)})", limit)
            for name, nodes, target, limit in SETTLING]


def settling_errors(waves, late):
    """Largest error of each filtered node from its settled value over whole cycles of the window, in mV."""
    time = waves["time"][late]
    differential = waves[TANK[0]][late] - waves[TANK[1]][late]
    mean = lambda node: waveform.cycle_mean(time, waves[node][late], differential)
    errors = {}
    for name, nodes, target, _ in settling():
        settled = mean(target)
        errors[name] = max((1e3 * (mean(node) - settled) for node in nodes), key=abs)
    return errors


def check_settled(label, errors):
    for name, _, _, limit in SETTLING:
        if not abs(errors[name]) <= limit:
            raise BenchError(f"{label}: {name} is {errors[name]:.2f}, beyond {limit} mV, so the reading is refused")


# SETTLED OSCILLATION

def oscillation(name, setting, settle=SETTLE, window=10e-9, step=5e-12, extra="", probes=()):
    """Frequency, differential amplitude, settling errors and probe means of a settled oscillation."""
    stop = settle + window
    watched = [node for _, nodes, target, _ in settling() for node in (*nodes, target)]
    deck = inject.build_deck(transient_header(), circuit(setting, KICK + "\n" + extra), stop, step,
                             [*TANK, *watched, *probes], title="settled oscillation", initial="op")
    waves = run(name, deck, stop)
    time = waves["time"]
    late = time >= settle
    if late.sum() < 10:
        raise BenchError(f"{name}: the run stopped before its measuring window")
    differential = waves[TANK[0]][late] - waves[TANK[1]][late]
    try:
        errors = settling_errors(waves, late)
        check_settled(name, errors)
        return {
            "frequency": waveform.frequency(time[late], differential, cycles=20),
            "amplitude": waveform.peak_amplitude(time[late], differential, cycles=20),
            "settling": errors,
            "probes": {probe: float(waves[probe.lower()][late].mean()) for probe in probes},
        }
    except waveform.WaveformError as error:
        raise BenchError(f"{name}: {error}") from None


# STEPPED RUNS
# One transient that settles once and then steps through settings, with a stiff vtune source so
# that the pin follows in a few ns. Every segment is read over its last few cycles.

EDGE = 100e-12


def stepped_pwl(ends, values):
    """A PWL that holds each segment's value until the segment ends."""
    points = [(0.0, values[0])]
    for end, previous, value in zip(ends, values, values[1:]):
        if value != previous:
            points += [(end, previous), (end + EDGE, value)]
    return "pwl(" + " ".join(f"{time:.4e} {level:.6g}" for time, level in points) + ")"


def stepped(name, vdd, segments, window=4e-9, step=5e-12, cycles=8):
    """Frequency and settling errors over the window that ends each (code, vtune, duration) segment."""
    ends = list(np.cumsum([duration for _, _, duration in segments]))
    tune = stepped_pwl(ends, [vtune for _, vtune, _ in segments])
    bits = [stepped_pwl(ends, [vdd * ((code >> bit) & 1) for code, _, _ in segments]) for bit in (2, 1, 0)]
    circuit = "\n".join([vco_subcircuit(), fixture(vdd, 0.0, 0, tune=tune, bits=bits, tune_ohms=100), KICK])
    watched = [node for _, nodes, target, _ in settling() for node in (*nodes, target)]
    stop = ends[-1]
    deck = inject.build_deck(transient_header(), circuit, stop, step, [*TANK, *watched], title="stepped oscillation",
                             initial="op")
    waves = run(name, deck, stop)
    time = waves["time"]
    differential = waves[TANK[0]] - waves[TANK[1]]
    readings = []
    for (code, vtune, _), end in zip(segments, ends):
        inside = (time >= end - window) & (time <= end)
        label = f"{name} at {end * 1e9:.0f} ns (code {code:03b}, vtune {vtune:.3f} V)"
        if inside.sum() < 10:
            raise BenchError(f"{label}: the window holds too few points")
        try:
            readings.append({"code": code, "vtune": vtune, "label": label,
                             "frequency": waveform.frequency(time[inside], differential[inside], cycles=cycles),
                             "settling": settling_errors(waves, inside)})
        except waveform.WaveformError as error:
            raise BenchError(f"{label}: {error}") from None
    return readings


# BAND SURVEY
# Codes 001 to 101 at both vtune ends, and code 011 on a vtune staircase, in one run. Units that
# switch off settle slowest, because each draws charge from vbank, so the step that switches the
# MSB off gets the longest wait. Readings come 16 ns after a step. On the staircase the varactor
# gates lag vgb by up to about 20 mV, so the varactor sees vtune less that lag, and each stair is
# placed at that effective vtune. The survey therefore takes a looser gate limit than the
# settled runs. A survey reading only steers the search.

SURVEY_STAIR_CODE = 3
SURVEY_STAIRS = 6
SURVEY_GATE_MV = 40.0


def survey_segments(vdd):
    """(code, vtune, duration, read) of the survey run."""
    sweep = [(6, 8e-9, False), (4, 20e-9, True), (5, 16e-9, True), (1, 36e-9, True)]
    segments = [(2, 0.0, SETTLE + 4e-9, True)]
    segments += [(code, 0.0, duration, read) for code, duration, read in sweep]
    segments.append((SURVEY_STAIR_CODE, 0.0, 16e-9, True))
    segments += [(SURVEY_STAIR_CODE, float(vtune), 16e-9, True) for vtune in np.linspace(0.0, vdd, SURVEY_STAIRS + 1)[1:]]
    segments.append((2, vdd, 16e-9, True))
    segments += [(code, vdd, duration, read) for code, duration, read in sweep]
    return segments


def survey(vdd):
    """Survey frequencies and effective vtune by (code, vtune), of the readings within the limits."""
    segments = survey_segments(vdd)
    readings = stepped("survey", vdd, [(code, vtune, duration) for code, vtune, duration, _ in segments])
    found, effective = {}, {}
    for reading, (_, _, _, read) in zip(readings, segments):
        errors = reading["settling"]
        if read and abs(errors["gate_error_mv"]) <= SETTLING[0][3] and abs(errors["vgate_error_mv"]) <= SURVEY_GATE_MV:
            key = (reading["code"], reading["vtune"])
            found[key] = reading["frequency"]
            effective[key] = reading["vtune"] - 1e-3 * errors["vgate_error_mv"]
    return found, effective


def monotone_interpolation(x, y):
    """Piecewise cubic through strictly rising points that keeps them rising (Fritsch and Carlson)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    slopes = np.diff(y) / np.diff(x)
    tangents = np.concatenate([[slopes[0]], (slopes[:-1] + slopes[1:]) / 2, [slopes[-1]]])
    for index, slope in enumerate(slopes):
        alpha, beta = tangents[index] / slope, tangents[index + 1] / slope
        radius = np.hypot(alpha, beta)
        if radius > 3:
            tangents[index], tangents[index + 1] = 3 * alpha / radius * slope, 3 * beta / radius * slope

    def value(point):
        index = int(np.clip(np.searchsorted(x, point) - 1, 0, len(x) - 2))
        width = x[index + 1] - x[index]
        t = (point - x[index]) / width
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[index] + (t ** 3 - 2 * t ** 2 + t) * width * tangents[index]
                + (-2 * t ** 3 + 3 * t ** 2) * y[index + 1] + (t ** 3 - t ** 2) * width * tangents[index + 1])
    return value


def tuning_estimate(found, effective, code, vdd):
    """Frequency against vtune at a code, from its survey ends and the staircase's shape.

    The varactor adds the same capacitance at every code, so 1/f^2 between a code's ends follows
    the staircase code's curve, scaled to the span of its own ends.
    """
    stairs = sorted((effective[key], found[key], key[1]) for key in found
                    if key[0] == SURVEY_STAIR_CODE and key in effective)
    low, high = (found.get((code, vtune)) for vtune in (0.0, vdd))
    shape = lambda vtune: vtune / vdd
    if len(stairs) >= 3 and stairs[0][2] == 0.0 and stairs[-1][2] == vdd:
        places = np.array([place for place, _, _ in stairs])
        inverse = np.array([frequency ** -2 for _, frequency, _ in stairs])
        fraction = (inverse - inverse[0]) / (inverse[-1] - inverse[0])
        if np.all(np.diff(fraction) > 0) and np.all(np.diff(places) > 0):
            shape = monotone_interpolation(places, fraction)
    return lambda vtune: (low ** -2 + shape(vtune) * (high ** -2 - low ** -2)) ** -0.5


def solve(curve, target, low, high, count=60):
    """vtune in [low, high] where a monotonic curve meets the target, by bisection."""
    rising = curve(high) > curve(low)
    for _ in range(count):
        middle = (low + high) / 2
        if (curve(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# BAND AND TUNING SEARCH

def find_setting(target=TARGET_HZ, vdd=None, tolerance=1e6, limit=8):
    """Band code and vtune that give the target frequency at this corner.

    Frequency falls with code. The search walks from code 011 towards the target until a code's
    tuning range holds it, and takes the neighbour instead where that holds the target nearer
    its middle (on a log scale). vtune is then found inside that range. The ranges come from the
    band survey where it read them, and from settled runs elsewhere. Only settled runs confirm
    the frequency.
    """
    vdd = corner()["vdd"] if vdd is None else vdd
    found, effective = survey(vdd)
    ranges = {}

    def measure(code):
        if code not in ranges:
            ends = [found.get((code, vtune)) for vtune in (0.0, vdd)]
            if None in ends:
                ends = [oscillation(f"search_c{code}_{label}", {"vdd": vdd, "vtune": vtune, "code": code})["frequency"]
                        for label, vtune in (("lo", 0.0), ("hi", vdd))]
                found[(code, 0.0)], found[(code, vdd)] = ends
            ranges[code] = (min(ends), max(ends), ends[0] >= ends[1])
        return ranges[code]

    code = 3
    while True:
        low, high, _ = measure(code)
        if low <= target <= high:
            break
        step = 1 if target < low else -1
        if code + step not in CODES:
            spans = ", ".join(f"{c:03b}: {ranges[c][0] / 1e9:.4f} to {ranges[c][1] / 1e9:.4f} GHz"
                              for c in sorted(ranges))
            raise BenchError(f"no band code reaches {target / 1e9:.3f} GHz ({spans})")
        if code + step in ranges:
            raise BenchError(f"the target {target / 1e9:.3f} GHz falls in the gap between codes "
                             f"{code:03b} and {code + step:03b}")
        code += step

    centre = lambda c: abs(np.log(target / np.sqrt(ranges[c][0] * ranges[c][1])))
    neighbour = code + (1 if target < np.sqrt(low * high) else -1)
    if neighbour in CODES:
        low_n, high_n, _ = measure(neighbour)
        if low_n <= target <= high_n and centre(neighbour) < centre(code):
            code = neighbour
    low, high, falling = ranges[code]

    # SETTLED STEPS
    # The first step solves the survey's curve. Later steps shift that curve by the last settled
    # error, or take the secant of the last two, and fall back to an Illinois step when either
    # leaves the bracket.
    curve = tuning_estimate(found, effective, code, vdd)
    bracket = [[0.0, (high if falling else low) - target], [vdd, (low if falling else high) - target]]
    tried = []
    kept = None
    for attempt in range(limit):
        (v0, e0), (v1, e1) = bracket
        if not tried:
            vtune = solve(curve, target, 0.0, vdd)
        elif len(tried) == 1:
            offset = tried[-1][1] + target - curve(tried[-1][0])
            vtune = solve(lambda v: curve(v) + offset, target, 0.0, vdd)
        else:
            (va, ea), (vb, eb) = tried[-2:]
            vtune = vb - eb * (vb - va) / (eb - ea) if eb != ea else v0
        if not min(v0, v1) < vtune < max(v0, v1):
            vtune = float((v0 * e1 - v1 * e0) / (e1 - e0))
        vtune = float(vtune)
        frequency = oscillation(f"search_c{code}_{attempt}",
                                {"vdd": vdd, "vtune": vtune, "code": code})["frequency"]
        error = frequency - target
        if abs(error) <= tolerance:
            return {"code": code, "vtune": vtune, "frequency": frequency, "ranges": ranges}
        tried.append((vtune, error))
        side = 0 if np.sign(error) == np.sign(e0) else 1
        bracket[side] = [vtune, error]
        if kept == side:
            bracket[1 - side][1] /= 2
        kept = side
    raise BenchError(f"vtune search at code {code:03b} did not reach {target / 1e9:.3f} GHz "
                     f"within {tolerance / 1e6:.1f} MHz in {limit} steps")
