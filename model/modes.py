"""Codes, gains and drift of the nine modes on a fitted model."""

from dataclasses import dataclass

import numpy as np

import measure
from plant import COARSE_TOP, FINE_BITS, Plant

REFERENCE_HZ = 50e6
MODES = range(9)
FINE_TOP = (1 << FINE_BITS) - 1
FINE_MID = 1 << (FINE_BITS - 1)
# drift tracking hops a band once the integral comes this close to a rail
DRIFT_MARGIN = 4
SPAN_TEMPS = (-40.0, 125.0)


@dataclass
class Code:
    hdr: int
    c: int
    fine: int


def target(mode):
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is outside 0 to 8")
    return (8 + mode) * REFERENCE_HZ


def fine_for(plant, hdr, c, hertz):
    """Fractional fine code that puts the frequency at hertz, with the period linear between fine 0 and the top."""
    low, high = plant.period(hdr, c, 0), plant.period(hdr, c, FINE_TOP)
    return (1 / hertz - low) / (high - low) * FINE_TOP


def choose(plant, mode):
    """The band search's code for a mode: among the headers that reach the target, the one that leaves
    the most coarse codes on either side of it, the coarse code nearest it at mid fine, then the fine code."""
    hertz = target(mode)
    best = None
    for hdr in sorted(plant.headers):
        if not plant.frequency(hdr, COARSE_TOP, FINE_TOP) <= hertz <= plant.frequency(hdr, 0, 0):
            continue
        table = [plant.frequency(hdr, c, FINE_MID) for c in range(COARSE_TOP + 1)]
        c = int(np.argmin([abs(np.log(value / hertz)) for value in table]))
        room = min(c, COARSE_TOP - c)
        if best is None or room > best[0]:
            best = (room, hdr, c)
    if best is None:
        raise ValueError(f"{hertz / 1e6:g} MHz lies outside every header's span")
    _, hdr, c = best
    fine = fine_for(plant, hdr, c, hertz)
    while not 0 <= fine <= FINE_TOP:
        c += 1 if fine > FINE_TOP else -1
        if not 0 <= c <= COARSE_TOP:
            raise ValueError(f"{hertz / 1e6:g} MHz falls between the coarse codes of header {hdr}")
        fine = fine_for(plant, hdr, c, hertz)
    return Code(hdr, c, int(round(fine)))


def stored(plant, mode):
    """The band search's code for a mode, or for a target that no header reaches the band table's end code nearest
    it, which a part stores with range_fail; the second value says which."""
    try:
        return choose(plant, mode), False
    except ValueError:
        hertz = target(mode)
        ends = [Code(hdr, c, fine) for hdr in sorted(plant.headers) for c, fine in ((0, 0), (COARSE_TOP, FINE_TOP))]
        return min(ends, key=lambda code: abs(np.log(plant.frequency(code.hdr, code.c, code.fine) / hertz))), True


def retune(plant, code, mode):
    """The code that drift tracking reaches for a mode within the stored header."""
    return solve(plant, code, target(mode))


def local_gains(plant, code, ratio, codes=None):
    """G/Delta at every fine code that drift reaches: the divided period change for one fine code
    against the TDC LSB."""
    codes = range(DRIFT_MARGIN, FINE_TOP - DRIFT_MARGIN) if codes is None else codes
    periods = np.array([plant.period(code.hdr, code.c, fine) for fine in range(FINE_TOP + 1)])
    steps = ratio * np.diff(periods)
    return np.array([steps[fine] for fine in codes]) / plant.lsb


def responses(kp, ki, gains, latency):
    """Bandwidth and peaking of kp and ki codes at each G/Delta; a gain of the wrong sign or an
    unstable loop raises ValueError."""
    found = []
    for gain in np.unique(np.round(gains, 6)):
        if not gain > 0:
            raise ValueError(f"a fine code moves the oscillator the wrong way (G/Delta = {gain:.3g})")
        found.append(measure.response(kp / 1024 * gain, ki / 65536 * gain, latency))
    return np.array(found)


def spread(plant_at, code):
    """Fixed-code frequency change from -40 to 125 C as a share, from the model's two temperature points."""
    low, high = (plant_at(temp).frequency(code.hdr, code.c, code.fine) for temp in SPAN_TEMPS)
    return abs(high - low) / min(high, low)


def room(plant, code, mode, spread_share):
    """Drift room of a stored code: the smaller side of its header's reach against spread plus one coarse step."""
    hertz = target(mode)
    top = plant.frequency(code.hdr, 0, 0)
    bottom = plant.frequency(code.hdr, COARSE_TOP, FINE_TOP)
    neighbour = code.c + 1 if code.c < COARSE_TOP else code.c - 1
    step = abs(plant.frequency(code.hdr, code.c, code.fine) - plant.frequency(code.hdr, neighbour, code.fine)) / hertz
    return measure.drift_room(bottom, top, hertz, spread_share, step)


def residual(stored, running_mode, loaded_mode, cold, hot):
    """Frequency error of loaded_mode's stored code after the drift term of running_mode is applied.

    Codes are stored on the plant cold and both modes run on the plant hot. The drift term is the
    running mode's fractional frequency change at its stored code, and it moves the loaded mode's
    code, coarse and fine, to the cold frequency that the term predicts will land on target hot. A
    frequency beyond the stored header's reach stops at its end codes, as the controller's load does.
    """
    run, load = stored[running_mode], stored[loaded_mode]
    drift = hot.frequency(run.hdr, run.c, run.fine) / cold.frequency(run.hdr, run.c, run.fine) - 1
    hertz = target(loaded_mode) / (1 + drift)
    try:
        moved = solve(cold, load, hertz, margin=0)
    except ValueError:
        fast = hertz > cold.frequency(load.hdr, 0, 0)
        moved = Code(load.hdr, 0, 0) if fast else Code(load.hdr, COARSE_TOP, FINE_TOP)
    return hot.frequency(moved.hdr, moved.c, moved.fine) / target(loaded_mode) - 1


def solve(plant, code, hertz, margin=DRIFT_MARGIN):
    """The code within code's header nearest to hertz, moving coarse from code.c until fine is inside the margin."""
    c = code.c
    for _ in range(COARSE_TOP + 1):
        fine = fine_for(plant, code.hdr, c, hertz)
        if margin <= fine <= FINE_TOP - margin:
            return Code(code.hdr, c, int(round(fine)))
        c += 1 if fine > FINE_TOP - margin else -1
        if not 0 <= c <= COARSE_TOP:
            break
    raise ValueError(f"{hertz / 1e6:.2f} MHz is out of reach of header {code.hdr}")


def plants(params, seed=0):
    """A function that gives the plant at a temperature."""
    return lambda temp: Plant(params, temp, seed)
