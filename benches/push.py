"""Supply pushing, Kvco and frequency against tail current at 2.45 GHz."""

import sys

from benches import vcorun

STEP_V = 0.05
STEP_A = 30e-6
NTAIL = "xvco.xcore.ntail"
WINDOW = 10e-9
TUNE_SETTLE = 40e-9


def settled(name, setting, extra=""):
    """Frequency of one run, which vcorun refuses while the tail gate or varactor gates are off."""
    run = vcorun.oscillation(name, setting, extra=extra)
    print(f"gate_error_mv = {run['settling']['gate_error_mv']:.4f}")
    return run["frequency"]


def pair(name, code, tunes):
    """Frequencies of one run read once settled and again 40 ns after a step, each checked as settled."""
    vdd = vcorun.corner()["vdd"]
    segments = [(code, tunes[0], vcorun.SETTLE + WINDOW), (code, tunes[1], TUNE_SETTLE + WINDOW)]
    readings = vcorun.stepped(name, vdd, segments, window=WINDOW, cycles=20)
    for reading in readings:
        vcorun.check_settled(reading["label"], reading["settling"])
        print(f"gate_error_mv = {reading['settling']['gate_error_mv']:.4f}")
    return [reading["frequency"] for reading in readings]


def main():
    vdd = vcorun.corner()["vdd"]
    found = vcorun.find_setting()
    code, vtune = found["code"], found["vtune"]
    print(f"code = {code}")
    print(f"vtune_v = {vtune:.4f}")

    # SUPPLY STEP
    # vtune is held against ground while the supply and the pins that follow it move
    rails = {}
    for sign in (-1, 1):
        rails[sign] = settled(f"push_vdd{sign:+d}", {"vdd": vdd + sign * STEP_V, "vtune": vtune, "code": code})
    pushing = abs(rails[1] - rails[-1]) / (2 * STEP_V)

    # TUNING STEP
    # One run reads vtune - 50 mV once settled and vtune + 50 mV after the step. The step moves
    # neither the bias nor the tail gate, and the varactor gates are back within 1 mV of vgb
    # after 40 ns.
    low, high = pair("push_vt", code, [vtune - STEP_V, vtune + STEP_V])
    kvco = abs(high - low) / (2 * STEP_V)

    # TAIL CURRENT STEP
    # The extra current into ntail starts with en. Held from the operating point it would leave the
    # disabled core in another state in each run. Stepped within one run, the frequency read 6 %
    # less change 40 ns after the step, so each current has a run of its own.
    current = {}
    for sign in (-1, 1):
        source = f"idfdi 0 {NTAIL} dc 0 pwl(0 0 1n 0 1.1n {sign * STEP_A:.6e})"
        current[sign] = settled(f"push_itail{sign:+d}", {"vdd": vdd, "vtune": vtune, "code": code}, extra=source)
    dfdi = (current[1] - current[-1]) / (2 * STEP_A)

    print(f"frequency against tail current: {dfdi / 1e9:+.2f} MHz/mA")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"dfdi_mhz_per_ma = {abs(dfdi) / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except vcorun.BenchError as error:
        print(f"push: {error}", file=sys.stderr)
        sys.exit(1)
