"""vinlog's conversion as equations: excitation, count law, calibration, decision and output.

Voltages are drops on C_S in volts. A calibration conversion puts VCAL on one unit
of C_S (5 mV of residue) or on all eight (40 mV), so its drop equivalent is VCAL/8
or VCAL. Counts are CLK_CNT periods from the residue transfer to DONE.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

VCAL = 1.1
UNITS = 8
ATTENUATION = 27.5
COUNT_S = 1 / 32e6
COUNT_FULL = 511

UNIT_CURRENT = 100e-9
CURRENTS = tuple(UNIT_CURRENT * 4 ** (4 - c) for c in range(5))
GAINS = (2.0, 10 / 7, 1.0)

WINDOW = (0.2, 1.1)
KEEP = (0.225, 0.975)
OUTPUT = (0.4, 1.2)

# the amplifier's gain error budget, held by its own row; a valid output must stay
# in range with this error either way
AMP_ERROR = 0.0025

# thresholds as the controller holds them, in 1/1024 of (c5 - c40) from c5
FRACTIONS = {'up': 216, 'gain1': 538, 'gain2': 709, 'down': 994}

ADC_BITS = 10
ADC_FULL_SCALE = 1.2


def threshold_drop(name):
    """Drop at which a threshold lies on an ideal logarithmic latch."""
    return VCAL / UNITS * UNITS ** (FRACTIONS[name] / 1024)


def erfc(values):
    return np.vectorize(math.erfc, otypes=[float])(values)


def above(z):
    """Probability that a unit normal exceeds -z, that is Phi(z)."""
    return 0.5 * erfc(-np.asarray(z, dtype=float) / math.sqrt(2))


@dataclass
class Law:
    """count = intercept - slope ln(drop + offset), in CLK_CNT periods."""
    intercept: float
    slope: float
    offset: float

    def count(self, drop):
        return self.intercept - self.slope * np.log(np.asarray(drop, dtype=float) + self.offset)

    def sigma(self, drop, noise):
        """Count spread for a drop-referred noise."""
        return self.slope * noise / (np.asarray(drop, dtype=float) + self.offset)


def fit_law(drops, counts):
    """Least squares in all three parameters; the offset is searched, the rest is linear."""
    drops = np.asarray(drops, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if len(drops) < 3 or len(drops) != len(counts):
        raise ValueError('the law needs three or more points')
    if np.any(np.diff(counts[np.argsort(drops)]) >= 0):
        raise ValueError('counts do not fall as the drop grows')

    def solve(offset):
        design = np.column_stack([np.ones_like(drops), -np.log(drops + offset)])
        (intercept, slope), *_ = np.linalg.lstsq(design, counts, rcond=None)
        residual = counts - design @ np.array([intercept, slope])
        return float(residual @ residual), intercept, slope

    low, high = -0.9 * drops.min(), drops.min()
    for _ in range(3):
        grid = np.linspace(low, high, 401)
        errors = [solve(offset)[0] for offset in grid]
        best = int(np.argmin(errors))
        step = grid[1] - grid[0]
        low, high = max(-0.9 * drops.min(), grid[best] - step), grid[best] + step
    offset = float(grid[best])
    _, intercept, slope = solve(offset)
    if slope <= 0:
        raise ValueError('the fitted slope is not positive')
    return Law(float(intercept), float(slope), offset)


def count_pmf(mean, sigma, phase):
    """Counts of floor(mean + phase + noise), noise normal, as (first count, probabilities).

    The counter starts on the CLK_CNT edge that launches the transfer, so a die's
    phase is one value for every conversion; saturation reads COUNT_FULL.
    """
    sigma = max(float(sigma), 1e-9)
    centre = mean + phase
    first = max(0, int(math.floor(centre - 8 * sigma)) - 1)
    last = min(COUNT_FULL, int(math.floor(centre + 8 * sigma)) + 1)
    edges = np.arange(first, last + 2, dtype=float)
    at_least = above((centre - edges) / sigma)
    at_least[0] = 1.0 if first == 0 else at_least[0]
    if last == COUNT_FULL:
        at_least[-1] = 0.0
    probabilities = at_least[:-1] - at_least[1:]
    return first, np.clip(probabilities, 0, None)


def startup_sum(first, probabilities, later=None):
    """Sum of four independent conversions, as the controller adds them at start-up;
    later, a (first, probabilities) pair for the last three where they differ."""
    after_first, after = later if later is not None else (first, probabilities)
    total = np.asarray(probabilities, dtype=float)
    for _ in range(3):
        total = np.convolve(total, after)
    return first + 3 * after_first, total


def running_sum(first, probabilities, start, iterations=400):
    """Stationary state of acc <- acc + count - round(acc/4), from a start-up sum."""
    low = 4 * first - 4
    high = 4 * (first + len(probabilities)) + 4
    size = high - low + 1
    state = np.zeros(size)
    origin, weights = start
    for k, weight in enumerate(weights):
        index = min(max(origin + k, low), high) - low
        state[index] += weight
    moves = np.zeros((size, size))
    for index in range(size):
        acc = low + index
        for k, probability in enumerate(probabilities):
            new = acc + first + k - ((acc + 2) >> 2)
            moves[index, min(max(new, low), high) - low] += probability
    for _ in range(iterations):
        state = state @ moves
    return low, state


def threshold(acc5, acc40, fraction):
    """The controller's arithmetic: 11-bit sums, round half up, span clamped at zero."""
    span = max(acc5 - acc40, 0)
    return acc5 - ((span * fraction + 512) >> 10)


