"""Plots for the README and the datasheet from the run folders of a signoff run: make plots, or plots.py RUNS [ISF_RUNS]."""

import json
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


def tuning(corners=("tt", "ss_hot", "ff_cold")):
    figure, axes = plt.subplots(1, len(corners), figsize=(9, 3.2), dpi=110, sharey=True)
    for axis, corner in zip(axes, corners):
        for code, points in curves(corner).items():
            axis.plot(points[:, 0], points[:, 1], "o-", ms=3, label=f"{code:03b}")
        axis.axhspan(2.3, 2.6, color="0.9", zorder=0)
        axis.set_xlabel("vtune (V)")
        axis.set_title(corner, fontsize=9)
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(frameon=False, fontsize=7, ncol=2)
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


# PHASE NOISE AGAINST OFFSET
# The isf bench gives each term at 1 MHz only. The white and gate terms are drawn with a 1/f^2
# slope and the slow term with 1/f^3, so the curve is an extrapolation of the estimate.

TERM = re.compile(r"^(pn_white_dbc|pn_slow_dbc|pn_gate_dbc|pn_1mhz_dbc) = (\S+)$", re.M)


def noise_terms(corner):
    log = (ISF_RUNS / "isf" / corner / "command.log").read_text()
    terms = {name: float(value) for name, value in TERM.findall(log)}
    if not {"pn_white_dbc", "pn_gate_dbc", "pn_1mhz_dbc"} <= set(terms):
        raise SystemExit(f"isf log of {corner} lacks the phase noise terms")
    return terms


def phase_noise(corners=("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")):
    offsets = np.geomspace(1e4, 1e7, 61)
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in corners:
        terms = noise_terms(corner)
        power = lambda name, slope: 10 ** (terms.get(name, -400) / 10) * (1e6 / offsets) ** slope
        total = power("pn_white_dbc", 2) + power("pn_gate_dbc", 2) + power("pn_slow_dbc", 3)
        axis.semilogx(offsets, 10 * np.log10(total), label=corner)
    axis.plot([1e6], [-108], "kv", ms=6, label="limit at 1 MHz")
    axis.set_xlabel("offset from 2.45 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz), ISF estimate")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(frameon=False, fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "phase_noise.png")


# START-UP
# The model bench's transistor run raises en at 1 ns at code 000 and vtune 0, and its first
# reading ends at 190 ns. The model's envelope is drawn from the parameters fitted in that run.

def startup(corner="tt"):
    folder = RUNS / "model" / corner
    params = json.loads((folder / "model_params.json").read_text())
    with open(folder / "transistor" / "waves.txt") as handle:
        names = handle.readline().split()
        columns = [names.index(name) for name in ("time", "v(xvco.tankp)", "v(xvco.tankn)")]
        data = np.loadtxt(handle, usecols=columns, max_rows=60000)
    time, tank = data[:, 0], data[:, 1] - data[:, 2]
    shown = time <= 60e-9
    final = params["amp0"]
    envelope = final * (1 - np.exp(-np.clip(time[shown] - 1e-9, 0, None) / params["tau_start"]))
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axis.plot(time[shown] * 1e9, tank[shown], lw=0.4, label="extracted core, tankp - tankn")
    axis.plot(time[shown] * 1e9, envelope, "k--", lw=1, label="model envelope")
    axis.axvline(1, color="0.6", lw=0.8)
    axis.set_xlabel("time (ns), en rises at 1 ns")
    axis.set_ylabel("differential tank (V)")
    axis.legend(frameon=False, fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "startup.png")


if __name__ == "__main__":
    bands()
    tuning()
    isf_plot()
    phase_noise()
    startup()
