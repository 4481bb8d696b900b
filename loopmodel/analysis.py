#-------------------------------------------------------------------------------
# analysis.py  Sampled loop gain, bandwidth and peaking
#-------------------------------------------------------------------------------
import numpy as np
from scipy import optimize

# The integral path either joins the proportional path in the same cycle, or
# reaches fine one cycle later, as it does in pll_ctrl.
SAME_CYCLE = "same_cycle"
DELAYED = "delayed"
STRUCTURES = (SAME_CYCLE, DELAYED)


def open_loop(frequency_hz, a, ratio, fref_hz=40e6, structure=DELAYED):
    """Loop gain L at frequency_hz for a = Kp g and ratio = Ki/Kp.

    Phase moves by the summed frequency (1/(z-1)) one cycle after the TDC
    sample (z^-1).
    """
    if structure not in STRUCTURES:
        raise ValueError(f"structure must be one of {STRUCTURES}, not {structure!r}")
    if not a > 0 or not ratio >= 0:
        raise ValueError(f"a must be positive and ratio not negative, got {a} and {ratio}")
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / fref_hz)
    integral = ratio * (z if structure == SAME_CYCLE else 1) / (z - 1)
    return a * (1 + integral) / z / (z - 1)


def closed_loop(frequency_hz, a, ratio, fref_hz=40e6, structure=DELAYED):
    """Reference to output, H = L / (1 + L)."""
    gain = open_loop(frequency_hz, a, ratio, fref_hz, structure)
    return gain / (1 + gain)


def error_transfer(frequency_hz, a, ratio, fref_hz=40e6, structure=DELAYED):
    """DCO to output, 1 - H."""
    return 1 - closed_loop(frequency_hz, a, ratio, fref_hz, structure)


def poles(a, ratio, structure=DELAYED):
    """Closed-loop poles in z."""
    # z (z - 1)^2 + a ((z - 1) + ratio z)   same cycle
    # z (z - 1)^2 + a ((z - 1) + ratio)     delayed
    integral = [ratio, 0] if structure == SAME_CYCLE else [0, ratio]
    cubic = np.polyadd(np.polymul([1, 0], [1, -2, 1]), a * np.polyadd([1, -1], integral))
    return np.roots(cubic)


def stable(a, ratio, structure=DELAYED):
    return bool(np.all(np.abs(poles(a, ratio, structure)) < 1))


def bandwidth_peaking(a, ratio, fref_hz=40e6, structure=DELAYED):
    """-3 dB bandwidth (Hz) and peaking (dB) of H up to half the reference."""
    if not stable(a, ratio, structure):
        raise ValueError(f"the loop is unstable at a = {a}, Ki/Kp = {ratio}")

    def magnitude(f):
        return abs(closed_loop(f, a, ratio, fref_hz, structure))

    grid = np.linspace(1.0, fref_hz / 2, 4001)
    values = np.abs(closed_loop(grid, a, ratio, fref_hz, structure))
    top = int(np.argmax(values))
    if 0 < top < grid.size - 1:
        found = optimize.minimize_scalar(lambda f: -magnitude(f), bounds=(grid[top - 1], grid[top + 1]),
                                         method="bounded", options={"xatol": 1.0})
        peak = max(-found.fun, values[top])
    else:
        peak = values[top]
    peaking = 20 * np.log10(max(peak, 1.0))

    level = 10 ** (-3 / 20)
    below = np.nonzero(values < level)[0]
    if below.size == 0:
        return fref_hz / 2, peaking
    first = below[0]
    edge = optimize.brentq(lambda f: magnitude(f) - level, grid[first - 1], grid[first], xtol=1.0)
    return float(edge), float(peaking)


def trimmed(kp_code, g, ki_shift=5, fref_hz=40e6):
    """Bandwidth and peaking of pll_ctrl's loop at a Q10 Kp and a true g."""
    return bandwidth_peaking(kp_code / 1024 * g, 2.0 ** -ki_shift, fref_hz, DELAYED)
