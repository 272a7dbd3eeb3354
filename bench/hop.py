"""Output periods through a one-line coarse hop, made as drift tracking makes it in lock."""

import sys

import numpy as np

import sim
import tuning

HEADER = max(tuning.HEADERS)
COARSE = 7
HIGH_FINE, LOW_FINE = 123, 4
# the shortest period after a hop depends on the ring's phase when the code changes, which moved it by 0.004 when
# the first hop came 10 ns earlier at tt, so the hops keep their times. The shortest period comes within three
# periods of a hop, so each is read over HOLD, and the fine change follows the first hop by FINE_AFTER.
SETTLE = 30e-9
WINDOW = 12e-9
FINE_AFTER = 20e-9
HOLD = 10e-9
FASTEST = 2.5e9
OVERSHOOT = 1.02
# the band ends only choose the fine codes, to a tenth of a fine step, so a short window is enough
ENDS_WINDOW = 10e-9


def fine_across(f_from, code, f_to_ends):
    """Fine code on the next band that keeps the period of code on the present one.

    f_from is (f at fine 0, f at the top code) of the present band and f_to_ends the same of the
    next band; the period is taken as linear in the fine code within a band.
    """
    for low, high in (f_from, f_to_ends):
        if not low > high > 0:
            raise ValueError("a band's frequency at fine 0 must exceed the one at the top code")
    if not 0 <= code <= tuning.FINE_TOP:
        raise ValueError(f"fine code {code} is outside 0 to {tuning.FINE_TOP}")
    start, top = 1 / f_from[0], 1 / f_from[1]
    period = start + code * (top - start) / tuning.FINE_TOP
    start, top = 1 / f_to_ends[0], 1 / f_to_ends[1]
    target = round((period - start) / (top - start) * tuning.FINE_TOP)
    if not 0 <= target <= tuning.FINE_TOP:
        raise sim.SimError(f"the next band cannot hold the period of fine {code}: it would need fine {target}")
    return target


def hop_ratio(time, value, level, hop, hold, window=WINDOW):
    """Shortest period from one period before the hop to hold after it, times the frequency over the
    window before it."""
    rises = sim.crossings(time, value, level)
    before = rises[(rises < hop) & (rises >= hop - window)]
    if before.size < 5:
        raise sim.SimError(f"only {before.size} rising edges before the hop at {hop:g} s")
    frequency = (before.size - 1) / (before[-1] - before[0])
    inside = rises[(rises >= before[-2]) & (rises <= hop + hold)]
    if inside.size < 5 or inside[-1] < hop + 0.8 * hold:
        raise sim.SimError(f"the output stopped within {hold:g} s of the hop at {hop:g} s")
    return float(np.diff(inside).min() * frequency), frequency


def schedule(up, down):
    """Codes of the hop run, the times of its two hops and its end: up a line, a fine change, and down a line."""
    first = SETTLE + WINDOW
    second = first + FINE_AFTER
    third = second + SETTLE + WINDOW
    codes = [(0.0, (HEADER, COARSE, HIGH_FINE)), (first, (HEADER, COARSE + 1, up)),
             (second, (HEADER, COARSE + 1, LOW_FINE)), (third, (HEADER, COARSE, down))]
    return codes, (first, third), third + HOLD


def main():
    _, vdd, _ = sim.corner()
    folder = sim.context()[2]
    ends = [(HEADER, COARSE, 0), (HEADER, COARSE, tuning.FINE_TOP), (HEADER, COARSE + 1, 0), (HEADER, COARSE + 1, tuning.FINE_TOP)]
    measured = tuning.frequencies(ends, "hop_ends", parallel=2, window=ENDS_WINDOW, divider=False)
    lower, upper = (measured[0], measured[1]), (measured[2], measured[3])

    # up a line with fine near its top rail, and back down a line with fine near its bottom
    up = fine_across(lower, HIGH_FINE, upper)
    down = fine_across(upper, LOW_FINE, lower)
    codes, (first, third), stop = schedule(up, down)
    step = 1 / (FASTEST * tuning.STEPS_PER_CYCLE)
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers(codes),
        tuning.BIAS,
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(divider=False),
        ".ic v(osc)=0 v(xbuf.x)=0.25",
        f".tran {step:.3g} {stop:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / 'hop.dat'} v(clk_out)",
        ".endc",
    ]
    sim.run("hop", sim.deck("larvet coarse hop", "\n".join(lines)))
    table = sim.read_wrdata(folder / "hop.dat", ["clk_out"])

    ratios = []
    for hop in (first, third):
        ratio, frequency = hop_ratio(table["time"], table["clk_out"], vdd / 2, hop, HOLD)
        if frequency > FASTEST:
            raise sim.SimError(f"the output runs at {frequency / 1e6:.0f} MHz, above the {FASTEST / 1e6:.0f} MHz that sets the time step")
        ratios.append(ratio)
    print(f"fine_up = {up}")
    print(f"fine_down = {down}")
    print(f"period_ratio_up = {ratios[0]:.5f}")
    print(f"period_ratio_down = {ratios[1]:.5f}")
    print(f"shortest_period_ratio = {min(ratios):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"hop: {error}", file=sys.stderr)
        sys.exit(1)
