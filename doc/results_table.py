"""Results table of the datasheet, typed out from a signoff run's values.csv: results_table.py [VALUES]."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/vco/spec/values.csv")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODEL = (("freq_error_pct", "largest frequency error, held-out settings (%)"),
         ("fit_error_pct", "largest frequency error, fitted settings (%)"),
         ("kvco_mhz_per_v", "Kvco at code 100, vdd/2 (MHz/V)"),
         ("band_step_mhz", "band step from 011 to 100 at vdd/2 (MHz)"),
         ("amplitude_v", "differential amplitude at code 100, vdd/2 (V)"),
         ("tau_start_ns", "start-up time constant (ns)"))


def specs():
    rows = {}
    for name in ("signoff/vco.limits.toml", "signoff/vco.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    return f"at most {spec['max']}{unit}"


def shown(values, spec):
    """One figure a corner: the worst of several readings, or their range where both bounds hold."""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    if "min" in spec and "max" in spec:
        return f"{min(values):.4g} to {max(values):.4g}"
    return f"{(min(values) if 'min' in spec else max(values)):.4g}"


def model_table():
    """Fitted figures of the model bench at each corner, from its logs beside values.csv."""
    figures = {}
    for corner in CORNERS:
        log = (VALUES.parent / "model" / corner / "command.log").read_text()
        for name, _ in MODEL:
            match = re.search(rf"^{name} = (\S+)$", log, re.M)
            if not match:
                raise SystemExit(f"the model log of {corner} has no {name}")
            figures[name, corner] = float(match.group(1))
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Model figure")
    for corner in CORNERS:
        print(f"     - {corner}")
    for name, label in MODEL:
        print(f"   * - {label}")
        for corner in CORNERS:
            print(f"     - {figures[name, corner]:.4g}")


def main():
    found = {}
    with open(VALUES) as handle:
        for record in csv.DictReader(handle):
            corner = re.split(r"[ _]sample[ _]", record["where"])[0]   # "tt sample 3" counts at tt
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    rows = specs()
    missing = [name for name in rows if name not in found]
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    for corner in CORNERS:
        print(f"     - {corner}")
    for name, spec in rows.items():
        if name not in found:
            continue
        print(f"   * - {name}{' (stretch)' if spec.get('stretch') else ''}")
        print(f"     - {limit(spec)}")
        for corner in CORNERS:
            values = found[name].get(corner)
            print(f"     - {shown(values, spec) if values else ''}")
    print()
    model_table()
    if missing:
        print(f"rows without a figure: {', '.join(missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
