"""Suklat comparator model."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats

VOTES = 5
BITS = 8
# kit mismatch coefficients of sg13_lv_nmos (sg13g2_moslv_mismatch.lib): Vth in V um, beta in um
AVT_NMOS = 3.9e-3
ABETA_NMOS = 0.005


class ModelError(Exception):
    pass


@dataclass
class Range:
    """Parameters of one range, each taken from a block simulation at one corner."""

    tau: float            # regeneration time constant, s
    t_int: float          # clock and integration time, s
    g_int: float          # integration gain of the latch, from its input to the regenerating nodes
    gain: float           # preamplifier gain
    swing: float          # regeneration swing to a full output, V
    noise: float          # input-referred noise, V rms
    lsb: float            # input-referred DAC unit step, V
    unit_gm_id: float     # gm/Id of a DAC unit, 1/V
    sigma_pair: float     # preamplifier pair offset, V rms
    sigma_latch: float    # latch pair offset at the latch input, V rms
    sigma_unit_vt: float  # Vth sigma of one DAC unit, V
    sigma_unit_beta: float
    memory: float = 0.0          # threshold after runs of 0 less after runs of 1, V
    cal_shift: float = 0.0       # threshold in use less at the calibration's clock, V, without mismatch
    cal_shift_gain: float = 0.0  # the same per volt of the latch's input-referred offset


# delay
def delay(vin, rng):
    """Clock edge to full output: integration, then regeneration from the integrated input."""
    integrated = rng.g_int * rng.gain * np.abs(vin)
    with np.errstate(divide="ignore"):
        regeneration = rng.tau * np.log(rng.swing / integrated)
    return rng.t_int + np.maximum(regeneration, 0.0)


def fit_regeneration(dv, t):
    """Time constant and intercept of t = a - tau ln(dv), least squares."""
    dv, t = np.asarray(dv, float), np.asarray(t, float)
    if len(dv) < 3 or np.any(dv <= 0) or not np.all(np.isfinite(t)):
        raise ModelError("the fit needs three or more positive inputs with finite delays")
    slope, intercept = np.polyfit(np.log(dv), t, 1)
    tau = -slope
    if tau <= 0:
        raise ModelError(f"delay does not fall with the input (tau {tau:.3g} s)")
    return tau, intercept


def integration_gain(tau, intercept, t_int, swing):
    """Gain that puts the fitted line on t_int + tau ln(swing / (g dv))."""
    return swing * math.exp((t_int - intercept) / tau)


# metastability
def log10_p_delay_over(limit, rng, full_scale=0.5):
    """Decimal logarithm of the probability that the delay exceeds limit, input uniform over +-full_scale.

    The delay exceeds limit only inside the input window where the regeneration
    needs longer than limit less the integration time.
    """
    if limit <= rng.t_int:
        return 0.0
    log_window = math.log(rng.swing / (rng.g_int * rng.gain)) - (limit - rng.t_int) / rng.tau
    return min(0.0, (log_window - math.log(full_scale)) / math.log(10))


# decision errors
def majority_error(p_single, votes=VOTES):
    """Probability that a majority of votes is wrong when each is wrong with p_single."""
    need = votes // 2 + 1
    return float(stats.binom.sf(need - 1, votes, p_single))


def log10_decision_error(vin, noise, votes=VOTES):
    """Decimal logarithm of the majority's error rate for an input vin in Gaussian noise."""
    if noise <= 0:
        raise ModelError("noise must be positive")
    log_p = stats.norm.logsf(vin / noise)
    need = votes // 2 + 1
    terms = [math.log(math.comb(votes, k)) + k * log_p + (votes - k) * math.log1p(-math.exp(log_p))
             for k in range(need, votes + 1)]
    return float(np.logaddexp.reduce(terms) / math.log(10))


# trim search
def majority(decide, votes=VOTES):
    """Majority of votes decisions; decide() returns one boolean array a call."""
    count = sum(decide().astype(int) for _ in range(votes))
    return count > votes // 2


def trim_search(threshold, noise, rng_draw, count, votes=VOTES):
    """The trim logic's search with the inputs shorted, for count parts at once.

    threshold(side, magnitude) gives each part's threshold in V. A side bit first,
    then eight magnitude bits from the top, each by a majority of votes.
    Returns side and magnitude arrays.
    """
    side = np.zeros(count, dtype=int)
    magnitude = np.zeros(count, dtype=int)

    def decide():
        level = threshold(side, magnitude)
        return rng_draw.normal(0.0, noise, count) > level

    # choose the side
    sign_zero = majority(decide, votes)
    side = np.where(sign_zero, 0, 1)

    # search the magnitude
    for bit in range(BITS - 1, -1, -1):
        magnitude = magnitude | (1 << bit)
        turned = majority(decide, votes) != sign_zero
        magnitude = np.where(turned, magnitude & ~(1 << bit), magnitude)
    return side, magnitude


