import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from model import fit
from tank import inject, waveform

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "vco.va"
PORTS = ("vdd", "vss", "iref", "en", "vtune", "b2", "b1", "b0", "outp", "outn")
BITS = ("b2", "b1", "b0")
MODEL = "vcomodel"
LOAD = 20e-15               # next stage on outp and outn
IREF = 50e-6
PIN_RESISTANCE = 1e3        # source resistance of a pin driven by a waveform
POINTS_PER_CYCLE = 64
QUIET = 1e-6                # tank peak below which a point does not oscillate
PROBLEMS = re.compile(r"error|warning|unrecognized|out of bounds|singular|too small|abort", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


# PARAMETERS

def parameters(source=SOURCE):
    """Parameter names of the model with their defaults, read from its source."""
    found = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", Path(source).read_text(), re.MULTILINE)
    if not found:
        raise ModelError(f"{source} declares no parameters")
    return {name: float(value) for name, value in found}


def checked_params(params):
    """The model's defaults overridden by params. Unknown names and non-numbers are errors."""
    merged = parameters()
    unknown = sorted(set(params) - set(merged))
    if unknown:
        raise ModelError(f"not parameters of the model: {', '.join(unknown)}")
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value!r}, not a finite number")
        merged[name] = float(value)
    return merged


def model_card(params):
    values = " ".join(f"{name}={value:.12g}" for name, value in checked_params(params).items())
    return f".model {MODEL} vco {values}"


def equations(params, code, vtune, vdd):
    """Frequency and amplitude target of the model's equations at a steady setting."""
    p = checked_params(params)
    level = lambda volts: 0.5 * (1 + math.tanh((volts - vdd / 2) / p["bit_width"]))
    steady = sum(weight * level(vdd * ((code >> bit) & 1)) for weight, bit in ((4, 2), (2, 1), (1, 0)))
    capacitance = float(fit.capacitance(p, steady, vtune))
    if not capacitance > 0:
        raise ModelError(f"the tank capacitance is {capacitance:.4g} F at code {code:03b}, vtune {vtune} V")
    return {
        "frequency": float(fit.frequency(p, steady, vtune)),
        "amplitude": float(fit.amplitude(p, steady, vtune)),
    }


# COMPILE

def compile_model(folder):
    """vco.va compiled by OpenVAF into folder/vco.osdi, again whenever the source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "vco.osdi"
    if target.exists() and target.stat().st_mtime >= SOURCE.stat().st_mtime:
        return target
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ModelError("openvaf is not installed, so the model cannot be compiled")
    target.unlink(missing_ok=True)
    result = subprocess.run([openvaf, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed on {SOURCE.name}:\n{result.stdout}{result.stderr}")
    return target


# DECK

def point_circuit(index, point, vdd):
    """One instance with its own sources and a 20 fF load on each output.

    A point holds "code" and "vtune", and may hold "en" (false for a disabled VCO) and "bits",
    a SPICE source value for some of b2, b1 and b0. Such a bit is driven through 1 kohm, the
    others sit on their rail from the code.
    """
    code, vtune = point["code"], point["vtune"]
    if int(code) != code or not 0 <= code <= 7:
        raise ModelError(f"band code {code!r} is not an integer from 0 to 7")
    waveforms = point.get("bits", {})
    if set(waveforms) - set(BITS):
        raise ModelError(f"bits {sorted(set(waveforms) - set(BITS))} are not pins of the model")
    pins = {port: f"{port}{index}" for port in PORTS}
    pins["vss"] = "0"
    lines = [
        f"vdd{index} {pins['vdd']} 0 {vdd}",
        f"vref{index} ref{index} 0 {vdd}",
        f"iref{index} ref{index} {pins['iref']} {IREF}",
        f"ven{index} {pins['en']} 0 {vdd if point.get('en', True) else 0}",
        f"vtune{index} {pins['vtune']} 0 {vtune}",
    ]
    for weight, name in zip((2, 1, 0), BITS):
        if name in waveforms:
            lines.append(f"v{name}{index} {name}src{index} 0 {waveforms[name]}")
            lines.append(f"r{name}{index} {name}src{index} {pins[name]} {PIN_RESISTANCE}")
        else:
            lines.append(f"v{name}{index} {pins[name]} 0 {vdd * ((int(code) >> weight) & 1)}")
    lines += [
        f"cp{index} {pins['outp']} 0 {LOAD}",
        f"cn{index} {pins['outn']} 0 {LOAD}",
        f"n{index} {' '.join(pins[port] for port in PORTS)} {MODEL}",
    ]
    return "\n".join(lines)


def probes(index):
    """Saved vectors of a point: tank voltage, outputs and the vdd source's current."""
    return {
        "tank": f"v(n{index}#tank)",
        "outp": f"v(outp{index})",
        "outn": f"v(outn{index})",
        "current": f"i(vdd{index})",
    }


def deck(osdi, params, circuit, save, stop, step, temp, output):
    vectors = " ".join(save)
    return "\n".join([
        "* vco model points",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        ".endc",
        model_card(params),
        circuit.strip(),
        f".options temp={temp}",
        f".save {vectors}",
        f".tran {step:.6e} {stop:.9e} 0 {step:.6e}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "run",
        f"write {output} {vectors}",
        ".endc",
        ".end",
        "",
    ])


