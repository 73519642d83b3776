"""Statistical eye from pulse responses: ISI and crosstalk distributions, Gaussian noise, random and dual-Dirac jitter."""

from dataclasses import dataclass, asdict

import numpy as np

from matched_strobe.model.link import UI

PHASES = 250
BIN_V = 0.1e-3
CURSOR_FLOOR_V = 20e-6


@dataclass(frozen=True)
class Impairments:
    noise_mv: float = 1.5
    random_jitter_ps: float = float(np.sqrt(2.0))
    deterministic_jitter_ps: float = 0.0
    ber: float = 1e-12

    def __post_init__(self):
        for name, value in asdict(self).items():
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be a finite non-negative number, not {value!r}")
        if not 0 < self.ber < 0.5:
            raise ValueError(f"ber must lie between 0 and 0.5, not {self.ber!r}")


@dataclass(frozen=True)
class StatisticalEye:
    phases: np.ndarray
    levels: np.ndarray
    ber: np.ndarray
    impairments: Impairments

    def width_ui(self, threshold):
        """Span of phases around the best one where the error rate at `threshold` stays at or below
        the target, in UI. The phases wrap, since the eye repeats every UI."""
        row = self._row(threshold)
        return _open_run(row, self.impairments.ber, PHASES) / PHASES

    def margins(self, threshold, instant):
        """(setup, hold) in seconds: how far the sampling instant can move earlier and later
        before the error rate at `threshold` exceeds the target, with the ends interpolated on
        log BER. An instant outside the open phases is measured against the longest open run, so
        one of the two comes out negative. Both are None when the eye is closed at `threshold`.
        """
        instant = float(instant)
        if not np.isfinite(instant):
            raise ValueError(f"the sampling instant is not finite: {instant!r}")
        row = self._row(threshold)
        target = self.impairments.ber
        inside = row <= target
        if not inside.any():
            return None
        step = UI / PHASES
        position = ((instant - self.phases[0]) / step) % PHASES
        if inside.all():
            return 0.5 * UI, 0.5 * UI
        nearest = int(np.rint(position)) % PHASES
        if inside[nearest]:
            start = nearest
            while inside[(start - 1) % PHASES]:
                start -= 1
        else:
            start = _run_start(inside)
        end = start
        while inside[(end + 1) % PHASES]:
            end += 1
        # unwrap the run next to the instant
        middle = 0.5 * (start + end)
        turns = np.rint((position - middle) / PHASES)
        log = np.log10(np.maximum(row, 1e-300))
        goal = np.log10(target)

        def fraction(inner, outer):
            inner, outer = inner % PHASES, outer % PHASES
            return (goal - log[inner]) / (log[outer] - log[inner]) if log[outer] != log[inner] else 0.0

        left = start - fraction(start, start - 1) + turns * PHASES
        right = end + fraction(end, end + 1) + turns * PHASES
        return float((position - left) * step), float((right - position) * step)

    def centre(self, threshold):
        """Index of the middle phase of the open run at `threshold`, or of the lowest error rate when closed."""
        row = self._row(threshold)
        return _run_middle(row, self.impairments.ber)

    def height_v(self, threshold):
        """Vertical opening at the eye centre, taken at the threshold's own phase."""
        column = self.ber[self.centre(threshold)]
        inside = column <= self.impairments.ber
        start = int(np.argmin(np.abs(self.levels - threshold)))
        if not inside[start]:
            return 0.0
        low = start
        while low > 0 and inside[low - 1]:
            low -= 1
        high = start
        while high < inside.size - 1 and inside[high + 1]:
            high += 1
        return float(self.levels[high] - self.levels[low])

    def best_threshold(self):
        """Middle of the vertical opening at the centre of the eye at its own mid level."""
        column = np.min(self.ber, axis=0)
        open_levels = self.levels[column <= self.impairments.ber]
        if open_levels.size == 0:
            return float(self.levels[np.argmin(column)])
        return float(0.5 * (open_levels[0] + open_levels[-1]))

    def _row(self, threshold):
        if not self.levels[0] <= threshold <= self.levels[-1]:
            raise ValueError(f"threshold {threshold:.4g} V lies outside the eye's levels")
        column = np.searchsorted(self.levels, threshold)
        column = min(max(column, 1), self.levels.size - 1)
        weight = (threshold - self.levels[column - 1]) / (self.levels[column] - self.levels[column - 1])
        return (1 - weight) * self.ber[:, column - 1] + weight * self.ber[:, column]


def _open_run(row, target, period):
    """Length in samples of the longest circular run of row <= target, with the ends interpolated on log BER."""
    inside = row <= target
    if not inside.any():
        return 0.0
    if inside.all():
        return float(period)
    start = _run_start(inside)
    length = 0
    while inside[(start + length) % period]:
        length += 1
    log = np.log10(np.maximum(row, 1e-300))
    goal = np.log10(target)

    def fraction(inner, outer):
        return (goal - log[inner]) / (log[outer] - log[inner]) if log[outer] != log[inner] else 0.0

    left = fraction(start % period, (start - 1) % period)
    right = fraction((start + length - 1) % period, (start + length) % period)
    return float(length - 1 + left + right)


def _run_start(inside):
    """First index of the longest circular run of True."""
    period = inside.size
    best, best_start = -1, 0
    for start in range(period):
        if inside[start] and not inside[start - 1]:
            length = 0
            while inside[(start + length) % period] and length < period:
                length += 1
            if length > best:
                best, best_start = length, start
    return best_start


