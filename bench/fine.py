"""Fine bank of one band near mid-range: bit weights, carries and the coarse steps beside it."""

import sys

import numpy as np

import dco
import sim
import tuning

HEADER, COARSE = 4, 8
CARRIES = ((31, 32), (63, 64), (95, 96))
SETTLE = 8e-9
WINDOW = 12e-9


def groups():
    """Codes of the three runs side by side. Each bit is read against fine 0 of its own run, and each
    carry pair is stepped in one run, so neither leans on another run's start."""
    low = [(HEADER, COARSE, 0)] + [(HEADER, COARSE, 2 ** bit) for bit in range(5)]
    high = [(HEADER, COARSE, 0), (HEADER, COARSE, 32), (HEADER, COARSE, 64), (HEADER, COARSE - 1, 0), (HEADER, COARSE + 1, 0)]
    carries = [(HEADER, COARSE, fine) for pair in CARRIES for fine in pair]
    return [low, high, carries]


def runs():
    """The groups as run, each led by a copy of its first code that is read and dropped, because vring is
    still settling from the operating point through the first code's window."""
    return [[group[0]] + group for group in groups()]


def bit_periods(f_zero, f_bits):
    """Period added by each fine bit alone, in s, from fine 0 and each bit alone."""
    if len(f_bits) != tuning.FINE_BITS:
        raise ValueError(f"{len(f_bits)} bit frequencies for {tuning.FINE_BITS} bits")
    if not all(f > 0 for f in [f_zero, *f_bits]):
        raise ValueError("frequencies must be positive")
    return [1 / f - 1 / f_zero for f in f_bits]


def fit_periods(periods):
    """Period of every fine code from measured {code: period}.

    The bank adds period per unit, so a code's period is a + b n + sum over its bits of d_k, with d_0 = 0
    carrying each group's error, but the ring's period bends with its load: a bank of 11 % bends it by
    about 1 % over 31 codes, which read as a 0.4 LSB carry error if each bit is taken alone from
    fine 0. A smooth c n^2 therefore joins the fit, and a group's own error stays in its d_k.
    """
    codes = sorted(periods)
    if len(codes) < tuning.FINE_BITS + 4:
        raise ValueError(f"{len(codes)} codes cannot fit {tuning.FINE_BITS + 2} terms")
    rows = [[1.0, code, code * code] + [float(code >> bit & 1) for bit in range(1, tuning.FINE_BITS)] for code in codes]
    terms, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array([periods[code] for code in codes]), rcond=None)
    if rank < len(rows[0]):
        raise ValueError("the measured codes do not fix every term")
    every = np.arange(tuning.FINE_TOP + 1)
    bits = np.array([(every >> bit) & 1 for bit in range(1, tuning.FINE_BITS)], float)
    return terms[0] + terms[1] * every + terms[2] * every ** 2 + terms[3:] @ bits


def code_steps(model):
    """Period step from each fine code to the next, in units of the mean step."""
    model = np.asarray(model, float)
    if model.shape != (tuning.FINE_TOP + 1,):
        raise ValueError("a period for every fine code is needed")
    # a reversed bank is scaled by the size of its mean step, so its steps read near -1 and its dnl near 2
    lsb = abs(model[-1] - model[0]) / tuning.FINE_TOP
    if not lsb > 1e-9 * abs(model[0]):
        raise ValueError("the fine bank adds no period over its whole range")
    return list(np.diff(model) / lsb), lsb


def carry_steps(pairs, lsb):
    """Measured period step across each carry, in units of lsb; pairs are (f below, f above)."""
    if not pairs:
        raise ValueError("no carries measured")
    if not all(f > 0 for pair in pairs for f in pair):
        raise ValueError("frequencies must be positive")
    return [(1 / above - 1 / below) / lsb for below, above in pairs]


def summary(f_zero, f_bits, carries, f_coarse_below, f_coarse_above):
    """Figures of the fine bank.

    f_bits holds the frequency with each fine bit alone, carries the (below, above) frequencies of each
    measured carry, and the coarse neighbours are at fine 0 with one line less and one more.
    """
    weights = bit_periods(f_zero, f_bits)
    measured = carry_steps(carries, 1.0)
    periods = {0: 1 / f_zero}
    periods.update({2 ** bit: 1 / f_zero + weight for bit, weight in enumerate(weights)})
    for (below, above), (f_below, f_above) in zip(CARRIES, carries):
        periods[below], periods[above] = 1 / f_below, 1 / f_above
    steps, lsb = code_steps(fit_periods(periods))
    measured = [step / lsb for step in measured]
    dnl = max(abs(step - 1) for step in steps + measured)
    f_top = 1 / (1 / f_zero + tuning.FINE_TOP * lsb)
    coarse = [(f_coarse_below - f_zero) / f_coarse_below, (f_zero - f_coarse_above) / f_zero]
    return {
        "fine_dnl_lsb": dnl,
        "fine_step_pct": (f_zero - f_top) / tuning.FINE_TOP / f_zero * 100,
        "fine_range_pct": (f_zero - f_top) / f_zero * 100,
        "fine_polarity_ok": int(all(weight > 0 for weight in weights)),
        "fine_monotonic": int(all(step > 0 for step in steps + measured)),
        "coarse_step_pct": max(coarse) * 100,
        "coarse_step_min_pct": min(coarse) * 100,
    }


def from_runs(low, high, carries):
    """Figures from the frequencies of the three runs of runs(), in their order."""
    if [len(low), len(high), len(carries)] != [len(run) for run in runs()]:
        raise ValueError("the runs do not match the codes of the bench")
    low, high, carries = low[1:], high[1:], carries[1:]
    # the high run is scaled onto the first run's fine 0, so that every weight shares one reference
    scale = low[0] / high[0]
    f_bits = low[1:] + [f * scale for f in high[1:3]]
    pairs = list(zip(carries[::2], carries[1::2]))
    return summary(low[0], f_bits, pairs, high[3] * scale, high[4] * scale)


def main():
    for name, value in from_runs(*_frequencies(runs())).items():
        print(f"{name} = {value:.6g}")


def _frequencies(codes):
    fastest = dco.fastest(HEADER)
    decks = tuning.sweep_decks("fine", codes, SETTLE, WINDOW, fastest)
    dco.run_pool([(label, text) for label, text, _ in decks])
    result = [tuning.read_sweep(label, schedule, SETTLE, WINDOW) for label, _, schedule in decks]
    top = max(max(run) for run in result)
    if top > fastest:
        raise sim.SimError(f"header {HEADER} reaches {top / 1e6:.0f} MHz, above the {fastest / 1e6:.0f} MHz that sets its time step")
    return result


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"fine: {error}", file=sys.stderr)
        sys.exit(1)
