import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import simulate

RECORDS = simulate.ROOT / "doc" / "records"
BUILD = simulate.ROOT / "build" / "model"
SETTINGS = ("vdd", "temp", "corner")
STEPS = 64                  # vtune steps over the supply
KVCO_MARGIN = 0.2           # Kvco is read from this far inside the rails, as on transistors
EDGE = 100e-12
SWITCH = 10e-9
FREQUENCY_BAND = 1e6
AMPLITUDE_BAND = 0.01
FINAL_CYCLES = 10


def load(path):
    """Model parameters and the run's setting (vdd, temp, corner) from a bench's JSON file."""
    data = json.loads(Path(path).read_text())
    missing = [name for name in SETTINGS if name not in data]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    params = {name: value for name, value in data.items() if name not in SETTINGS}
    simulate.checked_params(params)
    return params, {name: data[name] for name in SETTINGS}


def write_table(path, banner, columns, rows):
    lines = [*banner, ",".join(columns)]
    lines += [",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# SWEEP

def sweep(params, setting, out, banner):
    vdd = float(setting["vdd"])
    osdi = simulate.compile_model(BUILD)
    vtunes = np.arange(STEPS + 1) * vdd / STEPS
    curves = {}
    for code in range(8):
        points = [{"code": code, "vtune": float(vtune)} for vtune in vtunes]
        curves[code] = simulate.run_points(osdi, params, points, vdd, setting["temp"],
                                           BUILD / "records" / "sweep" / f"code{code}")

    rows, summary = [], []
    inner = (vtunes >= KVCO_MARGIN - 1e-9) & (vtunes <= vdd - KVCO_MARGIN + 1e-9)
    middle = STEPS // 2
    frequencies = {code: np.array([result["frequency"] for result in curves[code]]) for code in curves}
    kvco = {code: np.gradient(frequencies[code], vtunes) for code in curves}
    for code, results in curves.items():
        for vtune, result, gain in zip(vtunes, results, kvco[code]):
            rows.append([f"{code:03b}", vtune, result["frequency"] / 1e9, gain / 1e6, result["amplitude"],
                         result["out_amplitude"], result["supply"] * 1e3])
        overlap = ""
        if code + 1 in curves:
            overlap = (frequencies[code + 1].max() - frequencies[code].min()) / 1e6
        summary.append([f"{code:03b}", frequencies[code].min() / 1e9, frequencies[code].max() / 1e9,
                        frequencies[code][middle] / 1e9, kvco[code][middle] / 1e6,
                        np.abs(kvco[code][inner]).max() / 1e6, overlap])

    write_table(out / "sweep.csv", banner,
                ["code", "vtune_v", "frequency_ghz", "kvco_mhz_per_v", "amplitude_v", "out_amplitude_v",
                 "supply_ma"], rows)
    write_table(out / "sweep_codes.csv",
                [*banner, f"# Kvco max over vtune from {KVCO_MARGIN} V to vdd - {KVCO_MARGIN} V. The overlap "
                 "is the top of the next code less the bottom of this one, negative for a gap."],
                ["code", "frequency_low_ghz", "frequency_high_ghz", "frequency_mid_ghz", "kvco_mid_mhz_per_v",
                 "kvco_max_mhz_per_v", "overlap_next_mhz"], summary)
    plot_sweep(out / "sweep.png", vtunes, frequencies, kvco, setting)

    for row in summary:
        print(f"code {row[0]}: {row[1]:.4f} to {row[2]:.4f} GHz, Kvco {row[4]:.1f} MHz/V at vdd/2, "
              f"{row[5]:.1f} MHz/V max" + (f", overlap {row[6]:.1f} MHz" if row[6] != "" else ""))


def plot_sweep(path, vtunes, frequencies, kvco, setting):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for code in frequencies:
        upper.plot(vtunes, frequencies[code] / 1e9, label=f"{code:03b}")
        lower.plot(vtunes, kvco[code] / 1e6)
    upper.set_ylabel("frequency (GHz)")
    upper.legend(title="code", fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    upper.set_title(f"model tuning curves, {setting['corner']}, {setting['vdd']} V, {setting['temp']} C")
    lower.set_ylabel("Kvco (MHz/V)")
    lower.set_xlabel("vtune (V)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# SETTLE

def settling_time(times, values, final, band, start):
    """Time from start until the values stay within band of final, or None if they end outside."""
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= values.size - 2 * FINAL_CYCLES:
        return None
    return max(times[outside[-1] + 1] - start, 0.0)


def settle(params, setting, out, banner):
    vdd = float(setting["vdd"])
    osdi = simulate.compile_model(BUILD)
    tau = simulate.checked_params(params)["tau_start"]
    vtune = vdd / 2
    stop = SWITCH + 12 * tau + 20e-9
    rising = f"pulse(0 {vdd} {SWITCH:.6e} {EDGE:.3e} {EDGE:.3e} 1 2)"
    falling = f"pulse({vdd} 0 {SWITCH:.6e} {EDGE:.3e} {EDGE:.3e} 1 2)"
    point = {"code": 0b011, "vtune": vtune, "bits": {"b2": rising, "b1": falling, "b0": falling}}
    fastest = max(simulate.equations(params, code, vtune, vdd)["frequency"] for code in (0b011, 0b100))
    names = simulate.probes(0)
    waves = simulate.transient(osdi, params, simulate.point_circuit(0, point, vdd), [names["tank"]], stop,
                               1 / (simulate.POINTS_PER_CYCLE * fastest), setting["temp"],
                               BUILD / "records" / "settle", name="settle")

    # cycles and their peaks
    time, tank = waves["time"], waves[names["tank"]]
    edges = simulate.rising_crossings(time, tank, 1e-9)
    peak_times, peak_values = simulate.peaks(time, tank)
    starts = edges[:-1]
    middles = 0.5 * (edges[1:] + starts)
    frequencies = 1 / np.diff(edges)
    amplitudes = []
    for start, end in zip(starts, edges[1:]):
        inside = (peak_times >= start) & (peak_times < end)
        if inside.sum() != 1:
            raise simulate.ModelError(f"the cycle at {start:.4e} s holds {inside.sum()} peaks")
        amplitudes.append(peak_values[inside][0])
    amplitudes = np.array(amplitudes)

    # settling
    change = SWITCH + EDGE / 2
    before, after = edges[1:] < SWITCH, starts > SWITCH + EDGE
    if before.sum() < FINAL_CYCLES or after.sum() < 4 * FINAL_CYCLES:
        raise simulate.ModelError("the record holds too few cycles around the code change")
    final_frequency = frequencies[after][-FINAL_CYCLES:].mean()
    final_amplitude = amplitudes[after][-FINAL_CYCLES:].mean()
    seen = edges[1:] > change
    frequency_time = settling_time(starts[seen], frequencies[seen], final_frequency, FREQUENCY_BAND, change)
    amplitude_time = settling_time(starts[seen], amplitudes[seen], final_amplitude,
                                   AMPLITUDE_BAND * final_amplitude, change)
    expected = simulate.equations(params, 0b100, vtune, vdd)

    rows = [[middle * 1e9, frequency / 1e9, amplitude] for middle, frequency, amplitude
            in zip(middles, frequencies, amplitudes)]
    write_table(out / "settle.csv", banner, ["time_ns", "frequency_ghz", "amplitude_v"], rows)
    show = lambda value, scale: "not settled" if value is None else value * scale
    results = [
        ["frequency_011", frequencies[before][-FINAL_CYCLES:].mean() / 1e9, "GHz"],
        ["frequency_100", final_frequency / 1e9, "GHz"],
        ["frequency_100_equations", expected["frequency"] / 1e9, "GHz"],
        ["frequency_settle_1mhz", show(frequency_time, 1e9), "ns"],
        ["amplitude_011", amplitudes[before][-FINAL_CYCLES:].mean(), "V"],
        ["amplitude_100", final_amplitude, "V"],
        ["amplitude_100_equations", expected["amplitude"], "V"],
        ["amplitude_settle_1pct", show(amplitude_time, 1e9), "ns"],
    ]
    write_table(out / "settle_times.csv",
                [*banner, f"# code 011 to 100 at {SWITCH * 1e9:g} ns, {EDGE * 1e12:g} ps edges through "
                 f"1 kohm, vtune {vtune:g} V. Settling runs from the middle of the edges to the start of the "
                 "first cycle from which every cycle stays within the band, so it is resolved to a cycle."],
                ["quantity", "value", "unit"], results)
    plot_settle(out / "settle.png", middles, frequencies, amplitudes, change, setting)

    for name, value, unit in results:
        print(f"{name}: {value if isinstance(value, str) else f'{value:.6g}'} {unit}")
    if frequency_time is None or amplitude_time is None:
        raise simulate.ModelError("the record ends before the frequency or the amplitude settles")


def plot_settle(path, middles, frequencies, amplitudes, change, setting):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    upper.plot(middles * 1e9, frequencies / 1e9, ".-", markersize=3)
    lower.plot(middles * 1e9, amplitudes, ".-", markersize=3)
    for axis in (upper, lower):
        axis.axvline(change * 1e9, color="grey", linestyle=":")
        axis.grid(alpha=0.3)
    upper.set_ylabel("frequency (GHz)")
    upper.set_title(f"model, code 011 to 100, {setting['corner']}, {setting['vdd']} V, {setting['temp']} C")
    lower.set_ylabel("tank amplitude (V)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# COMMAND

RECORD_FILES = {
    "sweep": ("sweep_codes.csv", "sweep.csv", "sweep.png"),
    "settle": ("settle_times.csv", "settle.csv", "settle.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("record", choices=sorted(RECORD_FILES))
    parser.add_argument("params", help="model_params.json of the model bench")
    parser.add_argument("--out", type=Path, default=RECORDS, help="folder of the results")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    for name in RECORD_FILES[args.record]:
        (args.out / name).unlink(missing_ok=True)
    banner = [f"# model {args.record} record: python3 -m model.records {args.record} {args.params}"]
    try:
        params, setting = load(args.params)
        banner[0] += f" (corner {setting['corner']}, vdd {setting['vdd']} V, {setting['temp']} C)"
        (sweep if args.record == "sweep" else settle)(params, setting, args.out, banner)
    except Exception as error:
        message = f"failed: {type(error).__name__}: {error}".replace("\n", " ")
        summary = args.out / RECORD_FILES[args.record][0]
        lines = summary.read_text().splitlines() if summary.exists() else banner
        summary.write_text("\n".join([*lines, message]) + "\n")
        print(message, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
