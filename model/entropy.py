"""rastab entropy model: closed form, honest recompute, bank sizing (numpy, scipy).

Reference: "Impact of Process Mismatch and Device Aging on SR-Latch Based True Random Number Generators", sect. 3: Lemma 1
(mean bias arctan(MNR)/pi), Eq. 1 (piling-up lemma), Eq. 2 (Shannon entropy), Eq. 5.

usage:
  python model/entropy.py table RESULTS_DIR OUT_DIR [--target 0.99] [--nmax 160]
          [--banks 20000] [--seed 1] [--tol 0.01] [--n-bank N --topology CELL]
      For every results file (bench/characterize.tcl) in RESULTS_DIR: entropy against N
      by the closed form and by Monte Carlo over banks (Gaussian with the measured mean
      and Sigma, and resampling the measured balance skews), the yield figures, the
      smallest N by each criterion, and a fit of the curve. Writes OUT_DIR/entropy.txt
      ("cell corner temp key value" lines, read by the spec check), OUT_DIR/curves.txt
      and, with matplotlib, OUT_DIR/entropy_<corner>_<temp>.png.
  python model/entropy.py nreq MNR [--target 0.99] [--nmax 160] [--banks 20000]
      The N a zero-mean Gaussian mismatch of that MNR needs (mean, and 99 % of banks).
  python model/entropy.py bits RESULTS_FILE N COUNT OUT [--seed 1]
      A stream of COUNT simulated output bits (one bit per byte, 0 or 1) of one bank of
      N cells drawn from the measured balance skews, for an external entropy assessment.

A cell's balance point dM (s) with the bank's knob at 0 gives p = P(Q=1) = Phi(-dM/sigma_n).
"""
import argparse
import math
import pathlib
import sys

import numpy as np
from scipy import optimize, stats


def die(msg):
    print(f"entropy.py: {msg}", file=sys.stderr)
    sys.exit(2)


# ---------------------------------------------------------------- Tcl dict input
def tcl_words(text):
    """Split a Tcl list (braces group, whitespace separates)."""
    out, i, n = [], 0, len(text)
    while i < n:
        while i < n and text[i].isspace():
            i += 1
        if i >= n:
            break
        if text[i] == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            if depth:
                raise ValueError("unbalanced braces")
            out.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < n and not text[j].isspace():
                j += 1
            out.append(text[i:j])
            i = j
    return out


