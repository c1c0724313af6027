import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import isf, waveform

PACKET_RISE = 2.5e-12
PACKET_TOP = 5e-12
OUTPUT = "waves.txt"


class SimulationError(RuntimeError):
    pass


# PACKET SOURCES

def packet_current(charge, rise=PACKET_RISE, top=PACKET_TOP):
    """Peak current of a trapezoid with equal edges that carries the charge."""
    return charge / (top + rise)


def packet_corners(centres, rise=PACKET_RISE, top=PACKET_TOP):
    """Corner times of the trapezoids centred at centres, one row a packet."""
    centres = np.atleast_1d(np.asarray(centres, dtype=float))[:, None]
    half = rise + top / 2
    return centres + np.array([-half, -top / 2, top / 2, half])


def packet_source(name, node, centres, charges, rise=PACKET_RISE, top=PACKET_TOP, return_node="0"):
    """One PWL current source with a trapezoidal packet centred at each time.

    Positive charge flows into node and out of return_node. A zero charge
    keeps every corner of the PWL, so a reference run with zero charges
    shares the breakpoints of the injected run.
    """
    corners = packet_corners(centres, rise, top)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), corners.shape[:1])
    if corners.size and corners[0, 0] <= 0:
        raise ValueError("the first packet must start after time zero")
    if np.any(corners[1:, 0] <= corners[:-1, -1]):
        raise ValueError("charge packets overlap")

    points = ["0 0"]
    for row, charge in zip(corners, charges):
        peak = packet_current(charge, rise, top)
        for corner, value in zip(row, (0.0, peak, peak, 0.0)):
            points.append(f"{corner:.15e} {value:.9e}")

    lines = [f"{name} {return_node} {node} pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines)


def packet_waveform(time, centres, charges, rise=PACKET_RISE, top=PACKET_TOP):
    """Current of the packet sources at the given time points."""
    time = np.asarray(time, dtype=float)
    corners = packet_corners(centres, rise, top)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), corners.shape[:1])
    current = np.zeros_like(time)
    for row, charge in zip(corners, charges):
        peak = packet_current(charge, rise, top)
        current += np.interp(time, row, [0.0, peak, peak, 0.0], left=0.0, right=0.0)
    return current


def delivered_charge(time, centres, charges, rise=PACKET_RISE, top=PACKET_TOP):
    """Charge of each packet integrated by the trapezoidal rule on the run's time points.

    ngspice can step over a corner of the PWL (the breakpoint chain of a
    source breaks on rounding), which changes the injected charge by up to
    about 1 %. The charge seen on the actual time grid is used instead of
    the nominal one.
    """
    time = np.asarray(time, dtype=float)
    corners = packet_corners(centres, rise, top)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), corners.shape[:1])
    delivered = []
    for row, charge in zip(corners, charges):
        points = time[(time >= row[0] - rise) & (time <= row[-1] + rise)]
        current = packet_waveform(points, row.mean(), charge, rise, top)
        delivered.append(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(points)))
    return np.array(delivered)


def check_breakpoints(reference, perturbed, centres, max_step, rise=PACKET_RISE, top=PACKET_TOP):
    """Raise unless both runs take the same time points around every packet.

    The reference run must carry the same sources at zero charge, because a
    PWL corner forces a breakpoint and a run without it takes another step
    sequence there.
    """
    reference = np.asarray(reference, dtype=float)
    perturbed = np.asarray(perturbed, dtype=float)
    mismatched = 0
    for row in packet_corners(centres, rise, top):
        low, high = row[0] - 2 * max_step, row[-1] + 2 * max_step
        first = reference[(reference >= low) & (reference <= high)]
        second = perturbed[(perturbed >= low) & (perturbed <= high)]
        if first.size != second.size or np.any(np.abs(first - second) > 0.01 * max_step):
            mismatched += 1
    if mismatched:
        raise isf.ISFError(f"the reference run takes other time points than the injected run at "
                           f"{mismatched} of {len(centres)} packets, so it does not share their "
                           "breakpoints")


# DECK

