"""Plots of the S-parameters and the datasheet's curves, from the benches' raw files."""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import rf  # noqa: E402
from .rawfile import read_plot  # noqa: E402


def main(run: Path, out: Path) -> None:
    # The trim bench sweeps the trimmed pair first and the untrimmed pair second,
    # and only once when trim keeps the untrimmed pair.
    trimmed = read_plot(run / "own_0.raw")
    default = read_plot(run / "own_1.raw") if (run / "own_1.raw").exists() else trimmed
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for plot, label in ((trimmed, "after trim"), (default, "F = 4, Q = 0")):
        freq = plot.scale / 1e9
        axes[0].plot(freq, rf.db20(plot["s_2_1"]), label=label)
        axes[1].plot(freq, rf.db20(plot["s_1_1"]), label=label)
    for axis in axes:
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.axvspan(1.40, 1.48, color="0.9")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("S21 (dB)")
    axes[1].set_ylabel("S11 (dB)")
    axes[1].set_xlabel("frequency (GHz)")
    axes[0].legend(loc="lower right")
    axes[0].set_title("pienotch-lna at tt, notch core extracted (trim bench, signoff sim)", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)



# DATASHEET CURVES

BAND_GHZ = (2.40, 2.48)
IMAGE_GHZ = (1.40, 1.48)
STYLES = ["-", "--", "-.", ":"]


def style(index: int) -> dict:
    return {"color": f"C{index}", "linestyle": STYLES[index % len(STYLES)], "linewidth": 1.2}


def save(figure, out: Path, where: str) -> None:
    figure.text(0.99, 0.005, where, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    plt.close(figure)


def shade_bands(axis) -> None:
    axis.axvspan(*BAND_GHZ, color="0.9")
    axis.axvspan(*IMAGE_GHZ, color="0.9")
    axis.grid(True, linewidth=0.3)


def sparam_corners(curves: dict, out: Path, where: str) -> None:
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    for index, (corner, curve) in enumerate(curves.items()):
        freq = curve["freq"] / 1e9
        for axis, name in zip(axes, ("s_2_1", "s_1_1", "s_2_2")):
            axis.plot(freq, curve[name], label=corner, **style(index))
    for axis, label in zip(axes, ("S21 (dB)", "S11 (dB)", "S22 (dB)")):
        shade_bands(axis)
        axis.set_ylabel(label)
    axes[0].legend(loc="lower right", fontsize=8)
    axes[-1].set_xlabel("frequency (GHz)")
    save(figure, out, where)


def trim_rejection(results: list, out: Path, where: str) -> None:
    corners = list(dict.fromkeys(result.corner for result in results))
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), sharey=True)
    bases = (("before_at_trim", "after_at_trim", "at 27 C, 1.8 V"),
             ("before_worst", "after_worst", "worst over the conditions"))
    for axis, (before, after, title) in zip(axes, bases):
        for position, corner in enumerate(corners):
            chosen = [result for result in results if result.corner == corner]
            for offset, name, color, label in ((-0.15, before, "0.5", "before trim"),
                                               (0.15, after, "C0", "after trim")):
                nominal = [getattr(result, name) for result in chosen if result.sample is None]
                sampled = [getattr(result, name) for result in chosen if result.sample is not None]
                spread = np.linspace(-0.06, 0.06, len(sampled)) if sampled else []
                axis.plot(position + offset + np.asarray(spread), sampled, "o", color=color, markersize=3,
                          alpha=0.7, label=f"{label}, samples" if position == 0 and sampled else None)
                axis.plot([position + offset] * len(nominal), nominal, "D", color=color, markersize=6,
                          markerfacecolor="none", label=f"{label}, nominal" if position == 0 else None)
        axis.axhline(20, color="C3", linewidth=0.8, label="limit")
        axis.axhline(30, color="C3", linewidth=0.8, linestyle="--", label="stretch")
        axis.set_xticks(range(len(corners)), corners, fontsize=8)
        axis.set_title(title, fontsize=9)
        axis.grid(True, axis="y", linewidth=0.3)
    axes[0].set_ylabel("least rejection, 2.40 to 2.48 GHz (dB)")
    highest = max(max(result.after_at_trim, result.after_worst) for result in results)
    axes[0].set_ylim(8, highest + 3)
    axes[0].legend(loc="lower center", fontsize=7, ncol=2)
    save(figure, out, where)


def notch_against_f(curves: dict, pairs: dict, out: Path, where: str) -> None:
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.axhspan(*IMAGE_GHZ, color="0.9")
    for index, (corner, curve) in enumerate(curves.items()):
        codes = np.arange(8)
        axis.plot(codes, curve["notch_hz"] / 1e9, marker="o", markersize=3,
                  label=f"{corner} (Q = {pairs[corner][1]}, trim F = {pairs[corner][0]})", **style(index))
        edge = curve["edge"]
        if edge.any():
            axis.plot(codes[edge], curve["notch_hz"][edge] / 1e9, "v", color=f"C{index}", markersize=8)
    axis.set_xlabel("F code")
    axis.set_ylabel("notch frequency (GHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out, where)


def depth_against_q(curves: dict, unbiased: dict, pairs: dict, out: Path, where: str) -> None:
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), sharex=True)
    for index, (corner, curve) in enumerate(curves.items()):
        for axis, name in zip(axes, ("depth_db", "ir_db")):
            axis.plot(range(16), curve[name], marker="o", markersize=3,
                      label=f"{corner}, F = {pairs[corner][0]}", color=f"C{index}", linewidth=1.2)
            axis.axhline(unbiased[corner][name], color=f"C{index}", linestyle="--", linewidth=1.0)
    axes[0].plot([], [], color="0.3", linestyle="--", linewidth=1.0, label="core unbiased")
    axes[0].set_ylabel("notch depth (dB)")
    axes[1].set_ylabel("least rejection, 2.40 to 2.48 GHz (dB)")
    for axis in axes:
        axis.set_xlabel("Q code")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7)
    save(figure, out, where)


def compression(curves: dict, out: Path, where: str) -> None:
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for index, (corner, curve) in enumerate(curves.items()):
        axis.plot(curve["pin"], curve["gain"], marker="o", markersize=3, label=corner, **style(index))
        gain_at = float(np.interp(curve["ip1db"], curve["pin"], curve["gain"]))
        axis.plot([curve["ip1db"]], [gain_at], "x", color=f"C{index}", markersize=9)
        axis.annotate(f"{curve['ip1db']:.1f} dBm", (curve["ip1db"], gain_at), textcoords="offset points",
                      xytext=(4, 4), fontsize=7, color=f"C{index}")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain at 2.44 GHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out, where)


def loop_margin(margins: dict, out: Path, where: str) -> None:
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for index, (corner, margin) in enumerate(margins.items()):
        axis.plot(range(len(margin)), margin, label=corner, **style(index))
    for fcode in range(1, 8):
        axis.axvline(16 * fcode, color="0.8", linewidth=0.6)
    axis.axhline(0, color="C3", linewidth=0.8)
    axis.set_xticks([16 * fcode + 8 for fcode in range(8)], [f"F = {fcode}" for fcode in range(8)], fontsize=7)
    axis.set_xlabel("code pair, Q rising within each F")
    axis.set_ylabel("loop margin (ohm)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out, where)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
