"""Supply pushing, Kvco and frequency against tail current at 2.45 GHz."""

import sys

from benches import vcorun

STEP_V = 0.05
STEP_A = 30e-6
GATE_LIMIT_MV = 1.0
GATE = "v(xvco.xcore.xtail.gate)"
PBIAS = "v(xvco.pbias)"
NTAIL = "xvco.xcore.ntail"


def settled(name, setting, extra=""):
    """Frequency of one run, refused when the tail gate has not settled on pbias."""
    run = vcorun.oscillation(name, setting, step=2e-12, extra=extra, probes=(GATE, PBIAS))
    error_mv = 1000 * (run["probes"][GATE] - run["probes"][PBIAS])
    print(f"gate_error_mv = {error_mv:.4f}")
    return run["frequency"], error_mv


def main():
    vdd = vcorun.corner()["vdd"]
    found = vcorun.find_setting()
    code, vtune = found["code"], found["vtune"]
    print(f"code = {code}")
    print(f"vtune_v = {vtune:.4f}")
    errors = {}

    # SUPPLY STEP
    # vtune is held against ground while the supply and the pins that follow it move
    rails = {}
    for sign in (-1, 1):
        name = f"push_vdd{sign:+d}"
        rails[sign], errors[name] = settled(name, {"vdd": vdd + sign * STEP_V, "vtune": vtune, "code": code})
    pushing = abs(rails[1] - rails[-1]) / (2 * STEP_V)

    # TUNING STEP
    tuning = {}
    for sign in (-1, 1):
        name = f"push_vt{sign:+d}"
        tuning[sign], errors[name] = settled(name, {"vdd": vdd, "vtune": vtune + sign * STEP_V, "code": code})
    kvco = abs(tuning[1] - tuning[-1]) / (2 * STEP_V)

    # TAIL CURRENT STEP
    # The extra current into ntail starts with en. Held from the operating point it would leave the
    # disabled core in another state in each run, which the varactor gates remember for microseconds.
    current = {}
    for sign in (-1, 1):
        name = f"push_itail{sign:+d}"
        source = f"idfdi 0 {NTAIL} dc 0 pwl(0 0 1n 0 1.1n {sign * STEP_A:.6e})"
        current[sign], errors[name] = settled(name, {"vdd": vdd, "vtune": vtune, "code": code}, extra=source)
    dfdi = (current[1] - current[-1]) / (2 * STEP_A)

    print(f"frequency against tail current: {dfdi / 1e9:+.2f} MHz/mA")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"dfdi_mhz_per_ma = {abs(dfdi) / 1e9:.3f}")

    unsettled = [name for name, error in errors.items() if abs(error) > GATE_LIMIT_MV]
    if unsettled:
        raise vcorun.BenchError(f"the tail gate sat more than {GATE_LIMIT_MV} mV from pbias in {', '.join(unsettled)}")


if __name__ == "__main__":
    try:
        main()
    except vcorun.BenchError as error:
        print(f"push: {error}", file=sys.stderr)
        sys.exit(1)
