"""Model parameters from block simulations."""

import math

import numpy as np

from model.law import Converter, GainCell, InputPair, Noise, Transconductor


class ModelError(Exception):
    pass


def _checked(*arrays):
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise ModelError("columns of unequal length")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ModelError("nan or inf in a block table")


def fit_transconductor(x, current, half_span, limit_share=0.02, full_scale=1e-6):
    """Gm and offset over the span; the control limits where I_i leaves that line by limit_share of I_C."""
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    _checked(x, current)
    if np.any(np.diff(x) <= 0):
        raise ModelError("control sweep does not rise step by step")
    span = np.abs(x) <= half_span + 1e-9
    if np.count_nonzero(span) < 5 or x[0] > -half_span + 1e-9 or x[-1] < half_span - 1e-9:
        raise ModelError("the control sweep does not cover the span")
    gm, intercept = np.polyfit(x[span], current[span], 1)
    if gm <= 0:
        raise ModelError(f"Gm of {gm:.3g} S is not positive")
    offset = -intercept / gm

    # widen from the centre while the line holds
    departure = np.abs(current - gm * (x - offset)) > limit_share * full_scale
    centre = int(np.argmin(np.abs(x)))
    if departure[centre]:
        raise ModelError("I_i leaves its line at the centre of the span")
    upper = centre
    while upper + 1 < len(x) and not departure[upper + 1]:
        upper += 1
    lower = centre
    while lower > 0 and not departure[lower - 1]:
        lower -= 1
    return Transconductor(gm=float(gm), offset=float(offset), low=float(x[lower]), high=float(x[upper]))


def fit_converter(ii, master, difference, ic, window):
    """Squarer constants from S_AB - S_CD against I_i, and the master's copy error, inside window (low, high)."""
    ii = np.asarray(ii, dtype=float)
    master = np.asarray(master, dtype=float)
    difference = np.asarray(difference, dtype=float)
    _checked(ii, master, difference)
    inside = (ii >= window[0] - 1e-12) & (ii <= window[1] + 1e-12)
    if np.count_nonzero(inside) < 6:
        raise ModelError("fewer than 6 converter points inside the window")
    if np.any(difference[inside] <= 0) or np.any(master[inside] <= 0):
        raise ModelError("converter current is not positive inside the window")

    # cubic in I_i, then back to G, alpha, beta and I_theta
    c3, c2, c1, c0 = np.polyfit(ii[inside], difference[inside], 3)
    if c3 == 0:
        raise ModelError("no cubic term")
    ratio = c2 / c3
    discriminant = 4 * ratio ** 2 - 12 * c1 / c3
    if discriminant < 0:
        raise ModelError("the converter law has no squarer form")
    roots = [(2 * ratio + sign * math.sqrt(discriminant)) / 6 for sign in (1, -1)]
    bias = min(roots, key=lambda root: abs(root / ic - 1))
    theta = ratio - 3 * bias
    g = 1 / (4 * c3 * theta)
    fixed = 4 * g * c0 - bias ** 2 * (1 + bias / theta)
    beta = _root_of_cubic_square(fixed, theta, ic)
    copy_slope, copy = np.polyfit(ii[inside], master[inside] / difference[inside] - 1, 1)
    return Converter(ic=ic, g=float(g), alpha=float(bias / ic), beta=float(beta / ic), theta=float(theta),
                     copy=float(copy), copy_slope=float(copy_slope))


def _root_of_cubic_square(value, theta, ic):
    """The input I with I^2 (1 + I/I_theta) = value, nearest I_C."""
    if value <= 0:
        raise ModelError("squarer B's term is not positive")
    roots = np.roots([1 / theta, 1, 0, -value])
    real = [root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
    if not real:
        raise ModelError("squarer B's input has no positive root")
    return min(real, key=lambda root: abs(root / ic - 1))


def fit_cell(tail, gain_db):
    """Gain against the tail's master current as a quadratic in 20 log10(I/I_0), I_0 the range's geometric mean."""
    tail = np.asarray(tail, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    _checked(tail, gain_db)
    if len(tail) < 5:
        raise ModelError("fewer than 5 gain points")
    if np.any(tail <= 0):
        raise ModelError("tail current is not positive")
    if np.any(np.diff(tail) <= 0):
        raise ModelError("tail current does not rise step by step")
    reference = float(math.exp(np.mean(np.log(tail))))
    level = 20 * np.log10(tail / reference)
    bend, slope, gain0 = np.polyfit(level, gain_db, 2)
    return GainCell(reference=reference, gain0=float(gain0), slope=float(slope), bend=float(bend))


def fit_noise(frequency, density, low=100.0, high=10e3):
    """White level and flicker corner of an input-referred power density over low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _checked(frequency, density)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise ModelError("fewer than 4 noise points in the band")
    if np.any(density[band] <= 0):
        raise ModelError("noise density is not positive")

    # S = S_w + S_w f_c / f, weighted so that each point counts by its relative error
    design = np.column_stack([np.ones(np.count_nonzero(band)), 1 / frequency[band]]) / density[band][:, None]
    white, flicker = np.linalg.lstsq(design, np.ones(np.count_nonzero(band)), rcond=None)[0]
    if white <= 0:
        raise ModelError("white noise level is not positive")
    return Noise(white=float(white), corner=float(max(flicker, 0.0) / white))


def fit_input_pair(v_in, v_out, reach=0.7):
    """Linear input and weak-inversion share of a cell from its DC transfer, where the output is under reach
    of its largest swing; returns the pair, the small-signal gain and the largest error as a share of the swing."""
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    _checked(v_in, v_out)
    if np.any(np.diff(v_in) <= 0):
        raise ModelError("input sweep does not rise step by step")
    if v_in[0] >= 0 or v_in[-1] <= 0:
        raise ModelError("input sweep does not cross zero")
    swing = v_out - np.interp(0.0, v_in, v_out)
    near = np.abs(v_in) <= 0.0201
    if np.count_nonzero(near) < 3:
        raise ModelError("too few points near zero input")
    gain = np.polyfit(v_in[near], swing[near], 1)[0]
    if gain <= 0:
        raise ModelError("the cell inverts")
    inside = np.abs(swing) <= reach * np.max(np.abs(swing))

    # search in input terms, where the law is explicit
    best = None
    for width in np.linspace(0.02, 1.5, 297):
        imbalance = swing[inside] / (gain * width)
        if np.max(np.abs(imbalance)) >= 1:
            continue
        for share in np.linspace(0.0, 1.0, 201):
            predicted = width * ((1 - share) * imbalance + share * np.arctanh(imbalance))
            error = np.max(np.abs(predicted - v_in[inside]))
            if best is None or error < best[0]:
                best = (error, width, share)
    if best is None:
        raise ModelError("no input pair law reaches the measured swing")
    _, width, share = best
    pair = InputPair(width=float(width), share=float(share))
    error = np.max(np.abs(pair.output(v_in[inside], gain) - swing[inside]))
    return pair, float(gain), float(error / np.max(np.abs(swing)))
