"""Fit of the Verilog-A model to the transistor VCO at this corner, and its frequency error at held-out settings."""

import json
import sys

import numpy as np

from benches import isf, vcorun
from model import fit, simulate
from tank import inject, waveform

# SETTINGS
# The fit takes codes 000 and 111 at five vtune levels, the held-out readings take codes 010 and
# 101 at the four levels between them, so that no held-out setting shares its code or its vtune
# with the fit.
LEVELS = 9
FIT_CODES = (0, 7)
HELD_CODES = (5, 2)
CODE_STEP = 56e-9                                   # all three bits switch, and the gates follow
TUNE_STEP = 72e-9                                   # gates settle from the well step, as in tune
WINDOW = 8e-9
READ_CYCLES = 10
STEP = 5e-12
MIDBAND = 4


def schedule(vdd):
    """Readings as (end time, vtune, code, used by the fit) in the order the run takes them."""
    readings = []
    end = vcorun.SETTLE + 10e-9
    for level in range(LEVELS):
        fitting = level % 2 == 0
        for index, code in enumerate(FIT_CODES if fitting else HELD_CODES):
            if readings:
                end += TUNE_STEP if index == 0 else CODE_STEP
            readings.append((end, level * vdd / (LEVELS - 1), code, fitting))
    return readings


def pwl(readings, value):
    """A PWL that holds each reading's value from the previous reading's end."""
    return vcorun.stepped_pwl([reading[0] for reading in readings], [value(reading) for reading in readings])


# TRANSISTOR RUN

def transistor_readings(vdd):
    readings = schedule(vdd)
    bits = [pwl(readings, lambda reading, bit=bit: vdd * ((reading[2] >> bit) & 1)) for bit in (2, 1, 0)]
    circuit = "\n".join([vcorun.vco_subcircuit(),
                         vcorun.fixture(vdd, 0.0, 0, tune=pwl(readings, lambda reading: reading[1]),
                                        bits=bits, tune_ohms=100),
                         vcorun.KICK])
    watched = [node for _, nodes, target, _ in vcorun.settling() for node in (*nodes, target)]
    probes = ["v(outp)", "v(iref)", "i(vsup)", "i(vref)"]
    stop = readings[-1][0]
    deck = inject.build_deck(vcorun.transient_header(), circuit, stop, STEP, [*vcorun.TANK, *watched, *probes],
                             title="model fit readings", initial="op")
    waves = vcorun.run("transistor", deck, stop)
    time = waves["time"]
    differential = waves[vcorun.TANK[0]] - waves[vcorun.TANK[1]]

    results = []
    for end, vtune, code, fitting in readings:
        window = (time >= end - WINDOW) & (time <= end)
        label = f"reading at {end * 1e9:.0f} ns (code {code:03b}, vtune {vtune:.3f} V)"
        try:
            errors = vcorun.settling_errors(waves, window)
            vcorun.check_settled(label, errors)
            span = waveform.last_cycles(time[window], differential[window], READ_CYCLES)
            inside = window & (time >= span[0]) & (time <= span[-1])
            frequency = READ_CYCLES / (span[-1] - span[0])
            cycle = lambda node: waveform.cycle_mean(time[inside], waves[node][inside], differential[inside])
            phase = 2 * np.pi * frequency * time[inside]
            output = waves["v(outp)"][inside]
            weights = np.gradient(time[inside])
            fundamental = 2 * abs(np.sum(weights * output * np.exp(-1j * phase))) / np.sum(weights)
            results.append({
                "code": code, "vtune": vtune, "fit": fitting, "end": end,
                "frequency": frequency,
                "amplitude": waveform.peak_amplitude(time[window], differential[window], cycles=READ_CYCLES),
                "supply": -cycle("i(vsup)"),
                "fundamental": fundamental,
                "iref_v": cycle("v(iref)"),
                "iref_a": -cycle("i(vref)"),
            })
        except waveform.WaveformError as error:
            raise vcorun.BenchError(f"{label}: {error}") from None

    # start-up from en at 1 ns to 90 % of the first reading's amplitude
    first = results[0]["amplitude"]
    above = np.nonzero(np.abs(differential) >= 0.9 * first)[0]
    if above.size == 0:
        raise vcorun.BenchError("the tank never reached 90 % of its first reading")
    t90 = time[above[0]] - 1e-9
    return results, t90


