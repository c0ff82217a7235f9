# ============================================================================
# kernel.py    Third-order symbol kernel of the chain
# ============================================================================
"""The part of the summing node's samples that superposed pulses cannot hold.

The delay cells' output pairs compress and their delay moves with the swing,
so a sample departs from the superposed pulses by terms of third order in
the symbols around it. With a_(n-i) the symbols at lags i = -1..2 of sample n,

    y_n = sum_i c_i a_(n-i) + b + sum_m k_m f_m(a_(n+1), a_n, a_(n-1), a_(n-2))

where c_i are the pulses' cursors and the features f_m are

    a_i^3 - (41/5) a_i          for each lag i
    (a_i^2 - 5) a_j             for each pair of lags i != j
    a_i a_j a_k                 for each triple of lags i < j < k

On equiprobable independent PAM4 symbols (E[a^2] = 5, E[a^4] = 41) each
feature is uncorrelated with every symbol alone, so the kernel k leaves the
cursors to the pulses. It is fitted by least squares to a record of the
chain on a sequence other than the one it predicts, less the pulses' own
samples of that sequence. A linear correction and an offset are fitted with
it, to keep what the pulses miss out of k, and then dropped.
"""

import itertools
from dataclasses import dataclass

import numpy as np

from model import measure

LAGS          = (-1, 0, 1, 2)   # symbols of a sample's kernel, -1 the next one
SECOND_MOMENT = 5.0             # E[a^2] of equiprobable PAM4 units
FOURTH_RATIO  = 41.0 / 5.0      # E[a^4] / E[a^2]


def terms(lags=LAGS):
    """Names of the features, in the order of the kernel's coefficients."""
    lags = tuple(lags)
    names = [f"a{i}^3" for i in lags]
    names += [f"a{i}^2*a{j}" for i in lags for j in lags if i != j]
    names += [f"a{i}*a{j}*a{k}" for i, j, k in itertools.combinations(lags, 3)]
    return names


def features(symbols, indices, lags=LAGS):
    """Feature matrix, one row a sample n = indices[j], one column a term."""
    lags = tuple(lags)
    near = dict(zip(lags, measure.lagged(symbols, indices, lags).T))
    columns  = [near[i] ** 3 - FOURTH_RATIO * near[i] for i in lags]
    columns += [(near[i] ** 2 - SECOND_MOMENT) * near[j] for i in lags for j in lags if i != j]
    columns += [near[i] * near[j] * near[k] for i, j, k in itertools.combinations(lags, 3)]
    return np.array(columns).T


@dataclass(frozen=True)
class Kernel:
    lags:         tuple
    coefficients: np.ndarray    # volts, one a term
    fit_rms:      float         # volts the fit leaves of its own record
    samples:      int           # samples fitted

    def apply(self, symbols, indices):
        """Third-order part of the samples at symbols[indices]."""
        return features(symbols, indices, self.lags) @ self.coefficients


def fit(samples, linear, indices, symbols, lags=LAGS):
    """Kernel of a record's samples at symbols[indices], less the pulses' samples `linear`."""
    samples = measure.finite(samples, "samples")
    linear  = measure.finite(linear, "linear")
    lags    = tuple(lags)
    if samples.size != linear.size:
        raise ValueError(f"{samples.size} samples against {linear.size} from the pulses")
    nonlinear = features(symbols, indices, lags)
    correction = measure.lagged(symbols, indices, range(-measure.FIT_PRE, measure.FIT_POST + 1))
    if correction.shape[0] != samples.size:
        raise ValueError(f"{samples.size} samples for {correction.shape[0]} indices")
    matrix = np.hstack([nonlinear, correction, np.ones((samples.size, 1))])
    unknowns = matrix.shape[1]
    if samples.size < 4 * unknowns or np.linalg.matrix_rank(matrix) < unknowns:
        raise ValueError(f"{samples.size} samples cannot fix {unknowns} unknowns; "
                         f"the record needs at least {4 * unknowns} symbols of every kind")
    difference = samples - linear
    solution, *_ = np.linalg.lstsq(matrix, difference, rcond=None)
    left = difference - matrix @ solution
    return Kernel(lags, solution[:nonlinear.shape[1]], float(np.sqrt(np.mean(left ** 2))),
                  int(samples.size))
