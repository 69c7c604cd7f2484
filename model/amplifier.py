# ============================================================================
# amplifier.py
# Sense-amplifier offset, trim and decision noise
# ============================================================================

import json
import pathlib

import numpy as np

PARAMETERS = pathlib.Path(__file__).with_name("parameters_typ.json")

MAGNITUDE_CODES = 16    # four magnitude bits


# ----------------------------------------------------------------------------
# Trim transfer
# ----------------------------------------------------------------------------
def trim_shift_mv(sign_p, magnitude, half_p, half_n, lsb_mv):
    """Shift of the input-referred offset by the trim.

    A positive offset makes the amplifier decide 1 with equal inputs. The
    p-side trim (sign_p high) pulls it down by one LSB a magnitude code, the
    n-side trim pushes it up, and each half unit moves it half an LSB the
    same way as a full unit on its side.
    """
    magnitude = np.asarray(magnitude)
    sign = np.where(np.asarray(sign_p, dtype=bool), 1.0, -1.0)
    full = np.where(magnitude > 0, -sign * magnitude, 0.0)
    half = -0.5 * np.asarray(half_p, dtype=float) + 0.5 * np.asarray(half_n, dtype=float)
    return lsb_mv * (full + half)


def ideal_code(offset_mv, lsb_mv):
    """Signed code of the round-to-nearest search, positive for trim_p."""
    code = np.sign(offset_mv) * np.floor(np.abs(offset_mv) / lsb_mv + 0.5)
    return np.clip(code, -(MAGNITUDE_CODES - 1), MAGNITUDE_CODES - 1).astype(int)


# ----------------------------------------------------------------------------
# Population
# ----------------------------------------------------------------------------
def load_parameters(path=PARAMETERS):
    """Model parameters at typical, from the model bench's block simulations."""
    with open(path) as handle:
        return json.load(handle)


def draw_offsets(seed, count, sigma_mv):
    """Input-referred offsets of count amplifiers, Gaussian, fixed seed."""
    return np.random.default_rng(seed).normal(0.0, sigma_mv, count)


def decide(offset_mv, noise_mv, rng):
    """Decision with equal inputs: 1 where offset plus noise is positive."""
    offset_mv = np.asarray(offset_mv, dtype=float)
    return (offset_mv + rng.normal(0.0, noise_mv, offset_mv.shape) > 0).astype(int)


# ----------------------------------------------------------------------------
# Offset spread
# ----------------------------------------------------------------------------
def offset_sigma_mv(spread):
    """Input-referred offset spread of one amplifier, first order.

    Each pair contributes its two devices' threshold spread, referred to the
    input through the ratio of its transconductance to the input pair's:

        sigma_os^2 = 2 sigma_in^2 + 2 (gm_n/gm_in)^2 sigma_n^2 + 2 (gm_p/gm_in)^2 sigma_p^2

    spread maps input, n_latch and p_latch to sigma_vt (V) and gm (S)."""
    gm_in = spread["input"]["gm"]
    total = 0.0
    for name in ("input", "n_latch", "p_latch"):
        ratio = spread[name]["gm"] / gm_in
        total += 2.0 * (ratio * spread[name]["sigma_vt"]) ** 2
    return 1e3 * float(np.sqrt(total))


# ----------------------------------------------------------------------------
# Trim step
# ----------------------------------------------------------------------------
def lsb_mv(unit_capacitance, node_capacitance, current_per_gm):
    """Offset step of one trim unit, first order.

    In the integration each side's branch current, I/2 +- gm dv/2, discharges
    the input pair's drain and then the latch node above it, so a unit dC on
    one latch node balances an input of dv = (dC / C) (I_D / gm), with C the
    two nodes' capacitance together."""
    return 1e3 * unit_capacitance / node_capacitance * current_per_gm


# ----------------------------------------------------------------------------
# Decision noise
# ----------------------------------------------------------------------------
def noise_mv(frequency, density, integration_time, white_from=1e9):
    """RMS input noise of one decision, an estimate.

    The input pair integrates its current over the integration time, which
    passes white noise through a bandwidth of 1 / (2 T). The white level is
    the mean density above white_from, from .noise of the pair at its bias,
    since ngspice has no noise analysis of a clocked circuit."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    white = density[frequency >= white_from]
    if white.size == 0:
        raise ValueError("the noise sweep does not reach the white region")
    level = float(np.sqrt(np.mean(white ** 2)))
    return 1e3 * level * np.sqrt(1.0 / (2.0 * integration_time))