def read_result(path):
    try:
        w = tcl_words(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        die(f"cannot read results file {path}: {e}")
    if len(w) % 2:
        die(f"{path}: not a Tcl dict")
    r = dict(zip(w[0::2], w[1::2]))
    for k in ("cell", "corner", "temp", "mean", "Sigma", "sigma_n", "mnr", "mnr_lo", "mnr_hi", "mc_file"):
        if k not in r:
            die(f"{path}: no '{k}'")
    for k in ("mean", "Sigma", "sigma_n", "mnr", "mnr_lo", "mnr_hi"):
        try:
            r[k] = float(r[k])
        except ValueError:
            die(f"{path}: {k} = '{r[k]}' is not a number")
        if not math.isfinite(r[k]):
            die(f"{path}: {k} is not finite")
    if r["sigma_n"] <= 0:
        die(f"{path}: sigma_n = {r['sigma_n']} must be positive")
    if r["Sigma"] <= 0:
        die(f"{path}: Sigma = {r['Sigma']} must be positive")
    try:
        s = np.loadtxt(r["mc_file"], ndmin=1)
    except (OSError, ValueError) as e:
        die(f"{path}: cannot read its samples {r['mc_file']}: {e}")
    if s.size < 3 or not np.all(np.isfinite(s)):
        die(f"{r['mc_file']}: needs at least 3 finite samples, has {s.size}")
    r["samples"] = s
    return r


# ---------------------------------------------------------------- the model
def h2(p):
    p = np.clip(p, 1e-300, 1 - 1e-16)
    return -(p * np.log2(p) + (1 - p) * np.log2(1 - p))


def eps_closed(mnr):
    """Lemma 1: mean |p - 1/2| of one cell for zero-mean Gaussian mismatch."""
    return np.arctan(mnr) / np.pi


def H_closed(mnr, n):
    """Eq. 1, 2, 5: entropy of the XOR of n cells of mean bias arctan(MNR)/pi."""
    return h2(0.5 + 0.5 * (2 * eps_closed(mnr)) ** np.asarray(n, dtype=float))


def bank_stats(dm, sigma_n, target):
    """dm: banks x nmax balance skews. For every N (prefixes of each bank's cells):
    mean entropy, 1st percentile, yield, mean and 1st-percentile min-entropy."""
    p = stats.norm.cdf(-dm / sigma_n)
    t = 1.0 - 2.0 * p                       # 2 (1/2 - p), the cell's signed bias x 2
    # |d_N| = 1/2 prod |t_i|, in logs for the long products
    logabs = np.cumsum(np.log(np.clip(np.abs(t), 1e-300, None)), axis=1)
    d = 0.5 * np.exp(logabs)
    H = h2(0.5 + d)
    Hmin = -np.log2(0.5 + d)
    return {
        "dmean": d.mean(axis=0),
        "eps1": float(np.abs(p[:, 0] - 0.5).mean()),
        "mean": H.mean(axis=0),
        "p01": np.percentile(H, 1, axis=0),
        "yield": (H >= target).mean(axis=0),
        "hmin_mean": Hmin.mean(axis=0),
        "hmin_p01": np.percentile(Hmin, 1, axis=0),
        "det_frac": float((np.abs(p[:, 0] - 0.5) > 0.49).mean()),
    }


def smallest(ok):
    idx = np.nonzero(ok)[0]
    return int(idx[0] + 1) if idx.size else -1


def n_required(ns):
    """The N a bank needs when it must meet every criterion in ns: the largest
    of them; -1 (not reached within nmax) when any of them is -1."""
    ns = [int(x) for x in ns]
    if not ns or any(x == 0 or x < -1 for x in ns):
        die(f"n_required: not an N or -1: {ns}")
    return -1 if -1 in ns else max(ns)


def fit_curve(n, H):
    """Fit H(N) = h(1/2 + r^N / 2): one parameter r, the effective 2|eps|."""
    sel = H < 0.9999999
    if sel.sum() < 2:
        sel = np.ones_like(H, dtype=bool)

    def res(r):
        return h2(0.5 + 0.5 * r[0] ** n[sel]) - H[sel]

    f = optimize.least_squares(res, [0.9], bounds=([1e-6], [1 - 1e-12]))
    r = float(f.x[0])
    rms = float(np.sqrt(np.mean(f.fun ** 2)))
    return r, math.tan(math.pi * r / 2), rms


def analyse(r, target, nmax, banks, seed, tol, n_bank):
    rng = np.random.default_rng(seed)
    n = np.arange(1, nmax + 1)
    out = {}
    Hc = H_closed(r["mnr"], n)
    g = bank_stats(rng.normal(r["mean"], r["Sigma"], (banks, nmax)), r["sigma_n"], target)
    b = bank_stats(rng.choice(r["samples"], (banks, nmax), replace=True), r["sigma_n"], target)
    out["N_closed"] = smallest(Hc >= target)
    out["N_closed_lo"] = smallest(H_closed(r["mnr_lo"], n) >= target)
    out["N_closed_hi"] = smallest(H_closed(r["mnr_hi"], n) >= target)
    out["N_gauss"] = smallest(g["mean"] >= target)
    out["N_mean"] = smallest(b["mean"] >= target)
    out["N_yield99"] = smallest(b["yield"] >= 0.99)
    out["N_yield99_gauss"] = smallest(g["yield"] >= 0.99)
    # the bank-size criterion of the spec (bank.criterion yield99): 99 % of banks at
    # or above the target by both recomputes; -1 when not reached within nmax
    out["N_req"] = n_required((out["N_yield99"], out["N_yield99_gauss"]))
    out["nmax"] = int(nmax)
    # Lemma 1 and the mean bias of the XOR, recomputed against the closed form
    out["eps1_gauss"] = g["eps1"]
    out["eps1_closed"] = float(eps_closed(r["mnr"]))
    diff = np.abs(Hc - b["mean"])
    out["closed_vs_recompute_max"] = float(diff.max())
    out["disagree"] = int(diff.max() > tol)
    rr, mnr_eff, rms = fit_curve(n.astype(float), b["mean"])
    out["fit_r"], out["fit_mnr_eff"], out["fit_rms"] = rr, mnr_eff, rms
    out["det_frac"] = b["det_frac"]
    out["det_frac_closed"] = float(2 * stats.norm.sf(stats.norm.ppf(0.99) * r["sigma_n"] / r["Sigma"]))
    if n_bank:
        k = n_bank - 1
        if k >= nmax:
            die(f"--n-bank {n_bank} above --nmax {nmax}")
        out["bank_N"] = n_bank
        out["bank_H_closed"] = float(Hc[k])
        out["bank_H_mean"] = float(b["mean"][k])
        out["bank_H_p01"] = float(min(b["p01"][k], g["p01"][k]))
        out["bank_yield"] = float(min(b["yield"][k], g["yield"][k]))
        out["bank_H_mean_gauss"] = float(g["mean"][k])
        out["bank_hmin_mean"] = float(b["hmin_mean"][k])
        out["bank_hmin_p01"] = float(b["hmin_p01"][k])
    curves = {"closed": Hc, "gauss": g["mean"], "mean": b["mean"], "p01": b["p01"],
              "gauss_p01": g["p01"], "gauss_yield": g["yield"],
              "dmean_gauss": g["dmean"], "dmean_closed": 0.5 * (2 * eps_closed(r["mnr"])) ** n,
              "yield": b["yield"], "hmin_mean": b["hmin_mean"], "hmin_p01": b["hmin_p01"]}
    return out, curves


def table(a):
    res_dir = pathlib.Path(a.results)
    files = sorted(p for p in res_dir.glob("*.tcl") if p.name != "pairs.tcl")
    if not files:
        die(f"no results files in {res_dir}")
    out_dir = pathlib.Path(a.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    lines, clines, plots = [], [], {}
    for f in files:
        r = read_result(f)
        nb = a.n_bank if (a.topology in (None, r["cell"])) else 0
        o, c = analyse(r, a.target, a.nmax, a.banks, a.seed, a.tol, nb)
        tag = f"{r['cell']} {r['corner']} {r['temp']}"
        for k, v in o.items():
            lines.append(f"{tag} {k} {v:.6g}" if isinstance(v, float) else f"{tag} {k} {v}")
        for k, v in c.items():
            clines.append(f"{tag} {k} " + " ".join(f"{x:.6g}" for x in v))
        plots.setdefault((r["corner"], r["temp"]), []).append((r, c, o))
        flag = "  DISAGREE" if o["disagree"] else ""
        print(f"{r['cell']:5s} {r['corner']}/{r['temp']:>4s}  MNR {r['mnr']:5.1f}  N closed {o['N_closed']:3d} "
              f"({o['N_closed_lo']}..{o['N_closed_hi']})  recomputed mean {o['N_mean']:3d} (Gaussian {o['N_gauss']})  "
              f"99% yield {o['N_yield99']:3d} (Gaussian {o['N_yield99_gauss']})  |closed - recompute| <= {o['closed_vs_recompute_max']:.4f}{flag}"
              + (f"  at N={nb}: H {o['bank_H_mean']:.4f}, 1st pct {o['bank_H_p01']:.4f}, yield {o['bank_yield']:.3f}"
                 if nb else ""))
    (out_dir / "entropy.txt").write_text("\n".join(lines) + "\n")
    (out_dir / "curves.txt").write_text("\n".join(clines) + "\n")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return
    for (corner, temp), rows in plots.items():
        fig, ax = plt.subplots(1, 2, figsize=(11, 4))
        n = np.arange(1, a.nmax + 1)
        for (r, c, o), col in zip(rows, ("tab:blue", "tab:red", "tab:green", "tab:purple")):
            ax[0].plot(n, c["mean"], color=col, lw=1.5, label=f"{r['cell']} recomputed mean (MNR {r['mnr']:.1f})")
            ax[0].plot(n, c["closed"], color=col, lw=1, ls="--", label=f"{r['cell']} closed form")
            ax[0].plot(n, c["p01"], color=col, lw=1, ls=":", label=f"{r['cell']} 1st percentile bank")
            ax[1].plot(n, c["yield"], color=col, lw=1.5, label=f"{r['cell']}: N(99 %) = {o['N_yield99']}")
        ax[0].axhline(a.target, color="0.5", lw=0.8)
        ax[0].set_ylim(0.5, 1.005)
        ax[0].set_xlabel("N (cells XORed)")
        ax[0].set_ylabel("Shannon entropy per output (bit)")
        ax[0].set_title(f"Entropy against N, {corner}/{temp} C", fontsize=9)
        ax[0].legend(fontsize=6)
        ax[1].axhline(0.99, color="0.5", lw=0.8)
        ax[1].set_xlabel("N")
        ax[1].set_ylabel(f"fraction of banks with H >= {a.target}")
        ax[1].set_title(f"Yield over {a.banks} banks", fontsize=9)
        ax[1].legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(out_dir / f"entropy_{corner}_{temp}.png", dpi=100)
        plt.close(fig)


def bits(a):
    r = read_result(a.results_file)
    rng = np.random.default_rng(a.seed)
    dm = rng.choice(r["samples"], a.N, replace=True)
    p = stats.norm.cdf(-dm / r["sigma_n"])
    out = np.zeros(a.count, dtype=np.uint8)
    chunk = 1 << 20
    for s in range(0, a.count, chunk):
        m = min(chunk, a.count - s)
        q = rng.random((m, a.N)) < p
        out[s:s + m] = (q.sum(axis=1) & 1).astype(np.uint8)
    pathlib.Path(a.out).write_bytes(out.tobytes())
    d = 0.5 * np.prod(1 - 2 * p)
    print(f"wrote {a.count} bits to {a.out}: bank of {a.N} {r['cell']} cells at {r['corner']}/{r['temp']}, "
          f"predicted P(1) = {0.5 - d:.6f}, measured {out.mean():.6f}")


def nreq(a):
    """The N a zero-mean Gaussian mismatch of the given MNR needs: the smallest N
    whose mean entropy, and whose 99 % of banks, reach the target."""
    rng = np.random.default_rng(a.seed)
    g = bank_stats(rng.normal(0.0, a.mnr, (a.banks, a.nmax)), 1.0, a.target)
    print(f"N_mean {smallest(g['mean'] >= a.target)}")
    print(f"N_yield99 {smallest(g['yield'] >= 0.99)}")
    print(f"nmax {a.nmax}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    t = sub.add_parser("table")
    t.add_argument("results")
    t.add_argument("out")
    t.add_argument("--target", type=float, default=0.99)
    t.add_argument("--nmax", type=int, default=160)
    t.add_argument("--banks", type=int, default=20000)
    t.add_argument("--seed", type=int, default=1)
    t.add_argument("--tol", type=float, default=0.01)
    t.add_argument("--n-bank", type=int, default=0)
    t.add_argument("--topology", default=None)
    b = sub.add_parser("bits")
    b.add_argument("results_file")
    b.add_argument("N", type=int)
    b.add_argument("count", type=int)
    b.add_argument("out")
    b.add_argument("--seed", type=int, default=1)
    q = sub.add_parser("nreq")
    q.add_argument("mnr", type=float)
    q.add_argument("--target", type=float, default=0.99)
    q.add_argument("--nmax", type=int, default=160)
    q.add_argument("--banks", type=int, default=20000)
    q.add_argument("--seed", type=int, default=1)
    a = ap.parse_args()
    if a.cmd == "nreq":
        if not (a.mnr > 0 and math.isfinite(a.mnr)):
            die("MNR must be a positive number")
        nreq(a)
    elif a.cmd == "table":
        if not 0 < a.target < 1:
            die("--target must be between 0 and 1")
        if a.nmax < 1 or a.banks < 100:
            die("--nmax must be >= 1 and --banks >= 100")
        table(a)
    else:
        if a.N < 1 or a.count < 1:
            die("N and COUNT must be positive")
        bits(a)


if __name__ == "__main__":
    main()
