#-------------------------------------------------------------------------------
# noise.py  Impulse sensitivity and noise spectrum fits
#-------------------------------------------------------------------------------
import numpy as np

from clockgen.measure import MeasureError

SPOTS = (1e4, 1e5, 1e6, 1e7)


def _edges(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name} needs two or more edge times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a time that is not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return values


#-------------------------------------------------------------------------------
# impulse sensitivity
#-------------------------------------------------------------------------------
def kick_shifts(reference, kicked, kicks, settle, span):
    """Time shift of the kicked edges that each kick adds, and the kick's phase.

    reference and kicked are rising edges of one ring node in an unkicked and
    a kicked run of the same deck. Each kick's shift is the mean edge offset
    over span after kick + settle, less the mean offset over span before the
    kick, so that the shifts of earlier kicks drop out. The phase is the kick
    time after the last reference edge, in periods.
    """
    reference = _edges("reference", reference)
    kicked = _edges("kicked", kicked)
    kicks = _edges("kicks", kicks) if len(kicks) > 1 else np.asarray(kicks, dtype=float)
    if kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise MeasureError("no kick times")
    count = min(reference.size, kicked.size)
    offsets = kicked[:count] - reference[:count]
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(offsets) > period / 4):
        raise MeasureError("the kicked run lost or gained an edge against the reference")
    times = reference[:count]

    shifts, phases = [], []
    for index, kick in enumerate(kicks):
        before = (times > kick - span) & (times < kick)
        after = (times > kick + settle) & (times < kick + settle + span)
        if index + 1 < kicks.size and kick + settle + span > kicks[index + 1]:
            raise MeasureError("a kick falls inside the previous kick's window")
        if before.sum() < 1 or after.sum() < 1:
            raise MeasureError(f"kick at {kick:.4e} s has no edge in a window")
        last = times[times <= kick]
        if last.size == 0:
            raise MeasureError(f"kick at {kick:.4e} s comes before the first edge")
        shifts.append(offsets[after].mean() - offsets[before].mean())
        phases.append((kick - last[-1]) / period % 1.0)
    return np.array(phases), np.array(shifts), period


def isf(phases, shifts, period, charge, charge_max):
    """Impulse sensitivity Gamma = 2 pi dphi q_max / dq at each kick.

    An edge that comes earlier is a phase advance, so a negative time shift
    gives a positive Gamma.
    """
    shifts = np.asarray(shifts, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if shifts.shape != phases.shape or shifts.size < 4:
        raise MeasureError("four or more kicks with a phase and a shift are needed")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(phases))):
        raise MeasureError("a shift or phase is not finite")
    if not (period > 0 and charge != 0 and charge_max > 0):
        raise MeasureError("period, charge and node charge must be positive")
    dphi = -2 * np.pi * shifts / period
    return dphi * charge_max / charge


def isf_stats(phases, gamma):
    """rms and mean of Gamma over one period, from kicks at any spread of phases.

    Gamma is taken as periodic and linear between kicks, and averaged as a
    function of phase, so clustered kicks are not counted twice.
    """
    phases = np.asarray(phases, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if phases.shape != gamma.shape or phases.size < 4:
        raise MeasureError("four or more kicks are needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(gamma))):
        raise MeasureError("a phase or Gamma is not finite")
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasureError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    x, y = phases[order], gamma[order]
    if np.max(np.diff(np.concatenate([x, [x[0] + 1]]))) > 0.25:
        raise MeasureError("the kicks leave a quarter of the period unsampled")
    grid = (np.arange(720) + 0.5) / 720
    values = np.interp(grid, x, y, period=1.0)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


#-------------------------------------------------------------------------------
# spectra
#-------------------------------------------------------------------------------
def _spectrum(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 4:
        raise MeasureError("a spectrum needs four or more points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasureError("a spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rise")
    if np.any(psd <= 0):
        raise MeasureError("a density is not positive")
    return frequency, psd


def flicker_fit(frequency, psd, low=None, high=None):
    """White level W and flicker corner fc of S(f) = W (1 + fc / f).

    Fitted in logarithms over [low, high], so each decade weighs the same. A
    spectrum that falls no faster than white gives fc = 0.
    """
    frequency, psd = _spectrum(frequency, psd)
    inside = (frequency >= (low or 0)) & (frequency <= (high or np.inf))
    if inside.sum() < 4:
        raise MeasureError("fewer than four points inside the fitted band")
    f, log_s = frequency[inside], np.log(psd[inside])

    def fit(corner):
        shape = np.log1p(corner / f)
        level = np.mean(log_s - shape)
        return np.sum((log_s - shape - level) ** 2), level

    corners = np.concatenate([[0.0], np.geomspace(f[0] * 1e-3, f[-1] * 1e3, 2401)])
    errors = [fit(c)[0] for c in corners]
    best = int(np.argmin(errors))
    if best > 0:
        # golden-section refinement between the grid neighbours
        a, b = corners[max(best - 1, 1)], corners[min(best + 1, corners.size - 1)]
        for _ in range(60):
            c, d = b - 0.618 * (b - a), a + 0.618 * (b - a)
            if fit(c)[0] < fit(d)[0]:
                b = d
            else:
                a = c
        corner = 0.5 * (a + b)
    else:
        corner = 0.0
    error, level = fit(corner)
    spread = np.sqrt(error / f.size)
    return float(np.exp(level)), float(corner), float(spread)


def spot_values(frequency, psd, spots=SPOTS):
    """Density at each spot frequency, log-log interpolated."""
    frequency, psd = _spectrum(frequency, psd)
    spots = np.asarray(spots, dtype=float)
    if np.any(spots < frequency[0]) or np.any(spots > frequency[-1]):
        raise MeasureError("a spot frequency lies outside the spectrum")
    return np.exp(np.interp(np.log(spots), np.log(frequency), np.log(psd)))


def weighted_density(gamma_at_points, densities):
    """Noise density seen through Gamma: sum of Gamma^2 S over sum of Gamma^2.

    The ring's device noise changes over the cycle, and only the part that
    lands where Gamma is large moves the phase.
    """
    gamma = np.asarray(gamma_at_points, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if gamma.ndim != 1 or densities.shape[0] != gamma.size or gamma.size < 2:
        raise MeasureError("one density is needed for each bias point")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(densities))):
        raise MeasureError("a weight or density is not finite")
    if np.any(densities < 0):
        raise MeasureError("a density is negative")
    weights = gamma ** 2
    if weights.sum() <= 0:
        raise MeasureError("Gamma is zero at every bias point")
    return np.tensordot(weights, densities, axes=1) / weights.sum()


def plateau(frequency, psd, low, high):
    """White level as the median density over [low, high], and the corner where the density doubles.

    For spectra that rise faster than 1/f below their plateau, where a fit of
    W (1 + fc / f) fails. The corner is the highest frequency below low at
    which the density reaches twice the white level, log-log interpolated,
    and 0 where it never does.
    """
    frequency, psd = _spectrum(frequency, psd)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise MeasureError("fewer than two points inside the white band")
    white = float(np.median(psd[inside]))
    below = np.nonzero((frequency < low) & (psd >= 2 * white))[0]
    if below.size == 0:
        return white, 0.0
    k = below[-1]
    if k + 1 >= frequency.size:
        raise MeasureError("the density never falls to twice its white level")
    x0, x1 = np.log(frequency[k]), np.log(frequency[k + 1])
    y0, y1 = np.log(psd[k]), np.log(psd[k + 1])
    target = np.log(2 * white)
    share = (y0 - target) / (y0 - y1) if y0 != y1 else 0.0
    return white, float(np.exp(x0 + share * (x1 - x0)))
