"""Model parameters from block measurements."""

import numpy as np
from scipy import optimize

from plant import FINE_BINARY, FINE_UNARY, REFERENCE_HZ, line_levels

# each unary line puts six of its 16 units on one stage, the one after the last line's, so lines three
# apart are the same circuit and share one weight
UNARY_SHARES = 3
UNARY_SHARE = tuple(line % UNARY_SHARES for line in range(FINE_UNARY))

# the divider bench releases rst 0.4 of a clock period after a rising edge
BENCH_RELEASE_SHARE = 0.4


def dco_header(points):
    """Coarse polynomial, fine line weights and the coarse-by-fine scale of one header from {(c, fine): period in s}.

    The period is taken as a polynomial in the coarse code (quadratic with three or more coarse
    codes, linear with two) plus the fine bank's part, one weight for every fine line, which is the
    ring's load over its header current with every bank unit alike. The binary groups are fitted one
    by one and the unary lines by their stage spread, one weight for lines three apart, so codes 16,
    32 and 48 fix the three and any further unary code checks them. Where a fine code with more than
    one line set is measured, a bend term in the square of the fine code joins them, because the
    ring's period bends with its load and lines read alone from fine 0 would take that bend into
    their weights.

    The weights are read at the coarse code that holds most fine points (the home row). Fine points
    at one or two further coarse codes give the fine part a scale, linear or quadratic in the coarse
    code and 1 on the home row, because the same load adds more period where the coarse bank has
    already bent the ring further. The scale enters as a product, so it is found by a search over its
    one or two coefficients with the rest solved by least squares at each step.
    """
    if not points:
        raise ValueError("no oscillator points to fit")
    codes = sorted(points)
    coarse_codes = sorted({c for c, _ in codes})
    degree = min(2, len(coarse_codes) - 1)
    if degree < 1:
        raise ValueError("a header needs at least two coarse codes")
    periods = np.array([points[code] for code in codes], float)
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("an oscillator period is missing or not positive")

    levels = np.array([line_levels(fine) for _, fine in codes], float)
    coarse_columns = [np.array([c ** power for c, _ in codes], float) for power in range(degree, -1, -1)]
    fine_columns = [levels[:, line] for line in range(FINE_BINARY)]
    fine_columns += [levels[:, FINE_BINARY:][:, [share == group for share in UNARY_SHARE]].sum(axis=1) for group in range(UNARY_SHARES)]
    bend = bool(np.any(levels.sum(axis=1) > 1))
    if bend:
        fine_columns.append(np.array([fine ** 2 for _, fine in codes], float))
    coarse_part, fine_part = np.column_stack(coarse_columns), np.column_stack(fine_columns)
    if np.linalg.matrix_rank(np.hstack([coarse_part, fine_part])) < coarse_part.shape[1] + fine_part.shape[1]:
        raise ValueError("the points do not set every fine line and coarse coefficient")

    rows = {}
    for c, fine in codes:
        if fine:
            rows[c] = rows.get(c, 0) + 1
    home = max(rows, key=lambda c: (rows[c], -c))
    cross = min(2, len(rows) - 1)
    offset = np.array([c - home for c, _ in codes], float)

    # periods in ps, so that the search works on numbers near one
    target = periods * 1e12

    def solved(shape):
        scale = 1 + sum((value * offset ** (power + 1) for power, value in enumerate(shape)), np.zeros(offset.size))
        matrix = np.hstack([coarse_part, fine_part * scale[:, None]])
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return solution, matrix @ solution - target

    shape = np.zeros(cross)
    if cross:
        shape = optimize.least_squares(lambda value: solved(value)[1], shape, xtol=1e-15, ftol=1e-15, gtol=1e-15).x
    solution, _ = solved(shape)
    solution = solution * 1e-12

    binary = solution[degree + 1:degree + 1 + FINE_BINARY]
    shares = solution[degree + 1 + FINE_BINARY:degree + 1 + FINE_BINARY + UNARY_SHARES]
    entry = {"coarse": solution[:degree + 1].tolist(), "fine": binary.tolist() + [float(shares[share]) for share in UNARY_SHARE]}
    if bend:
        entry["bend"] = float(solution[-1])
    if cross:
        scale = np.poly1d([1.0])
        for power, value in enumerate(shape):
            scale = scale + value * np.poly1d([1.0, -home]) ** (power + 1)
        entry["scale"] = scale.coeffs.tolist()
    return entry


def dco_points(frequencies):
    """Group {(hdr, c, fine): Hz} into one fit a header."""
    groups = {}
    for (hdr, c, fine), hertz in frequencies.items():
        if not hertz > 0:
            raise ValueError(f"code ({hdr}, {c}, {fine}) has no positive frequency")
        groups.setdefault(int(hdr), {})[(int(c), int(fine))] = 1 / hertz
    return {hdr: dco_header(points) for hdr, points in sorted(groups.items())}


def divider(latency_cycles, bench_hz):
    """Release offset (whole clock edges past N) and delay of the divider from its bench's release latency at N = 16.

    The bench's first clock edge after the release comes (1 - BENCH_RELEASE_SHARE) of a period later.
    """
    if not 0 < latency_cycles < 64 or not bench_hz > 0:
        raise ValueError(f"divider latency {latency_cycles!r} cycles at {bench_hz!r} Hz is garbled")
    edges = latency_cycles - (1 - BENCH_RELEASE_SHARE)
    whole = int(np.floor(edges))
    return {"release_offset": whole - 16, "delay": (edges - whole) / bench_hz}


def point(temp, frequencies, lsb, offset):
    """One temperature point of the model from its oscillator table and TDC LSB and offset in s."""
    if not lsb > 0:
        raise ValueError(f"TDC LSB {lsb!r} is not positive")
    return {"temp": float(temp), "tdc_lsb": float(lsb), "tdc_offset": float(offset), "headers": dco_points(frequencies)}


def parameters(points, division, transient=None, noise=None, reference_hz=REFERENCE_HZ):
    params = {"reference_hz": reference_hz, "points": list(points), "div": dict(division)}
    if transient is not None:
        params["header_transient"] = transient
    if noise is not None:
        params["noise"] = noise
    return params