def _run_middle(row, target):
    inside = row <= target
    if not inside.any() or inside.all():
        return int(np.argmin(row))
    start = _run_start(inside)
    length = 0
    while inside[(start + length) % row.size]:
        length += 1
    return int((start + (length - 1) // 2) % row.size)


def cursors(time, pulse, reference, shift=0.0):
    """Samples of a pulse response one UI apart at every phase, [phase, cursor], from `reference` + phase.

    The cursors reach as far as the response stays above CURSOR_FLOOR_V.
    """
    phases = reference + shift + np.arange(PHASES) * UI / PHASES
    alive = np.flatnonzero(np.abs(pulse) > CURSOR_FLOOR_V)
    if alive.size == 0:
        return np.zeros((PHASES, 1)), 0
    first = int(np.floor((time[alive[0]] - reference - shift) / UI)) - 1
    last = int(np.ceil((time[alive[-1]] - reference - shift) / UI)) + 1
    offsets = np.arange(first, last + 1) * UI
    return np.interp(phases[:, None] + offsets[None, :], time, pulse, left=0.0, right=0.0), -first


def bit_distribution(values, levels):
    """Distribution over `levels` of sum_k b_k values[k] with every b_k 0 or 1 at even odds.

    Each cursor splits the distribution into a copy that stays and a copy moved by the cursor, with
    the fractional part of the move shared between two neighbouring bins. Nothing is subtracted, so
    the tails keep their precision down to 1e-300.
    """
    density = np.zeros(levels.size)
    density[int(np.argmin(np.abs(levels)))] = 1.0
    step = levels[1] - levels[0]
    for value in values:
        shift = value / step
        whole = int(np.floor(shift))
        part = shift - whole
        moved = np.zeros_like(density)
        if 0 <= whole < density.size:
            moved[whole:] += (1 - part) * density[:density.size - whole]
        elif -density.size < whole < 0:
            moved[:whole] += (1 - part) * density[-whole:]
        if 0 <= whole + 1 < density.size:
            moved[whole + 1:] += part * density[:density.size - whole - 1]
        elif -density.size < whole + 1 < 0:
            moved[:whole + 1] += part * density[-(whole + 1):]
        density = 0.5 * (density + moved)
    return density


def gaussian_kernel(sigma, step):
    if sigma <= 0:
        return np.ones(1)
    half = int(np.ceil(8 * sigma / step))
    x = np.arange(-half, half + 1) * step
    kernel = np.exp(-0.5 * (x / sigma) ** 2)
    return kernel / kernel.sum()


def jitter_weights(impairments):
    """Weights of the phase shifts -PHASES/2..PHASES/2 for Gaussian jitter convolved with a dual Dirac."""
    step_ps = UI * 1e12 / PHASES
    shifts = np.arange(-PHASES // 2, PHASES // 2 + 1) * step_ps
    sigma = impairments.random_jitter_ps
    half = 0.5 * impairments.deterministic_jitter_ps
    weights = np.zeros(shifts.size)
    for centre in (-half, half):
        if sigma > 0:
            weights += np.exp(-0.5 * ((shifts - centre) / sigma) ** 2)
        else:
            weights[int(np.argmin(np.abs(shifts - centre)))] += 1.0
    return np.arange(-PHASES // 2, PHASES // 2 + 1), weights / weights.sum()


def statistical_eye(time, pulse, low, crosstalk=(), impairments=Impairments(), crosstalk_shift=0.0):
    """Error rate over phase and decision level for a victim pulse response `pulse` above its `low`
    level, with every crosstalk pulse response sampled `crosstalk_shift` seconds from the victim's grid."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.shape != pulse.shape or time.ndim != 1:
        raise ValueError("time and pulse must be one-dimensional and of one length")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse response holds NaN or infinite values")
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ValueError("the pulse response never rises above its low level")
    # The phases span one UI centred on the middle of the pulse above half its peak, so the
    # window's ends, where its phases wrap, fall on the eye's crossings.
    above = time[pulse >= 0.5 * pulse[peak]]
    reference = 0.5 * (above[0] + above[-1]) - 0.5 * UI

    victim, main = cursors(time, pulse, reference)
    others = [cursors(time, np.asarray(x, dtype=float), reference, crosstalk_shift)[0] for x in crosstalk]
    spread = np.abs(victim).sum(axis=1).max() + sum(np.abs(x).sum(axis=1).max() for x in others)
    margin = 10 * impairments.noise_mv * 1e-3 + 4 * BIN_V
    offsets = np.arange(-spread - margin, spread + margin + BIN_V, BIN_V)
    kernel = gaussian_kernel(impairments.noise_mv * 1e-3, BIN_V)

    levels = np.arange(low - 0.1 * pulse[peak], low + 1.1 * pulse[peak], 0.25e-3)
    ones = np.empty((PHASES, levels.size))
    zeros = np.empty((PHASES, levels.size))
    for phase in range(PHASES):
        values = list(np.delete(victim[phase], main)) + [v for x in others for v in x[phase]]
        density = np.convolve(bit_distribution(values, offsets), kernel, mode="same")
        below = np.cumsum(density)
        above = np.cumsum(density[::-1])[::-1]
        # a 1 errs below the level, a 0 above it
        ones[phase] = np.interp(levels - low - victim[phase, main], offsets, below, left=0.0, right=1.0)
        zeros[phase] = np.interp(levels - low, offsets, above, left=1.0, right=0.0)

    ber = 0.5 * (ones + zeros)
    shifts, weights = jitter_weights(impairments)
    jittered = np.zeros_like(ber)
    for shift, weight in zip(shifts, weights):
        if weight > 0:
            jittered += weight * np.roll(ber, -shift, axis=0)
    phases = reference + np.arange(PHASES) * UI / PHASES
    return StatisticalEye(phases=phases, levels=levels, ber=jittered, impairments=impairments)


def worst(results, key):
    """The result with the smallest key(result), whichever order they come in."""
    results = list(results)
    if not results:
        raise ValueError("no results to choose from")
    return min(results, key=key)
