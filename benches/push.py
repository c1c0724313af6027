"""Supply pushing and Kvco at 2.45 GHz."""

import sys

from benches import vcorun

STEP_V = 0.05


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
        supply = vdd + sign * STEP_V
        rails[sign] = vcorun.oscillation(f"push_vdd{sign:+d}", {"vdd": supply, "vtune": vtune, "code": code},
                                         step=2e-12)["frequency"]
    pushing = abs(rails[1] - rails[-1]) / (2 * STEP_V)

    # TUNING STEP
    tuning = {}
    for sign in (-1, 1):
        tuning[sign] = vcorun.oscillation(f"push_vt{sign:+d}",
                                          {"vdd": vdd, "vtune": vtune + sign * STEP_V, "code": code},
                                          step=2e-12)["frequency"]
    kvco = abs(tuning[1] - tuning[-1]) / (2 * STEP_V)

    print(f"pushing_mhz_per_v = {pushing / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except vcorun.BenchError as error:
        print(f"push: {error}", file=sys.stderr)
        sys.exit(1)