def decide(count, thresholds, index):
    """Step (-1 up, +1 down, 0 none) and gain index of one sample."""
    scaled = 4 * count
    if scaled > thresholds['up'] and index != 0:
        step = -1
    elif scaled < thresholds['down'] and index < 4:
        step = 1
    else:
        step = 0
    if scaled > thresholds['gain1']:
        gain = 0
    elif scaled > thresholds['gain2']:
        gain = 1
    else:
        gain = 2
    return step, gain


def is_wrong(drop, step, gain):
    """A wrong sub-range: stays outside the window, steps up from the keep band or
    above it, steps down from the keep band or below it, or marks valid an output
    outside its range."""
    if step < 0:
        return drop >= KEEP[0]
    if step > 0:
        return drop <= KEEP[1]
    if not WINDOW[0] <= drop <= WINDOW[1]:
        return True
    vout = GAINS[gain] * drop
    return not OUTPUT[0] <= vout * (1 - AMP_ERROR) <= vout * (1 + AMP_ERROR) <= OUTPUT[1]


def wrong_codes(drop, index, counts, limits):
    """For each count of an array, whether the decision it gives is wrong; limits
    holds arrays of the four thresholds, one value for each calibration state."""
    scaled = 4 * counts[None, :]
    up = (scaled > limits['up'][:, None]) & (index != 0)
    down = ~up & (scaled < limits['down'][:, None]) & (index < 4)
    gain = np.where(scaled > limits['gain1'][:, None], 0, np.where(scaled > limits['gain2'][:, None], 1, 2))
    keep = ~up & ~down
    wrong = (up & (drop >= KEEP[0])) | (down & (drop <= KEEP[1]))
    if not WINDOW[0] <= drop <= WINDOW[1]:
        return wrong | keep
    for value, factor in enumerate(GAINS):
        vout = factor * drop
        if not OUTPUT[0] <= vout * (1 - AMP_ERROR) <= vout * (1 + AMP_ERROR) <= OUTPUT[1]:
            wrong |= keep & (gain == value)
    return wrong


def adc_reading(vout):
    """An ideal ADC's reconstruction: the middle of the code's step."""
    lsb = ADC_FULL_SCALE / 2 ** ADC_BITS
    code = min(max(int(math.floor(vout / lsb)), 0), 2 ** ADC_BITS - 1)
    return (code + 0.5) * lsb


def recovered(resistance, current, index, gain):
    """Sensor resistance as the microcontroller computes it from nominal current and gain."""
    vout = GAINS[gain] * current * resistance
    return adc_reading(vout) / (GAINS[gain] * CURRENTS[index])


@dataclass
class Die:
    """One die at one corner: its sample-path law, calibration counts, drop-referred
    noise and currents. count5 is a 5 mV conversion after idle, as the first at
    start-up and every background one; count5_after40 one that follows a 40 mV
    conversion, as the other three at start-up (count5 where not given)."""
    law: Law
    count5: float
    count40: float
    noise: float
    currents: tuple
    phases: int = 32
    floor: float = 1e-15
    count5_after40: float = None

    def p_wrong(self, resistance, index):
        """Probability of a wrong sub-range for one sample of a sensor."""
        return self.p_wrong_drop(self.currents[index] * resistance, index)

    def p_wrong_drop(self, drop, index):
        """Probability of a wrong sub-range for one sample of a drop at current index,
        at the die's worst CLK_CNT phase, start-up or running calibration."""
        mean = float(self.law.count(drop))
        sigma = float(self.law.sigma(drop, self.noise))
        worst = 0.0
        for phase in (np.arange(self.phases) + 0.5) / self.phases:
            first, weights = count_pmf(mean, sigma, phase)
            for kind in ('startup', 'running'):
                worst = max(worst, self._p_wrong_at(drop, index, first, weights, self.calibration(phase, kind)))
        return worst

    def scaled(self, factor):
        """The same die with its noise scaled."""
        return replace(self, noise=self.noise * factor)

    def calibration(self, phase, kind):
        """Distributions of the 5 and 40 mV sums, kept for every case of the sweep."""
        cache = self.__dict__.setdefault('_sums', {})
        key = (float(phase), kind, self.count5, self.count5_after40, self.count40, self.noise)
        if key not in cache:
            after40 = self.count5 if self.count5_after40 is None else self.count5_after40
            sums = []
            for count, later, drop in ((self.count5, after40, VCAL / UNITS), (self.count40, self.count40, VCAL)):
                sigma = float(self.law.sigma(drop, self.noise))
                first, weights = count_pmf(count, sigma, phase)
                if kind == 'startup':
                    sums.append(startup_sum(first, weights, count_pmf(later, sigma, phase)))
                else:
                    sums.append(running_sum(first, weights, startup_sum(first, weights)))
            cache[key] = sums
        return cache[key]

    def _p_wrong_at(self, drop, index, first, pcount, sums):
        (low5, p5), (low40, p40) = sums
        keep5 = np.nonzero(p5 > self.floor)[0]
        keep40 = np.nonzero(p40 > self.floor)[0]
        acc5 = (low5 + keep5)[:, None] + np.zeros(len(keep40), dtype=int)[None, :]
        acc40 = np.zeros(len(keep5), dtype=int)[:, None] + (low40 + keep40)[None, :]
        weight = (p5[keep5][:, None] * p40[keep40][None, :]).ravel()
        acc5, acc40 = acc5.ravel(), acc40.ravel()
        span = np.maximum(acc5 - acc40, 0)
        limits = {name: acc5 - ((span * fraction + 512) >> 10) for name, fraction in FRACTIONS.items()}
        counts = first + np.arange(len(pcount))
        bad = wrong_codes(drop, index, counts, limits) @ np.asarray(pcount, dtype=float)
        return float(weight @ bad)