def build_deck(header, circuit, stop, max_step, save, sources="", title="isf run",
               initial="uic", output=OUTPUT):
    """Transient deck text around a header (models, parameters) and a circuit.

    The circuit text can contain .ic lines. With initial="uic" the operating
    point is skipped and the run starts from those conditions.
    """
    vectors = " ".join(save)
    uic = " uic" if initial == "uic" else ""
    return "\n".join([
        f"* {title}",
        header.strip(),
        circuit.strip(),
        sources.strip(),
        f".save {vectors}",
        f".tran {max_step:.6e} {stop:.9e} 0 {max_step:.6e}{uic}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        "run",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
        "",
    ])


# RUN

FAILURES = [
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"failed!|measure.*failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"instance line, ignored|could not find|unknown subckt|no such vector", re.IGNORECASE),
]


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no output file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"{path} is empty")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path} cannot be read: {error}") from None
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    if data.shape[1] != len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def run_ngspice(folder, deck_name):
    """Run ngspice -b on a deck in folder and return its log.

    Raises SimulationError on a non-zero exit, or an error, failed measure or
    ignored line in the log.
    """
    folder = Path(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}")
    for pattern in FAILURES:
        match = pattern.search(log)
        if match:
            line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
            raise SimulationError(f"ngspice reported '{line.strip()}' in {folder}")
    return log