# FIT

def fitted_parameters(results, t90, vdd):
    used = [result for result in results if result["fit"]]
    take = lambda key: np.array([result[key] for result in used])
    inductance, _ = isf.coil()
    params = fit.fit_tuning(take("code"), take("vtune"), take("frequency"), inductance)
    params.update(fit.fit_amplitude(take("code"), take("vtune"), take("amplitude")))
    params.update({
        "tau_start": float(t90 / np.log(10)),
        "out_fraction": float(np.mean(take("fundamental")) / vdd),
        "i_supply": float(np.mean(take("supply"))),
        "r_iref": float(np.mean(take("iref_v") / take("iref_a"))),
    })
    return params


def main():
    where = vcorun.corner()
    vdd = where["vdd"]
    for name in ("model_params.json", "readings.json"):
        (where["dir"] / name).unlink(missing_ok=True)
    results, t90 = transistor_readings(vdd)
    (where["dir"] / "readings.json").write_text(json.dumps({"t90": t90, "readings": results}, indent=1) + "\n")
    params = fitted_parameters(results, t90, vdd)

    # MODEL RUN
    held = [result for result in results if not result["fit"]]
    osdi = simulate.compile_model(where["dir"] / "osdi")
    runs = simulate.run_points(osdi, params, [{"code": r["code"], "vtune": r["vtune"]} for r in held],
                               vdd, where["temp"], where["dir"] / "model")
    errors = fit.relative_errors([run["frequency"] for run in runs], [r["frequency"] for r in held])

    used = [result for result in results if result["fit"]]
    fit_errors = fit.relative_errors(fit.frequency(params, [r["code"] for r in used], [r["vtune"] for r in used]),
                                     [r["frequency"] for r in used])
    record = dict(params, vdd=vdd, temp=where["temp"], corner=where["name"])
    (where["dir"] / "model_params.json").write_text(json.dumps(record, indent=1) + "\n")

    for result in results:
        kind = "fit" if result["fit"] else "held out"
        print(f"{kind}: code {result['code']:03b} vtune {result['vtune']:.4f} V "
              f"{result['frequency'] / 1e9:.5f} GHz {result['amplitude']:.4f} V")
    for result, run, error in zip(held, runs, errors):
        print(f"model: code {result['code']:03b} vtune {result['vtune']:.4f} V "
              f"{run['frequency'] / 1e9:.5f} GHz ({100 * error:+.3f} %) {run['amplitude']:.4f} V")
    for name, value in params.items():
        print(f"param {name} = {value:.6g}")

    middle = vdd / 2
    kvco = (fit.frequency(params, MIDBAND, middle + 0.01) - fit.frequency(params, MIDBAND, middle - 0.01)) / 0.02
    step = fit.frequency(params, MIDBAND - 1, middle) - fit.frequency(params, MIDBAND, middle)
    print(f"fit_error_pct = {100 * np.abs(fit_errors).max():.4f}")
    print(f"freq_error_pct = {100 * np.abs(errors).max():.4f}")
    print(f"kvco_mhz_per_v = {abs(kvco) / 1e6:.2f}")
    print(f"band_step_mhz = {step / 1e6:.2f}")
    print(f"amplitude_v = {float(fit.amplitude(params, MIDBAND, middle)):.4f}")
    print(f"tau_start_ns = {params['tau_start'] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (vcorun.BenchError, inject.SimulationError, fit.FitError, simulate.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
