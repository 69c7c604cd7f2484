# ============================================================================
# failure.py
# Read failure probability of one bit
# ============================================================================

import numpy as np
from scipy import integrate
from scipy.stats import norm

FULL_SCALE = 15    # magnitude codes


def read_failure(split_mv, lsb_mv, sigma_mv, noise_mv):
    """Probability that one amplifier decides against a split.

    After the search the residual offset r is uniform within half an LSB,
    except for offsets beyond the trim's range, which keep the excess. A
    decision fails where split + r + n < 0, with n the decision noise:

        P = (1 - p_out) E_r[Q((split + r) / noise)] + p_out Q((split - excess) / noise)

    The excess beyond full scale is bounded by the tail of the offset spread,
    P(|os| > 15.5 LSB + split), which is added as the worst case."""
    half = lsb_mv / 2.0
    inside, _ = integrate.quad(lambda residual: norm.sf((split_mv + residual) / noise_mv) / lsb_mv,
                               -half, half)
    outside = 2.0 * norm.sf((FULL_SCALE + 0.5) * lsb_mv / sigma_mv)
    beyond = 2.0 * norm.sf(((FULL_SCALE + 0.5) * lsb_mv + split_mv) / sigma_mv)
    return float((1.0 - outside) * inside + beyond)


def log10_read_failure(split_mv, lsb_mv, sigma_mv, noise_mv):
    """The same on a log scale, for probabilities below double precision."""
    worst = norm.logsf((split_mv - lsb_mv / 2.0) / noise_mv)
    beyond = np.log(2.0) + norm.logsf(((FULL_SCALE + 0.5) * lsb_mv + split_mv) / sigma_mv)
    return float(np.logaddexp(worst, beyond) / np.log(10.0))
