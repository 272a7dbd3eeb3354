"""DIV-to-REF timing of the closed loop, read at the TDC pins."""

import numpy as np

import sim


def phase_errors(time, div, ref, level, period, after=None):
    """The error of every REF rising edge from after (by default the first DIV edge), DIV later than REF counting positive.

    Each REF edge is paired with the one DIV edge within half a reference period; a REF edge with none, or
    with two, means that the divider skipped or doubled a count, and raises.
    """
    ref_edges = sim.crossings(time, ref, level)
    div_edges = sim.crossings(time, div, level)
    if div_edges.size == 0:
        raise sim.SimError("the divider gave no rising edge")
    ref_edges = ref_edges[ref_edges > (div_edges[0] - period / 2 if after is None else after)]
    errors = []
    for edge in ref_edges:
        near = div_edges[np.abs(div_edges - edge) < period / 2]
        if near.size != 1:
            raise sim.SimError(f"{near.size} DIV edges within half a period of the REF edge at {edge * 1e9:.3f} ns")
        errors.append(near[0] - edge)
    if not errors:
        raise sim.SimError("no REF edge follows the first DIV edge")
    return ref_edges, np.array(errors)


def lock_figures(errors, locked, hold=20, window=200e-12):
    """locked (0 or 1), static phase error (mean of |error|) and peak-to-peak error over the last hold cycles."""
    errors = np.asarray(errors, float)
    if errors.size < hold or not np.all(np.isfinite(errors)):
        raise sim.SimError(f"{errors.size} phase errors, fewer than the {hold} held cycles")
    last = errors[-hold:]
    held = bool(np.all(np.abs(last) <= window))
    return {
        "locked": int(held and bool(locked)),
        "static_phase_error_ps": float(np.mean(np.abs(last))) * 1e12,
        "error_pp_ps": float(last.max() - last.min()) * 1e12,
    }


def settling_cycle(errors, window=200e-12):
    """Index of the first cycle after which every error stays within the window, or None."""
    outside = np.nonzero(np.abs(np.asarray(errors, float)) > window)[0]
    if outside.size == 0:
        return 0
    return None if outside[-1] + 1 >= len(errors) else int(outside[-1] + 1)


def settled(errors, lsb, length=32, tolerance=0.2):
    """Whether the means of the last two runs of length errors lie within tolerance LSB of each other."""
    errors = np.asarray(errors, float)
    if not lsb > 0:
        raise sim.SimError(f"TDC LSB {lsb!r} is not positive")
    if errors.size < 2 * length or not np.all(np.isfinite(errors[-2 * length:])):
        raise sim.SimError(f"{errors.size} phase errors, fewer than two means of {length}")
    earlier, later = errors[-2 * length:-length].mean(), errors[-length:].mean()
    return bool(abs(later - earlier) <= tolerance * lsb)
