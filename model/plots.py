"""Plots for the characterization report (numpy, matplotlib).

usage: python model/plots.py char MANIFEST OUT.png

MANIFEST: one line per cell and corner, whitespace-separated:
  cell corner temp mc_file probit_file knob_to_s mean_s Sigma_s mu_s sigma_n_s
mc_file holds the Monte Carlo balance skews (s), one per line; probit_file the
noise-skew data 'knob n k' (knob in the cell's own unit, knob_to_s converts it to s).
Draws, per line, the balance-skew histogram with its fitted Gaussian and the
probability of Q = 1 against the skew with the probit fit.
"""
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from scipy import stats

NAMES = {"nor": "NOR SR latch", "nand": "NAND SR latch", "sa": "StrongARM"}


def die(msg):
    print(f"plots.py: {msg}", file=sys.stderr)
    sys.exit(2)


def read_manifest(path):
    rows = []
    with open(path) as fh:
        for line in fh:
            f = line.split()
            if not f:
                continue
            if len(f) != 10:
                die(f"{path}: expected 10 fields, got {len(f)}: {line.strip()}")
            rows.append((f[0], f[1], f[2], f[3], f[4], *map(float, f[5:])))
    if not rows:
        die(f"{path}: empty manifest")
    return rows


def char(manifest, out):
    rows = read_manifest(manifest)
    fig, axes = plt.subplots(len(rows), 2, figsize=(10, 2.6 * len(rows)), squeeze=False)
    for (cell, corner, temp, mc, pr, k2s, mean, Sig, mu, sn), (ah, ap) in zip(rows, axes):
        d = np.loadtxt(mc, ndmin=1) * 1e12
        ah.hist(d, bins=max(8, int(np.sqrt(len(d)) * 1.5)), density=True, color="0.75", edgecolor="0.4")
        x = np.linspace(d.min() - Sig * 1e12, d.max() + Sig * 1e12, 300)
        ah.plot(x, stats.norm.pdf(x, mean * 1e12, Sig * 1e12), color="tab:red", lw=1.5,
                label=f"mean {mean*1e12:+.2f} ps, Sigma {Sig*1e12:.2f} ps")
        ah.set_title(f"{NAMES.get(cell, cell)} {corner}/{temp} C: balance skew, {len(d)} MC samples", fontsize=9)
        ah.set_xlabel("balance skew (ps)")
        ah.legend(fontsize=7)
        p = np.loadtxt(pr, ndmin=2)
        t = p[:, 0] * k2s * 1e15
        frac = p[:, 2] / p[:, 1]
        err = np.sqrt(np.clip(frac * (1 - frac), 0.25 / p[:, 1], None) / p[:, 1])
        ap.errorbar(t, frac, yerr=err, fmt="o", ms=3, color="0.3", label=f"{int(p[:,1].sum())} evaluations")
        xs = np.linspace(t.min(), t.max(), 300)
        ap.plot(xs, stats.norm.cdf((xs - mu * 1e15) / (sn * 1e15)), color="tab:blue", lw=1.5,
                label=f"probit: sigma_n {sn*1e15:.0f} fs")
        ap.set_title(f"P(Q=1) against skew, noise on ({corner}/{temp} C)", fontsize=9)
        ap.set_xlabel("skew (fs)")
        ap.set_ylim(-0.05, 1.05)
        ap.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "char":
        die(__doc__.strip().splitlines()[2])
    char(sys.argv[2], sys.argv[3])
