"""The core's netlist for the VCO benches, from Magic's extraction: netlist.py IN OUT.

Two changes are made to Magic's netlist, and nothing else:

- Magic writes every finger of a drawn device as its own instance, about 1,150 for the core
  against 40 in the schematic, and the benches run ten times slower. Fingers of one model and
  size on the same nets (source and drain in either order) become one instance with m. Their
  junction areas and perimeters are averaged, so every total is kept, and mult = m scales the
  kit's mismatch term as the independent fingers would.
- Magic counts metal4 over metal3 inside a MIM capacitor as wiring between its plates, though
  the top plate (capm) lies between them and the kit's model already holds the whole plate
  capacitance (make mimcheck). That overlap is taken out of the wiring capacitor between the
  two plates' nets: Magic's own 84.03 aF/um2 over the top plate's metal4, which the generator
  draws 0.195 um inside each edge, and 44.8 aF/um of its perimeter, the fringe that a lone
  35 um capacitor showed.
"""

import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|t|g|k|m|u|n|p|f)?$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
TRANSISTORS = ("fet_01v8", "fet_01v8_lvt", "fet_03v3_nvt")
MIM = "sky130_fd_pr__cap_mim_m3_1"
OVERLAP = 84.03e-18                                  # F/um2, metal4 over metal3 in Magic's tech file
FRINGE = 44.8e-18                                    # F/um of the top plate's metal4 edge
INSET = 0.195                                        # um, top plate metal4 inside the capacitor's edge
TOLERANCE = 0.5e-15                                  # F, below zero allowed after the subtraction


class NetlistError(ValueError):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"{text} is not a number")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def lines(text):
    """Logical lines, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def instance(line):
    """Nets, model and parameters of an X line."""
    words = line.split()
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    nets, model = words[1:split - 1], words[split - 1]
    parameters = {}
    for word in words[split:]:
        name, _, text = word.partition("=")
        parameters[name.lower()] = text
    return nets, model, parameters


def mim_overlap(width, length):
    """Magic's metal4-over-metal3 capacitance inside one MIM capacitor, in F."""
    side_w, side_l = width - 2 * INSET, length - 2 * INSET
    return OVERLAP * side_w * side_l + FRINGE * 2 * (side_w + side_l)


def merge(text):
    """The netlist with parallel fingers merged and the MIM overlap taken out."""
    body = lines(text)
    groups = {}
    order = []
    overlap = {}
    for line in body:
        if not line.lower().startswith("x"):
            order.append(("line", line))
            continue
        nets, model, parameters = instance(line)
        count = value(parameters.pop("m", "1"))
        parameters.pop("mult", None)
        junctions = {name: value(parameters.pop(name, "0")) for name in JUNCTIONS}
        transistor = model.endswith(TRANSISTORS)
        if transistor and len(nets) == 4 and nets[2] < nets[0]:
            nets = [nets[2], nets[1], nets[0], nets[3]]
            junctions = {SWAPPED[name]: area for name, area in junctions.items()}
        if model == MIM:
            plates = tuple(sorted(nets[:2]))
            overlap[plates] = overlap.get(plates, 0.0) + count * mim_overlap(value(parameters["w"]), value(parameters["l"]))
        key = (model, tuple(nets), tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = {"count": 0.0, "transistor": transistor, **{name: 0.0 for name in JUNCTIONS}}
            order.append(("group", key))
        group = groups[key]
        group["count"] += count
        for name in JUNCTIONS:
            group[name] += count * junctions[name]

    merged = []
    index = 0
    for kind, item in order:
        if kind == "line":
            words = item.split()
            if item[:1].lower() == "c" and len(words) == 4:
                plates = tuple(sorted(words[1:3]))
                if plates in overlap:
                    left = value(words[3]) - overlap.pop(plates)
                    if left < -TOLERANCE:
                        raise NetlistError(f"wiring between {plates[0]} and {plates[1]} is {left * 1e15:.2f} fF after the MIM overlap")
                    if left <= 0:
                        continue
                    item = " ".join([*words[:3], f"{left:.6g}"])
            merged.append(item)
            continue
        model, nets, parameters = item
        group = groups[item]
        count = group["count"]
        words = [f"X{index}", *nets, model, *(f"{name}={text}" for name, text in parameters)]
        if group["transistor"]:
            words += [f"{name}={group[name] / count:.6g}" for name in JUNCTIONS]
        if count != 1:
            words.append(f"m={count:g}")
            if group["transistor"]:
                words.append(f"mult={count:g}")
        merged.append(" ".join(words))
        index += 1
    if overlap:
        missing = ", ".join(f"{a}-{b}" for a, b in overlap)
        raise NetlistError(f"no wiring capacitor between the plates of a MIM: {missing}")
    devices = sum(1 for line in body if line.lower().startswith("x"))
    return "\n".join(merged) + "\n", devices, index


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: netlist.py IN OUT")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise SystemExit(f"netlist: {source} is missing")
    try:
        text, before, after = merge(source.read_text())
    except NetlistError as error:
        raise SystemExit(f"netlist: {error}") from None
    if after == 0:
        raise SystemExit(f"netlist: {source} holds no device")
    target.write_text(f"* generated from {source} by layout/netlist.py\n" + text)
    print(f"netlist: {before} instances into {after}, {target}")


if __name__ == "__main__":
    main()
