"""Statistics helper for the rastab benches (numpy, scipy).

usage:
  python model/fit.py probit FILE   lines "knob n k": k of n evaluations gave Q = 1 at knob
  python model/fit.py normal FILE   one sample per line

Prints "key value" lines (read by bench/*.tcl). Confidence intervals are 95 %.

probit: maximum-likelihood fit of P(Q=1 | x) = Phi((x - mu) / sigma); intervals from
  the observed information (the inverse Hessian of the log-likelihood); 'separated 1'
  when no evaluation was ever mixed (then sigma is below the grid step and is not fitted).
normal: mean (t interval), standard deviation (chi-square interval), the Shapiro-Wilk
  normality p-value, skewness and excess kurtosis.
"""
import sys

import numpy as np
from scipy import optimize, stats


def die(msg):
    print(f"fit.py: {msg}", file=sys.stderr)
    sys.exit(2)


def load(path, cols):
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        die(f"cannot read {path}: {e}")
    if d.size == 0 or d.shape[1] != cols:
        die(f"{path}: expected {cols} column(s) of numbers, got shape {d.shape}")
    if not np.all(np.isfinite(d)):
        die(f"{path}: not every value is a finite number")
    return d


def probit(path):
    d = load(path, 3)
    x, n, k = d[:, 0], d[:, 1], d[:, 2]
    if np.any(n <= 0) or np.any(k < 0) or np.any(k > n):
        die(f"{path}: counts must satisfy 0 <= k <= n, n > 0")
    mixed = (k > 0) & (k < n)
    scale = np.ptp(x) if np.ptp(x) > 0 else 1.0
    step = np.min(np.diff(np.unique(x))) if len(np.unique(x)) > 1 else scale

    def separated():
        # the transition lies within about one grid step: sigma is not resolved
        lo = x[k == 0].max() if (k == 0).any() else x.min()
        hi = x[k == n].min() if (k == n).any() else x.max()
        print("separated 1")
        print(f"mu {(lo + hi) / 2:.6e}")
        print(f"sigma_upper {max(abs(hi - lo), step):.6e}")

    if mixed.sum() < 2:
        separated()
        return

    def nll(p):
        mu, ls = p
        z = (x - mu * scale) / (np.exp(ls) * scale)
        lp1 = stats.norm.logcdf(z)
        lp0 = stats.norm.logsf(z)
        return -np.sum(k * lp1 + (n - k) * lp0)

    mu0 = np.sum(x * k) / np.sum(k) / scale if k.sum() > 0 else 0.0
    sig0 = np.log(max(np.std(x[mixed]) if mixed.sum() > 1 else 0.1 * scale, 1e-3 * scale) / scale)
    res = optimize.minimize(nll, [np.median(x[mixed]) / scale, sig0], method="Nelder-Mead",
                            options={"xatol": 1e-10, "fatol": 1e-10, "maxiter": 20000})
    mu, ls = res.x
    # observed information by central differences
    h = 1e-4
    H = np.zeros((2, 2))
    p0 = np.array([mu, ls])
    for i in range(2):
        for j in range(2):
            e_i, e_j = np.eye(2)[i] * h, np.eye(2)[j] * h
            H[i, j] = (nll(p0 + e_i + e_j) - nll(p0 + e_i - e_j)
                       - nll(p0 - e_i + e_j) + nll(p0 - e_i - e_j)) / (4 * h * h)
    try:
        cov = np.linalg.inv(H)
    except np.linalg.LinAlgError:
        die("probit fit: singular information matrix")
    se_mu = np.sqrt(max(cov[0, 0], 0)) * scale
    se_ls = np.sqrt(max(cov[1, 1], 0))
    sigma = np.exp(ls) * scale
    if not (np.isfinite(se_mu) and np.isfinite(se_ls)) or se_ls > 2 or sigma < step / 4:
        # an ill-conditioned fit: the grid does not resolve sigma
        separated()
        return
    zc = stats.norm.ppf(0.975)
    # goodness of fit: Pearson chi-square over the grid points
    p = stats.norm.cdf((x - mu * scale) / sigma)
    with np.errstate(divide="ignore", invalid="ignore"):
        chi = np.where((p > 0) & (p < 1), (k - n * p) ** 2 / (n * p * (1 - p)), 0.0)
    print("separated 0")
    print(f"mu {mu * scale:.6e}")
    print(f"mu_lo {mu * scale - zc * se_mu:.6e}")
    print(f"mu_hi {mu * scale + zc * se_mu:.6e}")
    print(f"sigma {sigma:.6e}")
    print(f"sigma_lo {sigma * np.exp(-zc * se_ls):.6e}")
    print(f"sigma_hi {sigma * np.exp(zc * se_ls):.6e}")
    print(f"chi2 {chi.sum():.4f}")
    print(f"dof {max(len(x) - 2, 1)}")
    print(f"evaluations {int(n.sum())}")


def normal(path):
    d = load(path, 1)[:, 0]
    m = len(d)
    if m < 3:
        die(f"{path}: need at least 3 samples, got {m}")
    mean, sd = d.mean(), d.std(ddof=1)
    t = stats.t.ppf(0.975, m - 1)
    print(f"n {m}")
    print(f"mean {mean:.6e}")
    print(f"mean_lo {mean - t * sd / np.sqrt(m):.6e}")
    print(f"mean_hi {mean + t * sd / np.sqrt(m):.6e}")
    print(f"sigma {sd:.6e}")
    print(f"sigma_lo {sd * np.sqrt((m - 1) / stats.chi2.ppf(0.975, m - 1)):.6e}")
    print(f"sigma_hi {sd * np.sqrt((m - 1) / stats.chi2.ppf(0.025, m - 1)):.6e}")
    print(f"shapiro_p {stats.shapiro(d).pvalue:.4f}")
    print(f"skew {stats.skew(d):.4f}")
    print(f"kurtosis {stats.kurtosis(d):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("probit", "normal"):
        die(__doc__.strip().splitlines()[2])
    {"probit": probit, "normal": normal}[sys.argv[1]](sys.argv[2])