def run_deck(deck, folder, stop=None, output=OUTPUT):
    """Run a deck with ngspice -b in folder and return its waveforms by name.

    Raises SimulationError as run_ngspice does, and on a missing or empty
    output file or a run that ends before stop.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / output).unlink(missing_ok=True)
    (folder / "deck.cir").write_text(deck)
    run_ngspice(folder, "deck.cir")

    waves = read_wrdata(folder / output)
    if "time" not in waves:
        raise SimulationError(f"{folder / output} has no time column")
    if stop is not None and waves["time"][-1] < stop * (1 - 1e-9):
        raise SimulationError(f"run in {folder} ended at {waves['time'][-1]:.6e} s before {stop:.6e} s")
    return waves


def run_many(jobs, workers=1):
    """Run (deck, folder, stop) jobs, at most workers ngspice processes at a time."""
    jobs = list(jobs)
    if workers <= 1:
        return [run_deck(*job) for job in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


# ISF RUNS

@dataclass
class Oscillator:
    """A circuit to inject, and how to observe it."""
    header: str
    circuit: str
    signal: tuple                                   # vector names, positive then negative
    folder: Path                                    # run folders go below it
    level: float = 0.0
    max_step: float = 1e-12
    workers: int = 1
    initial: str = "uic"                            # "op" settles the bias first

    def deck(self, stop, sources="", title="isf run"):
        save = list(dict.fromkeys(self.signal))
        return build_deck(self.header, self.circuit, stop, self.max_step, save, sources, title,
                          initial=self.initial)

    def observed(self, waves):
        for name in self.signal:
            if name.lower() not in waves:
                raise SimulationError(f"vector {name} is missing from the output")
        positive = waves[self.signal[0].lower()]
        negative = waves[self.signal[1].lower()] if len(self.signal) > 1 else None
        return waves["time"], waveform.differential(positive, negative)

    def crossings(self, waves):
        time, voltage = self.observed(waves)
        return waveform.crossings(time, voltage, self.level)


@dataclass
class ISFResult:
    gamma: np.ndarray                               # uniform samples, signs and sizes combined
    by_size: dict                                   # packet size to uniform ISF
    raw: dict = field(repr=False)                   # (size, sign) to (phases, gamma)
    period: float = 0.0
    reference: dict = field(default=None, repr=False)  # waveforms of the zero-charge run

    @property
    def gamma_rms(self):
        return isf.gamma_rms(self.gamma)

    @property
    def c0(self):
        return isf.dc_coefficient(self.gamma)


def find_cycle(oscillator, stop, cycles=10, name="cycle"):
    """Last rising crossing, period and peak amplitude of a settled run without packets."""
    waves = run_deck(oscillator.deck(stop, title="settling run"), oscillator.folder / name, stop)
    time, voltage = oscillator.observed(waves)
    edges = waveform.last_cycles(time, voltage, cycles, oscillator.level)
    amplitude = waveform.peak_amplitude(time, voltage, cycles=cycles, level=oscillator.level)
    return edges[-1], (edges[-1] - edges[0]) / cycles, amplitude


def _packet_runs(oscillator, node, centres, charges, stop, name, return_node, reference_sources,
                 reference=None):
    """Reference and injected runs, one per charge set, run in parallel where allowed.

    A reference run of an earlier call can be passed in. Its zero-charge
    packets carry no current at any node, so it serves every node injected at
    the same times.
    """
    source = lambda values: packet_source("ipacket", node, centres, values, return_node=return_node)
    jobs = []
    if reference is None:
        jobs.append((oscillator.deck(stop, source(0.0) if reference_sources else "", "isf reference"),
                     oscillator.folder / name / "reference", stop))
    for index, values in enumerate(charges):
        jobs.append((oscillator.deck(stop, source(values), "isf injection"),
                     oscillator.folder / name / f"run{index}", stop))
    results = run_many(jobs, oscillator.workers)
    if reference is not None:
        results.insert(0, reference)

    reference_time = results[0]["time"]
    charge = []
    for waves, values in zip(results[1:], charges):
        check_breakpoints(reference_time, waves["time"], centres, oscillator.max_step)
        charge.append(delivered_charge(waves["time"], centres, values))
    return [oscillator.crossings(waves) for waves in results], charge, results[0]


def sequential_isf(oscillator, node, q_max, first_crossing, period, sizes=(0.005, 0.02),
                   count=isf.SAMPLES, spacing=10, lead=3, return_node="0", name="sequential",
                   reference_sources=True, tolerance=0.05, reference=None):
    """ISF of one node from a run per packet size and sign, count packets each.

    Packet k is centred at phase k/count of the cycle that starts lead + k *
    spacing periods after first_crossing. The ISF is the mean over signs and
    sizes, and the sizes (fractions of q_max) must agree within tolerance.
    """
    if spacing < 10:
        raise isf.ISFError("packets must be at least ten cycles apart")
    slots = np.arange(count)
    centres = first_crossing + (lead + slots * spacing + slots / count) * period
    stop = centres[-1] + spacing * period

    charges = [sign * size * q_max for size in sizes for sign in (1.0, -1.0)]
    (crossings, *runs), delivered, reference = _packet_runs(
        oscillator, node, centres, charges, stop, name, return_node, reference_sources, reference)

    raw, by_size = {}, {}
    for index, size in enumerate(sizes):
        signed = []
        for offset, sign in enumerate((1.0, -1.0)):
            run = 2 * index + offset
            phases, gamma = isf.measure(crossings, runs[run], centres, delivered[run], q_max, period)
            raw[size, sign] = phases, gamma
            signed.append(isf.uniform(phases, gamma, count))
        by_size[size] = isf.combine_signs(*signed)

    for size in sizes[1:]:
        isf.check_agreement(by_size[sizes[0]], by_size[size], tolerance)
    gamma = np.mean([by_size[size] for size in sizes], axis=0)
    return ISFResult(gamma, by_size, raw, period, reference)


def single_packet_isf(oscillator, node, q_max, first_crossing, period, slots, size=0.005,
                      count=isf.SAMPLES, spacing=10, lead=3, return_node="0", name="single"):
    """Phases and ISF values from one run per packet, for the given slots of count."""
    phases, values = [], []
    for slot in slots:
        centre = first_crossing + (lead + slot / count) * period
        stop = centre + spacing * period
        (reference, *runs), delivered, _ = _packet_runs(oscillator, node, [centre],
                                                     [size * q_max, -size * q_max], stop,
                                                     f"{name}/slot{slot}", return_node, True)
        signed = [isf.measure(reference, run, [centre], charge, q_max, period)
                  for run, charge in zip(runs, delivered)]
        phases.append(signed[0][0][0])
        values.append(isf.combine_signs(signed[0][1], signed[1][1])[0])
    return np.array(phases), np.array(values)
