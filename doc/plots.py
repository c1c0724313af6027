"""Plots for the README from the run folders of a signoff run: make plots, or plots.py TUNE_RUNS [ISF_RUNS]."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vco/spec")
ISF_RUNS = Path(sys.argv[2]) if len(sys.argv) > 2 else RUNS
OUT = Path(__file__).resolve().parent
LINE = re.compile(r"^tune: vtune (\S+) code (\d) freq (\S+) GHz", re.M)


def curves(corner):
    """Frequency against vtune of each band code from a tune log."""
    log = (RUNS / "tune" / corner / "run.log").read_text()
    found = {}
    for vtune, code, frequency in LINE.findall(log):
        found.setdefault(int(code), []).append((float(vtune), float(frequency)))
    if len(found) != 8 or any(len(points) < 9 for points in found.values()):
        raise SystemExit(f"tune log of {corner} does not hold nine vtune points of all eight codes")
    return {code: np.array(sorted(found[code])) for code in sorted(found)}


def bands(corners=("tt", "ss_hot", "ff_cold")):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for offset, corner in zip((-0.2, 0.0, 0.2), corners):
        for code, points in curves(corner).items():
            axis.plot([code + offset] * 2, [points[:, 1].min(), points[:, 1].max()], lw=4,
                      color=f"C{corners.index(corner)}", label=corner if code == 0 else None)
    axis.axhspan(2.3, 2.6, color="0.9", zorder=0)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz), vtune 0 to vdd")
    axis.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "bands.png")


def tuning(corner="tt"):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for code, points in curves(corner).items():
        axis.plot(points[:, 0], points[:, 1], "o-", ms=3, label=f"{code:03b}")
    axis.axhspan(2.3, 2.6, color="0.9", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel(f"frequency (GHz) at {corner}")
    axis.legend(frameon=False, fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png")


def isf_plot(corner="tt"):
    data = np.loadtxt(ISF_RUNS / "isf" / corner / "isf_gamma.txt")
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axis.plot(data[:, 0], data[:, 1], "o-", ms=3, label="tankp")
    axis.plot(data[:, 0], data[:, 2], "s-", ms=3, label="ntail")
    axis.axhline(0, color="0.6", lw=0.8)
    axis.set_xlabel("phase (rad) from the rising differential crossing")
    axis.set_ylabel("ISF")
    axis.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "isf.png")


if __name__ == "__main__":
    bands()
    tuning()
    isf_plot()
