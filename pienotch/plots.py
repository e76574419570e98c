"""Datasheet plots from the raw files that the trim bench leaves at tt."""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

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


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
