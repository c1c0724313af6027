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


def packet_points(centres, margin=0.0, rise=PACKET_RISE, top=PACKET_TOP):
    """PWL times of the packets centred at centres, one row a packet.

    Without a margin these are the trapezoid's corners. With one, points half
    a rise apart run from margin before each centre to margin after it. Every
    PWL point is a breakpoint, after which ngspice restarts its step at a
    tenth of the gap and doubles it, so this comb keeps the step near a packet
    under 0.7 ps whatever the maximum step of the run.
    """
    centres = np.atleast_1d(np.asarray(centres, dtype=float))[:, None]
    half = rise + top / 2
    offsets = np.array([-half, -top / 2, top / 2, half])
    if margin > 0:
        count = int(np.ceil(margin / (rise / 2) - 1e-9))
        offsets = np.concatenate([offsets, np.arange(-count, count + 1) * rise / 2])
        offsets = np.unique(np.round(offsets, 18))
    return centres + offsets


def packet_source(name, node, centres, charges, rise=PACKET_RISE, top=PACKET_TOP, return_node="0",
                  margin=0.0, anchor=None):
    """One PWL current source with a trapezoidal packet centred at each time.

    Positive charge flows into node and out of return_node. A zero charge
    keeps every point of the PWL, so a reference run with zero charges
    shares the breakpoints of the injected run. An anchor is a zero point
    ahead of the packets (see settle).
    """
    rows = packet_points(centres, margin, rise, top)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), rows.shape[:1])
    earliest = 0.0 if anchor is None else anchor
    if rows.size and rows[0, 0] <= earliest:
        raise ValueError("the first packet must start after time zero and after the anchor")
    if np.any(rows[1:, 0] <= rows[:-1, -1]):
        raise ValueError("charge packets overlap")

    points = ["0 0"] + ([] if anchor is None else [f"{anchor:.15e} 0"])
    for centre, row, charge in zip(np.atleast_1d(centres), rows, charges):
        for time, value in zip(row, packet_waveform(row, centre, charge, rise, top)):
            points.append(f"{time:.15e} {value:.9e}")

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


def check_breakpoints(reference, perturbed, centres, max_step, rise=PACKET_RISE, top=PACKET_TOP,
                      margin=0.0, step=None):
    """Raise unless both runs take the same time points around every packet.

    The reference run must carry the same sources at zero charge, because a
    PWL point forces a breakpoint and a run without it takes another step
    sequence there. Points may differ by a hundredth of step (default
    max_step).
    """
    reference = np.asarray(reference, dtype=float)
    perturbed = np.asarray(perturbed, dtype=float)
    tolerance = 0.01 * (step or max_step)
    mismatched = 0
    for row in packet_points(centres, margin, rise, top):
        low, high = row[0] - 2 * max_step, row[-1] + 2 * max_step
        first = reference[(reference >= low) & (reference <= high)]
        second = perturbed[(perturbed >= low) & (perturbed <= high)]
        if first.size != second.size or np.any(np.abs(first - second) > tolerance):
            mismatched += 1
    if mismatched:
        raise isf.ISFError(f"the reference run takes other time points than the injected run at "
                           f"{mismatched} of {len(centres)} packets, so it does not share their "
                           "breakpoints")


def check_same_steps(reference, perturbed, step):
    """Raise unless an injected run takes the reference's time points from its start on.

    The numerical phase error of the integration cancels between the runs
    only where both take the same steps.
    """
    reference = np.asarray(reference, dtype=float)
    perturbed = np.asarray(perturbed, dtype=float)
    shared = reference[reference >= perturbed[0] - 0.01 * step]
    if shared.size != perturbed.size:
        raise isf.ISFError(f"the injected run takes {perturbed.size} time points where the reference "
                           f"takes {shared.size}, so they do not share their steps")
    worst = np.max(np.abs(shared - perturbed))
    if not worst <= 0.01 * step:
        raise isf.ISFError(f"the injected run's time points stray up to {worst * 1e15:.1f} fs from the "
                           "reference's, so they do not share their steps")


