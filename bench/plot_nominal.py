"""Plot the nominal clocked runs of the three cells (bench/nominal.tcl output).

usage: python bench/plot_nominal.py build/nominal OUT.png
Each build/nominal/<cell>.txt holds ngspice wrdata columns: time, stimulus 1,
time, stimulus 2, time, Q, time, QN.
"""
import sys
import pathlib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

TITLES = {"nor": "NOR SR latch (S, R fall)", "nand": "NAND SR latch (S, R rise)",
          "sa": "StrongARM (CLK rises, INA-INB = +-10 ps equivalent)"}


def main(src, out):
    src = pathlib.Path(src)
    cells = [c for c in ("nor", "nand", "sa") if (src / f"{c}.txt").exists()]
    if not cells:
        sys.exit(f"plot_nominal: no waveform files in {src}")
    fig, axes = plt.subplots(len(cells), 1, figsize=(9, 2.4 * len(cells)), sharex=True)
    for ax, c in zip(np.atleast_1d(axes), cells):
        d = np.loadtxt(src / f"{c}.txt")
        if d.ndim != 2 or d.shape[1] < 8:
            sys.exit(f"plot_nominal: {src / (c + '.txt')} is not a 4-vector wrdata file")
        t = d[:, 0] * 1e9
        labels = ("CLK", "INA") if c == "sa" else ("S", "R")
        ax.plot(t, d[:, 1], color="0.6", lw=0.8, label=labels[0])
        if c != "sa":
            ax.plot(t, d[:, 3], color="0.3", lw=0.8, ls="--", label=labels[1])
        ax.plot(t, d[:, 5], color="tab:blue", lw=1.2, label="Q")
        ax.plot(t, d[:, 7], color="tab:red", lw=1.2, label="QN")
        ax.set_title(TITLES.get(c, c), fontsize=9)
        ax.set_ylabel("V")
        ax.legend(loc="right", fontsize=7)
    np.atleast_1d(axes)[-1].set_xlabel("time (ns); knob +10, -10, +10, -10 ps per cycle, tt 27 C")
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
