import os
import re
import subprocess
import sys
from pathlib import Path

SIDE = 35
BUILD = Path("build/mimcheck")
EXTRACTED = Path("build/extracted/mimcheck.spice")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CONTINUOUS = KIT / "libs.tech/combined/continuous"
CORNERS = {"tt": "nom", "cap high": "high", "cap low": "low"}
FREQUENCY = 1e6

DRAW = f"""\
source layout/devices.tcl
cellname create mimcheck
pushstack mimcheck
dev sky130_fd_pr__cap_mim_m3_1 {{w {SIDE} l {SIDE} wmax {SIDE} lmax {SIDE}}} 0 0
# top plate over the capacitor, bottom plate on the metal4 strip at its right edge
pin top metal4 -1 -1 1 1 1
pin bottom metal4 17.95 -1 18.39 1 2
popstack
load mimcheck
gds write {BUILD}/mimcheck.gds
quit -noprompt
"""

SCHEMATIC = f"""\
.subckt mimcheck top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w={SIDE} l={SIDE}
.ends mimcheck
"""

CONFIG = f"""\
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["mimcheck"]
layout = "{BUILD}/{{cell}}.gds"
schematic = "{BUILD}/{{cell}}.spice"
"""

DECK = """\
* mimcheck {corner}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {continuous}/parameters_fet_tt.spice
.include {continuous}/parameters_res_{cap}.spice
.include {continuous}/parameters_cap_{cap}.spice
.include {continuous}/models_global.spice
.include {continuous}/models_capacitors.spice
.include {schematic}
{extracted}
VM top 0 dc 0 ac 1
XM top mbottom mimcheck
VMB mbottom 0 0
VE etop 0 dc 0 ac 1
XE etop ebottom mimcheck_extracted
VEB ebottom 0 0
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
print imag(vmb#branch) imag(veb#branch)
.endc
.end
"""


def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"mimcheck: {command[0]} failed ({result.returncode})\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    for old in [*BUILD.glob("*"), EXTRACTED]:
        if old.is_file():
            old.unlink()

    # LAYOUT AND EXTRACTION
    (BUILD / "draw.tcl").write_text(DRAW)
    (BUILD / "mimcheck.spice").write_text(SCHEMATIC)
    (BUILD / "mimcheck.toml").write_text(CONFIG)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "libs.tech/magic/sky130A.magicrc"), str(BUILD / "draw.tcl")])
    if not (BUILD / "mimcheck.gds").is_file():
        sys.exit("mimcheck: Magic wrote no GDS")
    run(["signoff", "extract", str(BUILD / "mimcheck.toml"), "mimcheck"])
    if not EXTRACTED.is_file():
        sys.exit(f"mimcheck: no {EXTRACTED}")
    extracted = EXTRACTED.read_text()
    if "sky130_fd_pr__cap_mim_m3_1" not in extracted:
        sys.exit("mimcheck: the extracted netlist holds no MIM")
    extracted = re.sub(r"(?im)^(\.subckt|\.ends)\s+mimcheck\b", r"\1 mimcheck_extracted", extracted)

    # PLATE CAPACITANCE
    print(f"mimcheck: cap_mim_m3_1 w = l = {SIDE} um, plate capacitance at {FREQUENCY:g} Hz")
    for corner, cap in CORNERS.items():
        deck = BUILD / f"{cap}.sp"
        deck.write_text(DECK.format(corner=corner, cap=cap, continuous=CONTINUOUS, schematic=BUILD / "mimcheck.spice",
                                    extracted=extracted, frequency=FREQUENCY))
        output = run(["ngspice", "-b", str(deck)])
        values = re.findall(r"imag\((v[me]b)#branch\)\s*=\s*([-+0-9.eE]+)", output)
        if len(values) != 2:
            sys.exit(f"mimcheck: no currents in the {corner} run\n{output[-2000:]}")
        current = dict(values)
        model = float(current["vmb"]) / (2 * 3.141592653589793 * FREQUENCY) * 1e15
        drawn = float(current["veb"]) / (2 * 3.141592653589793 * FREQUENCY) * 1e15
        if not model > 0 or not drawn > 0:
            sys.exit(f"mimcheck: no capacitance in the {corner} run")
        excess = drawn - model
        print(f"{corner:9s} model {model:8.1f} fF  extracted {drawn:8.1f} fF  extracted - model {excess:6.1f} fF ({100 * excess / model:.2f} %)")


if __name__ == "__main__":
    main()