def transient(osdi, params, circuit, save, stop, step, temp, folder, name="points"):
    """Run one transient deck in folder and return the saved vectors with time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {kind: folder / f"{name}.{kind}" for kind in ("sp", "log", "raw")}
    for path in paths.values():
        path.unlink(missing_ok=True)
    paths["sp"].write_text(deck(osdi, params, circuit, save, stop, step, temp, paths["raw"].name))

    result = subprocess.run(["ngspice", "-b", paths["sp"].name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    paths["log"].write_text(log)
    problems = [line.strip() for line in log.splitlines() if PROBLEMS.search(line)]
    if result.returncode != 0 or problems:
        raise ModelError(f"ngspice failed on {paths['sp']} (exit {result.returncode}): "
                         + "; ".join(problems[:5] or ["see the log"]))
    if not paths["raw"].exists():
        raise ModelError(f"ngspice wrote no {paths['raw']}")

    waves = inject.read_raw(paths["raw"])
    missing = [vector for vector in ["time", *save] if vector.lower() not in waves]
    if missing:
        raise ModelError(f"{paths['raw']} lacks {', '.join(missing)}")
    time = waves["time"]
    if not time[-1] >= stop * (1 - 1e-9):
        raise ModelError(f"the run stopped at {time[-1]:.4e} s, before {stop:.4e} s")
    for vector, values in waves.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{vector} holds non-finite values")
    return waves


# MEASURES

def peaks(time, voltage):
    """Times and values of the local maxima, each refined by the parabola through its neighbours."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    inner = np.nonzero((voltage[1:-1] > voltage[:-2]) & (voltage[1:-1] >= voltage[2:]))[0] + 1
    before, after = time[inner - 1] - time[inner], time[inner + 1] - time[inner]
    slope_before = (voltage[inner - 1] - voltage[inner]) / before
    slope_after = (voltage[inner + 1] - voltage[inner]) / after
    curvature = (slope_after - slope_before) / (after - before)
    linear = slope_before - curvature * before
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = np.where(curvature < 0, -linear / (2 * curvature), 0.0)
    offset = np.clip(offset, before, after)
    return time[inner] + offset, voltage[inner] + linear * offset + curvature * offset ** 2


def rising_crossings(time, voltage, start=0.0):
    """Rising zero crossings after start, by the cubic through the points around each."""
    late = time >= start
    try:
        return waveform.crossings(time[late], voltage[late], edge="rising", order=3)
    except waveform.WaveformError as error:
        raise ModelError(str(error)) from None


def measure(waves, index, vdd, settle, cycles):
    """Frequency, tank amplitude, output amplitude and supply current of one point."""
    names = probes(index)
    time = waves["time"]
    tank, outp = waves[names["tank"]], waves[names["outp"]]
    edges = rising_crossings(time, tank, settle)
    if edges.size < cycles + 1:
        raise ModelError(f"point {index} has {max(edges.size - 1, 0)} whole cycles after "
                         f"{settle:.3g} s, {cycles} are needed")
    start, stop = edges[0], edges[-1]
    inside = (time >= start) & (time <= stop)
    tank_peaks = peaks(time[inside], tank[inside])[1]
    out_peaks = peaks(time[inside], outp[inside])[1]
    if not tank_peaks.size or not tank_peaks.max() > QUIET:
        raise ModelError(f"point {index} does not oscillate (tank peak "
                         f"{tank_peaks.max() if tank_peaks.size else 0.0:.3g} V)")
    if tank_peaks.size < cycles or out_peaks.size < cycles:
        raise ModelError(f"point {index} shows {tank_peaks.size} tank and {out_peaks.size} output peaks "
                         f"over {edges.size - 1} cycles")
    return {
        "frequency": (edges.size - 1) / (stop - start),
        "amplitude": float(tank_peaks.max()),
        "out_amplitude": float(out_peaks.max() - vdd / 2),
        "supply": -waveform.cycle_mean(time[inside], waves[names["current"]][inside], tank[inside]),
    }


# POINTS

def timing(params, points, vdd, cycles, settle):
    """Maximum step from the fastest point and stop time from the slowest."""
    rates = [equations(params, point["code"], point["vtune"], vdd)["frequency"] for point in points]
    return 1 / (POINTS_PER_CYCLE * max(rates)), settle + (cycles + 2) / min(rates)


def run_points(osdi, params, points, vdd, temp, folder, cycles=40, settle=5e-9):
    """Settled figures of the model at each (code, vtune) point, all in one ngspice run."""
    points = list(points)
    if not points:
        raise ModelError("no points to run")
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycle count must be a positive integer, not {cycles!r}")
    step, stop = timing(params, points, vdd, cycles, settle)
    circuit = "\n".join(point_circuit(index, point, vdd) for index, point in enumerate(points))
    save = [vector for index in range(len(points)) for vector in probes(index).values()]
    waves = transient(osdi, params, circuit, save, stop, step, temp, folder)
    return [measure(waves, index, vdd, settle, int(cycles)) for index in range(len(points))]