# mismatch draws
def draw_parts(ranges, count, rng_draw):
    """Offset and DAC bit weights of count parts in every range.

    The preamplifier pair and the DAC units are the same devices in every range, so
    their draws are shared; the latch's offset reaches the input through each range's
    own gain.
    """
    units = 2 ** BITS - 1
    pair = rng_draw.normal(0.0, 1.0, count)
    latch = rng_draw.normal(0.0, 1.0, count)
    vt = rng_draw.normal(0.0, 1.0, (count, units))
    beta = rng_draw.normal(0.0, 1.0, (count, units))
    parts = {}
    for name, rng in ranges.items():
        latch_input = rng.sigma_latch * latch / rng.gain
        offset = rng.sigma_pair * pair + latch_input
        weights = bit_weights(vt * rng.sigma_unit_vt, beta * rng.sigma_unit_beta, rng)
        parts[name] = offset, weights, latch_input
    return parts


def bit_weights(vt, beta, rng):
    """Current of each bit in units: bit k holds 2**k units, drawn apart."""
    error = rng.unit_gm_id * vt + beta
    weights = np.empty((vt.shape[0], BITS))
    start = 0
    for bit in range(BITS):
        size = 2 ** bit
        weights[:, bit] = size + error[:, start:start + size].sum(axis=1)
        start += size
    return weights


def make_threshold(offset, weights, lsb):
    """Threshold of each part at a code: side 1 lowers it, side 0 raises it."""
    def threshold(side, magnitude):
        bits = (magnitude[:, None] >> np.arange(BITS)) & 1
        shift = lsb * (bits * weights).sum(axis=1)
        return offset - np.where(side == 1, shift, -shift)
    return threshold


def residual_in_use(residual, latch_input, rng):
    """Trimmed threshold as the range sees it in use, and the worst after runs of equal decisions.

    The search trims the centre of the threshold at the calibration's clock. In use that centre
    moves by the shift between the two clocks, and runs of equal decisions move the threshold by
    half the memory either way.
    """
    centre = residual + rng.cal_shift + rng.cal_shift_gain * latch_input
    return centre, np.abs(centre) + abs(rng.memory) / 2


def trim_yield(ranges, count, seed, limit=1.5e-3, votes=VOTES):
    """Share of parts trimmed within limit in every range, and each range's residuals in use."""
    rng_draw = np.random.default_rng(seed)
    good = np.ones(count, dtype=bool)
    residuals = {}
    for name, (offset, weights, latch_input) in draw_parts(ranges, count, rng_draw).items():
        rng = ranges[name]
        threshold = make_threshold(offset, weights, rng.lsb)
        side, magnitude = trim_search(threshold, rng.noise, rng_draw, count, votes)
        centre, worst = residual_in_use(threshold(side, magnitude), latch_input, rng)
        residuals[name] = centre
        good &= worst <= limit
    return float(good.mean()), residuals


def pair_sigma(width, length, avt=AVT_NMOS):
    """Offset of a differential pair from the Vth mismatch of its two devices."""
    if width <= 0 or length <= 0:
        raise ModelError("device size must be positive")
    return math.sqrt(2.0) * avt / math.sqrt(width * 1e6 * length * 1e6)


def unit_sigmas(width, length, avt=AVT_NMOS, abeta=ABETA_NMOS):
    """Vth and current-factor sigma of one device."""
    area = width * 1e6 * length * 1e6
    if area <= 0:
        raise ModelError("device size must be positive")
    return avt / math.sqrt(area), abeta / math.sqrt(area)


class Part:
    """One drawn part: its offsets and DAC bits in every range, and noisy decisions."""

    def __init__(self, ranges, seed):
        self.ranges = ranges
        self.rng_draw = np.random.default_rng(seed)
        drawn = draw_parts(ranges, 1, self.rng_draw)
        self.offset = {name: float(offset[0]) for name, (offset, _, _) in drawn.items()}
        self.weights = {name: weights[0] for name, (_, weights, _) in drawn.items()}
        self.thresholds = {name: make_threshold(offset, weights, ranges[name].lsb)
                           for name, (offset, weights, _) in drawn.items()}

    def threshold(self, name, side, magnitude):
        """Threshold in V at a sign-magnitude code."""
        return float(self.thresholds[name](np.array([int(side)]), np.array([int(magnitude)]))[0])

    def decide(self, name, side, magnitude, vin=0.0):
        """One decision, 1 when the input lies above the threshold, with noise."""
        noise = self.rng_draw.normal(0.0, self.ranges[name].noise)
        return int(vin + noise > self.threshold(name, side, magnitude))

    def search(self, name, votes=VOTES):
        """The trim search of this part alone, with its own noise; returns (side, magnitude)."""
        side, magnitude = trim_search(self.thresholds[name], self.ranges[name].noise, self.rng_draw, 1, votes)
        return int(side[0]), int(magnitude[0])
