"""Fine bank of one band near mid-range: bit weights, carries and the coarse steps beside it."""

import sys

import dco
import sim
import tuning

HEADER, COARSE = 4, 8
CARRIES = ((31, 32), (63, 64), (95, 96))
SETTLE = 8e-9
WINDOW = 12e-9


def points():
    """Codes of the run: fine 0, each fine bit alone, the carries, then the coarse neighbours at fine 0."""
    codes = [(HEADER, COARSE, 0)] + [(HEADER, COARSE, 2 ** bit) for bit in range(tuning.FINE_BITS)]
    codes += [(HEADER, COARSE, fine) for pair in CARRIES for fine in pair]
    codes += [(HEADER, COARSE - 1, 0), (HEADER, COARSE + 1, 0)]
    return codes


def bit_periods(f_zero, f_bits):
    """Period added by each fine bit, in s, from fine 0 and each bit alone."""
    if len(f_bits) != tuning.FINE_BITS:
        raise ValueError(f"{len(f_bits)} bit frequencies for {tuning.FINE_BITS} bits")
    if not all(f > 0 for f in [f_zero, *f_bits]):
        raise ValueError("frequencies must be positive")
    return [1 / f - 1 / f_zero for f in f_bits]


def code_steps(weights):
    """Period step from each fine code to the next, in units of the mean step, from the bit weights."""
    # a reversed bank is scaled by the size of its mean step, so its steps read near -1 and its dnl near 2
    lsb = abs(sum(weights)) / tuning.FINE_TOP
    if lsb == 0:
        raise ValueError("the fine bank adds no period over its whole range")
    steps = []
    for code in range(tuning.FINE_TOP):
        change = sum(weight * (((code + 1) >> bit & 1) - (code >> bit & 1)) for bit, weight in enumerate(weights))
        steps.append(change / lsb)
    return steps, lsb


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
    steps, lsb = code_steps(weights)
    measured = carry_steps(carries, lsb)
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


def main():
    codes = points()
    measured = dict(zip(codes, _frequencies(codes)))
    f_bits = [measured[HEADER, COARSE, 2 ** bit] for bit in range(tuning.FINE_BITS)]
    carries = [(measured[HEADER, COARSE, below], measured[HEADER, COARSE, above]) for below, above in CARRIES]
    figures = summary(measured[HEADER, COARSE, 0], f_bits, carries, measured[HEADER, COARSE - 1, 0], measured[HEADER, COARSE + 1, 0])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _frequencies(codes):
    groups = tuning.split(codes, dco.PARALLEL)
    fastest = dco.fastest(HEADER)
    decks = tuning.sweep_decks("fine", groups, SETTLE, WINDOW, fastest)
    dco.run_pool([(label, text) for label, text, _ in decks])
    result = []
    for label, _, schedule in decks:
        result += tuning.read_sweep(label, schedule, SETTLE, WINDOW)
    if max(result) > fastest:
        raise sim.SimError(f"header {HEADER} reaches {max(result) / 1e6:.0f} MHz, above the {fastest / 1e6:.0f} MHz that sets its time step")
    return result


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"fine: {error}", file=sys.stderr)
        sys.exit(1)