def check_packet_steps(time, centres, step, margin=0.0, rise=PACKET_RISE, top=PACKET_TOP):
    """Raise unless the run steps by at most step from the first to the last point of each packet."""
    time = np.asarray(time, dtype=float)
    largest = 0.0
    for row in packet_points(centres, margin, rise, top):
        inside = time[(time >= row[0] - 0.01 * step) & (time <= row[-1] + 0.01 * step)]
        if inside.size < 2:
            raise isf.ISFError(f"the run has no time points at the packet at {row.mean():.6e} s")
        edges = [inside[0] - row[0], row[-1] - inside[-1]]
        largest = max(largest, np.max(np.diff(inside)), *edges)
    if not largest <= step * (1 + 1e-6):
        raise isf.ISFError(f"the run steps by up to {largest * 1e12:.2f} ps around a packet, "
                           f"more than {step * 1e12:.2f} ps")
    return largest


# DECK

SETTINGS = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=15"]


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
        *SETTINGS,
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
    re.compile(r"command '\w+' (is|will be) i\w*ored", re.IGNORECASE),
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


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        if fields["Flags"] != "real":
            raise SimulationError(f"{path} holds {fields['Flags']} data, not real")
        count = int(fields["No. Variables"])
        length = int(fields["No. Points"])
        start = header.index("Variables:") + 1
        names = [line.split()[1].lower() for line in header[start:start + count]]
    except (KeyError, ValueError, IndexError) as error:
        raise SimulationError(f"{path} has a header that cannot be read ({error})") from None
    values = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size != count * length:
        raise SimulationError(f"{path} holds {values.size} values, {count} x {length} expected")
    table = values.reshape(length, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def run_ngspice(folder, deck_name, script=None):
    """Run ngspice on a deck in folder and return its log.

    With a script, ngspice reads those commands in pipe mode instead of
    running the deck in batch mode. Raises SimulationError on a non-zero
    exit, or an error, failed measure or ignored line in the log.
    """
    folder = Path(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if script is None:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    else:
        result = subprocess.run(["ngspice", "-p"], cwd=folder, env=environment, input=script,
                                capture_output=True, text=True)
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


def _checked_waves(folder, output, stop):
    waves = read_wrdata(folder / output)
    if "time" not in waves:
        raise SimulationError(f"{folder / output} has no time column")
    if stop is not None and waves["time"][-1] < stop * (1 - 1e-9):
        raise SimulationError(f"run in {folder} ended at {waves['time'][-1]:.6e} s before {stop:.6e} s")
    return waves


def _prepared(folder, spiceinit, *stale):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if spiceinit:
        (folder / ".spiceinit").write_text(spiceinit)
    for name in stale:
        (folder / name).unlink(missing_ok=True)
    return folder


def run_deck(deck, folder, stop=None, output=OUTPUT, spiceinit=""):
    """Run a deck with ngspice -b in folder and return its waveforms by name.

    Raises SimulationError as run_ngspice does, and on a missing or empty
    output file or a run that ends before stop.
    """
    folder = _prepared(folder, spiceinit, "deck.cir", output)
    (folder / "deck.cir").write_text(deck)
    run_ngspice(folder, "deck.cir")
    return _checked_waves(folder, output, stop)


def run_many(jobs, workers=1):
    """Call each job (a function without arguments), at most workers at a time."""
    jobs = list(jobs)
    if workers <= 1:
        return [job() for job in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


# ISF RUNS

@dataclass
class Oscillator:
    """A circuit to inject, and how to observe it."""
    header: str
    circuit: str
    signal: tuple                                   # vector names, positive then negative
    folder: Path                                    # run folders go below it
    level: float = 0.0
    max_step: float = 1e-12                         # largest step of a run
    packet_step: float = 1e-12                      # largest step around a packet
    margin: float = 0.0                             # fine steps this far either side of a packet
    workers: int = 1
    initial: str = "uic"                            # "op" settles the bias first
    spiceinit: str = ""                             # .spiceinit of every run folder

    @property
    def save(self):
        return list(dict.fromkeys(self.signal))

    def deck(self, stop, sources="", title="isf run", output=OUTPUT):
        """Deck of a run of this circuit (see build_deck)."""
        return build_deck(self.header, self.circuit, stop, self.max_step, self.save, sources, title,
                          initial=self.initial, output=output)

    def observed(self, waves):
        for name in self.signal:
            if name.lower() not in waves:
                raise SimulationError(f"vector {name} is missing from the output")
        positive = waves[self.signal[0].lower()]
        negative = waves[self.signal[1].lower()] if len(self.signal) > 1 else None
        return waves["time"], waveform.differential(positive, negative)

    def crossings(self, waves):
        # cubic, because a delay is read to a fraction of a femtosecond between steps of picoseconds
        time, voltage = self.observed(waves)
        return waveform.crossings(time, voltage, self.level, order=3)


@dataclass
class ISFResult:
    gamma: np.ndarray                               # uniform samples, signs and sizes combined
    by_size: dict                                   # packet size to uniform ISF
    raw: dict = field(repr=False)                   # packet size to both runs' phases and gamma
    period: float = 0.0
    drift: float = 0.0                              # largest drift in a reading window, of the shift

    @property
    def gamma_rms(self):
        return isf.gamma_rms(self.gamma)

    @property
    def c0(self):
        return isf.dc_coefficient(self.gamma)


@dataclass
class Start:
    """The settled cycle that every packet run starts from, and the bounds of those runs."""
    time: float                                     # end of the settling
    anchor: float                                   # PWL point the packets' breakpoints chain from
    end: float                                      # latest stop of a packet run
    max_step: float                                 # largest step of the settling and packet runs
    targets: dict                                   # name to (node, return node) of each source
    waves: dict = field(repr=False)
    first: float = 0.0                              # last rising crossing before time
    period: float = 0.0
    amplitude: float = 0.0


def _anchor_sources(targets, anchor):
    return "\n".join(f"ipacket{index} {return_node} {node} pwl(0 0 {anchor:.15e} 0)"
                     for index, (node, return_node) in enumerate(targets.values()))


def settle(oscillator, targets, time, end, save=(), cycles=10, name="settle"):
    """Run to time with a zero source for each target and measure the last cycles.

    targets maps a name to the node and return node of its source. Each
    source's PWL holds one point, the anchor, just after time, and every
    packet PWL holds it too, so the packet runs share their breakpoints up to
    there. end bounds the stop of every packet run.
    """
    anchor = time + 3 * oscillator.max_step
    deck = build_deck(oscillator.header, oscillator.circuit, time, oscillator.max_step,
                      list(dict.fromkeys([*oscillator.save, *save])), _anchor_sources(targets, anchor),
                      "isf settling", initial=oscillator.initial)
    folder = oscillator.folder / name
    waves = run_deck(deck, folder, time, spiceinit=oscillator.spiceinit)
    signal_time, voltage = oscillator.observed(waves)
    edges = waveform.last_cycles(signal_time, voltage, cycles, oscillator.level)
    amplitude = waveform.peak_amplitude(signal_time, voltage, cycles=cycles, level=oscillator.level)
    return Start(time, anchor, end, oscillator.max_step, dict(targets), waves,
                 edges[-1], (edges[-1] - edges[0]) / cycles, amplitude)


def _sources(start, centres, margin, charges=None):
    """One packet source per target of the start, with the charges given by target index.

    A target missing from charges carries its packets at zero charge. Without
    charges the sources keep only the anchor.
    """
    if charges is None:
        return _anchor_sources(start.targets, start.anchor)
    lines = []
    for index, (node, return_node) in enumerate(start.targets.values()):
        lines.append(packet_source(f"ipacket{index}", node, centres, charges.get(index, 0.0),
                                   return_node=return_node, margin=margin, anchor=start.anchor))
    return "\n".join(lines)


def _packet_runs(oscillator, start, centres, runs, stop, folder):
    """Waveforms of one run per charge plan, with the charge each target's packets delivered.

    A plan maps target indices to packet charges (see _sources). Every run
    settles from the operating point exactly as the start did and goes on
    to its packets. A run resumed from the saved state (snload) takes the
    kit's resistors at their 27 C values, so away from 27 C it is another
    circuit (the frequency moved by up to 2.7 % at ff_cold). Each run must
    take the first run's breakpoints and steps, because the numerical phase
    error of the integration cancels between two runs only where both take
    the same steps.
    """
    folder = Path(folder)
    fine, margin = oscillator.packet_step, oscillator.margin
    if oscillator.max_step > fine and not margin > 0:
        raise isf.ISFError("a run coarser than the packet step needs a margin of fine steps "
                           "around its packets")
    if oscillator.max_step != start.max_step:
        raise isf.ISFError("the packet runs must take the largest step of the settling, "
                           f"{start.max_step:.3e} s, not {oscillator.max_step:.3e} s")
    if stop > start.end:
        raise isf.ISFError(f"the packet runs would end at {stop:.6e} s, beyond the {start.end:.6e} s "
                           "that the start allows")

    def job(place, sources):
        deck = oscillator.deck(stop, sources, "isf packets")
        return lambda: run_deck(deck, place, stop, spiceinit=oscillator.spiceinit)

    jobs = [job(folder / f"run{number}", _sources(start, centres, margin, plan))
            for number, plan in enumerate(runs)]
    results = run_many(jobs, oscillator.workers)

    first = results[0]["time"]
    for waves in results[1:]:
        check_breakpoints(first, waves["time"], centres, oscillator.max_step, margin=margin, step=fine)
        check_same_steps(first, waves["time"], fine)
    delivered = []
    for waves, plan in zip(results, runs):
        if plan is not None:
            check_packet_steps(waves["time"], centres, fine, margin)
        delivered.append({index: delivered_charge(waves["time"], centres, charges)
                          for index, charges in (plan or {}).items()})
    return results, delivered


def _settled_period(oscillator, start, *runs):
    """Mean period of the runs after the settling, whose packets move them by opposite amounts."""
    periods = []
    for waves in runs:
        crossings = oscillator.crossings(waves)
        settled = crossings[crossings > start.time]
        periods.append((settled[-1] - settled[0]) / (settled.size - 1))
    return float(np.mean(periods))


def sequential_isfs(oscillator, start, q_max, names=None, sizes=(0.005, 0.02), count=isf.SAMPLES,
                    spacing=10, lead=7, rest=2, name="sequential", tolerance=0.05, drift=0.02):
    """ISF of each named target of the start from two runs that carry opposite packets.

    Each run carries a block of count packets for each target and packet size
    (a fraction of q_max), one packet every spacing periods from lead periods
    after the start's last crossing and rest more spacings between blocks,
    and packet k of a block is centred at phase k/count of its cycle. The
    blocks run from the smallest size to the largest, and alternate in sign.
    The second run carries every packet with the opposite sign, so each run
    is the other's reference: the shift between them is Gamma times the
    charge difference, and the even-order terms of the two signs cancel. The
    sizes must agree within tolerance, and each shift must have settled
    within drift of the shifts of its block.
    """
    if spacing < 10:
        raise isf.ISFError("packets must be at least ten cycles apart")
    names = list(start.targets) if names is None else list(names)
    # A block read after larger packets inherits their slow tails, so the small ones come first,
    # and the rest lets the tails of one block fade before the next. Alternate signs keep the
    # phase that the packets move the runs apart within about one block.
    blocks = [(target, size) for size in sorted(sizes) for target in names]
    slots = np.arange(count * len(blocks))
    cycles = lead + (slots + (slots // count) * rest) * spacing + (slots % count) / count
    centres = start.first + cycles * start.period
    stop = centres[-1] + spacing * start.period

    indices = {target: list(start.targets).index(target) for target in names}
    plan = {}
    for number, (target, size) in enumerate(blocks):
        charges = plan.setdefault(indices[target], np.zeros(slots.size))
        charges[number * count:(number + 1) * count] = (-1) ** number * size * q_max
    opposite = {index: -charges for index, charges in plan.items()}
    (ahead, behind), (given, taken) = _packet_runs(oscillator, start, centres, [plan, opposite], stop,
                                                   oscillator.folder / name)

    period = _settled_period(oscillator, start, ahead, behind)
    leading, trailing = oscillator.crossings(ahead), oscillator.crossings(behind)
    first, second = np.zeros(slots.size), np.zeros(slots.size)
    for number, (target, _) in enumerate(blocks):
        part = slice(number * count, (number + 1) * count)
        first[part], second[part] = given[indices[target]][part], taken[indices[target]][part]
    ahead_phases, gamma = isf.measure(trailing, leading, centres, first - second, q_max, period,
                                      drift=drift, block=count)
    phases = (ahead_phases, isf.packet_phases(trailing, centres, period))
    share = first / (first - second)
    shifts, moves = isf.window_offsets(trailing, leading, centres, period)

    found = {}
    for target in names:
        raw, by_size, drifts = {}, {}, []
        for number, (planned, size) in enumerate(blocks):
            if planned != target:
                continue
            part = slice(number * count, (number + 1) * count)
            raw[size] = phases[0][part], phases[1][part], gamma[part]
            by_size[size] = isf.uniform_pairs(phases[0][part], phases[1][part], share[part], gamma[part], count)
            drifts.append(isf.drift_ratios(shifts[part], moves[part]).max())
        for size in sizes[1:]:
            isf.check_agreement(by_size[sizes[0]], by_size[size], tolerance)
        average = np.mean([by_size[size] for size in sizes], axis=0)
        found[target] = ISFResult(average, by_size, raw, period, float(max(drifts)))
    return found


def sequential_isf(oscillator, start, target, q_max, name="sequential", **options):
    """ISF of one target of the start by sequential_isfs."""
    return sequential_isfs(oscillator, start, q_max, [target], name=name, **options)[target]


def single_packet_isf(oscillator, start, target, q_max, slots, size=0.005, count=isf.SAMPLES,
                      spacing=10, lead=7, name="single", drift=0.02, reference_sources=True):
    """Phases and ISF values from one packet per run, for the given slots of count.

    Each slot takes a run with +q, one with -q and a reference, which
    carries the packet at zero charge so that it shares the packet's
    breakpoints (without reference_sources it keeps only the anchor).
    """
    index = list(start.targets).index(target)
    phases, values = [], []
    for slot in slots:
        centre = np.array([start.first + (lead + slot / count) * start.period])
        stop = centre[0] + spacing * start.period
        reference = {index: 0.0} if reference_sources else None
        runs = [reference, {index: size * q_max}, {index: -size * q_max}]
        results, delivered = _packet_runs(oscillator, start, centre, runs, stop,
                                          oscillator.folder / name / f"slot{slot}")
        crossings = oscillator.crossings(results[0])
        signed = [isf.measure(crossings, oscillator.crossings(waves), centre, charge[index], q_max,
                              start.period, drift=drift)
                  for waves, charge in zip(results[1:], delivered[1:])]
        phases.append(signed[0][0][0])
        values.append(isf.combine_signs(signed[0][1], signed[1][1])[0])
    return np.array(phases), np.array(values)
