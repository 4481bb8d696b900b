#-------------------------------------------------------------------------------
# logic_checks.py  Judgements of the closed-loop logic bench
#-------------------------------------------------------------------------------
import math

STOP_SEL = 3
DIVIDERS = {0: 1, 1: 2, 2: 4}
TARGET_GAIN = 0.19


#-------------------------------------------------------------------------------
# tile clock rate
#-------------------------------------------------------------------------------
def tile_rate_hz(sel, dco_hz):
    """Rate of clk_tile for a post-divider select and a DCO frequency; 0 when stopped."""
    if sel not in (0, 1, 2, 3):
        raise ValueError(f"sel must be 0 to 3, got {sel}")
    if not (math.isfinite(dco_hz) and dco_hz >= 0):
        raise ValueError(f"DCO frequency {dco_hz} is not usable")
    return 0.0 if sel == STOP_SEL else dco_hz / DIVIDERS[sel]


def nominal_rate_hz(word, fref_hz):
    """Tile rate that a FREQ word asks for: N fref over the select's ratio."""
    if not 0 <= word <= 15:
        raise ValueError(f"FREQ word must be 4 bits, got {word}")
    return tile_rate_hz(word >> 2, (12 + (word & 3)) * fref_hz)


def rate_limit_hz(words, fref_hz, margin):
    """Highest tile rate allowed while any of the FREQ words may be in effect."""
    words = list(words)
    if not words:
        raise ValueError("no FREQ word in effect")
    if not 0 <= margin < 0.1:
        raise ValueError(f"margin {margin} is not a small fraction")
    return max(nominal_rate_hz(word, fref_hz) for word in words) * (1 + margin)


#-------------------------------------------------------------------------------
# sequences
#-------------------------------------------------------------------------------
def quiet_until_lock(sels, locked):
    """Whether sel holds the stop code in every cycle before locked first rises.

    A record in which locked never rises fails, since it shows no lock.
    """
    sels, locked = list(sels), list(locked)
    if len(sels) != len(locked):
        raise ValueError("sel and locked records differ in length")
    if not any(locked):
        return False
    first = next(k for k, value in enumerate(locked) if value)
    return all(sel == STOP_SEL for sel in sels[:first])


def first_change(values, start=0):
    """Index of the first entry after start that differs from the one before it, or None."""
    values = list(values)
    for k in range(max(start, 1), len(values)):
        if values[k] != values[k - 1]:
            return k
    return None


def leads_by_one(leader, follower, start=0):
    """Whether follower first changes exactly one entry after leader first changes."""
    k = first_change(leader, start)
    j = first_change(follower, start)
    return k is not None and j is not None and j == k + 1


def trimmed_gain_error(kp_code, g):
    """Relative error of a = Kp g against its target 0.19, Kp in units of 2^-10."""
    if kp_code <= 0 or not (math.isfinite(g) and g > 0):
        raise ValueError(f"Kp {kp_code} or g {g} is not usable")
    return kp_code / 1024 * g / TARGET_GAIN - 1


def hop_offset(n_old, n_new, kp_code, lead_codes):
    """Fine codes that cancel a hop's phase step in one cycle.

    The step is lead_codes (N_new - N_old) / N_new TDC codes, and one fine
    code moves the edge by g = 0.19 / Kp codes a cycle.
    """
    if not (12 <= n_old <= 15 and 12 <= n_new <= 15):
        raise ValueError(f"N {n_old} to {n_new} is outside 12 to 15")
    if kp_code <= 0 or not (math.isfinite(lead_codes) and lead_codes > 0):
        raise ValueError(f"Kp {kp_code} or lead {lead_codes} is not usable")
    return lead_codes * (n_new - n_old) / n_new * kp_code / 1024 / TARGET_GAIN


def band_is_nearest(errors, chosen, resolution):
    """Whether the chosen band's relative error lies within resolution of the smallest."""
    errors = [abs(error) for error in errors]
    if not 0 <= chosen < len(errors):
        raise ValueError(f"band {chosen} outside 0 to {len(errors) - 1}")
    return errors[chosen] <= min(errors) + resolution


def differences(found, expected):
    """Names whose found value differs from the expected one; a missing name counts."""
    return [name for name in expected if found.get(name) != expected[name]]


#-------------------------------------------------------------------------------
# summary
#-------------------------------------------------------------------------------
def summary(results):
    """Report lines and the failure count for (name, passed, detail) results."""
    lines, failures = [], 0
    for name, passed, detail in results:
        if not isinstance(passed, bool):
            raise ValueError(f"case {name} has no verdict")
        failures += not passed
        lines.append(f"{'pass' if passed else 'FAIL'}  {name}: {detail}")
    if not results:
        raise ValueError("no case was judged")
    lines.append(f"failures = {failures}")
    return lines, failures
