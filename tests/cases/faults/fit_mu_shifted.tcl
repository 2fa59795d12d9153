# DELIBERATE TEST BUG -- a planted fault for rastab's noise-skew checks, never part of the product.
# It makes the probit fit (model/fit.py) report mu 1.5 sigma above its
# maximum-likelihood value (its interval and sigma left as they were): the
# knob at which the fitted P(Q=1) is Phi(1.5), not one half. A result built
# on it predicts P(Q=1) at the held-out knob values 1.5 sigma_n off, so the
# held-out check of the probit fit must fail it. checks/faults.tcl edits the
# copy of model/fit.py; a test refits the characterization's last stage with
# the copy's fit and runs the copy's held-out check on it.

set fault::edit {model/fit.py {print\(f"mu \{mu \* scale:\.6e\}"\)} {print(f"mu {mu * scale + 1.5 * sigma:.6e}")}}
