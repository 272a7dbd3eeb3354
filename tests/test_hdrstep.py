import numpy as np
import pytest

import hdrstep
import sim
import tuning


def swept_sine(final, share, tau, step_at, stop, points=400000):
    """A sine whose frequency is final * (1 + share * exp(-(t - step_at) / tau)) after step_at."""
    time = np.linspace(0, stop, points)
    frequency = np.where(time < step_at, final * (1 + share), final * (1 + share * np.exp(-(time - step_at) / tau)))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(np.diff(time) * frequency[1:])))
    return time, 0.9 + 0.8 * np.sin(phase)


def test_settle_error_reads_the_frequency_half_a_microsecond_after_the_step():
    step_at, final = 20e-9, 250e6
    time, osc = swept_sine(final, 0.01, 0.25e-6, step_at, 0.6e-6)
    expected = 1.0 * np.exp(-0.5 / 0.25)
    assert hdrstep.settle_error(time, osc, step_at, 0.5e-6, final) == pytest.approx(expected, rel=0.05)
    assert hdrstep.settle_error(time, osc, step_at, 0.25e-6, final) == pytest.approx(np.exp(-1), rel=0.05)


def test_settle_error_is_unsigned_and_relative_to_the_final_value():
    step_at, final = 20e-9, 250e6
    time, osc = swept_sine(final, -0.01, 0.25e-6, step_at, 0.6e-6)
    assert hdrstep.settle_error(time, osc, step_at, 0.5e-6, final) == pytest.approx(np.exp(-2), rel=0.05)
    assert hdrstep.settle_error(time, osc, step_at, 0.5e-6, 2 * final) == pytest.approx(50, rel=0.01)


def test_settle_error_refuses_a_short_run_or_no_final_value():
    time, osc = swept_sine(250e6, 0.01, 0.25e-6, 20e-9, 0.4e-6)
    with pytest.raises(sim.SimError):
        hdrstep.settle_error(time, osc, 20e-9, 0.5e-6, 250e6)
    time, osc = swept_sine(250e6, 0.01, 0.25e-6, 20e-9, 0.6e-6)
    with pytest.raises(sim.SimError):
        hdrstep.settle_error(time, osc, 20e-9, 0.5e-6, 0.0)
    with pytest.raises(sim.SimError):
        hdrstep.settle_error(time, np.full_like(osc, 0.9), 20e-9, 0.5e-6, 250e6)


def bump(time, centre, height, width=5e-9):
    return height * np.exp(-((time - centre) / width) ** 2)


def test_excursion_takes_the_larger_side_in_both_orders():
    time = np.linspace(0, 200e-9, 20001)
    base = 0.75
    up_first = base + bump(time, 60e-9, 3e-3) + bump(time, 120e-9, -5e-3)
    down_first = base + bump(time, 60e-9, -5e-3) + bump(time, 120e-9, 3e-3)
    assert hdrstep.excursion(time, up_first, 20e-9) == pytest.approx(5e-3, rel=1e-3)
    assert hdrstep.excursion(time, down_first, 20e-9) == pytest.approx(5e-3, rel=1e-3)
    assert hdrstep.excursion(time, base + bump(time, 60e-9, 5e-3) + bump(time, 120e-9, -3e-3), 20e-9) == pytest.approx(5e-3, rel=1e-3)


def test_excursion_reads_only_up_to_its_end():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.75 + bump(time, 40e-9, 3e-3) + bump(time, 120e-9, -5e-3)
    assert hdrstep.excursion(time, value, 20e-9, until=80e-9) == pytest.approx(3e-3, rel=1e-3)
    assert hdrstep.excursion(time, value, 20e-9) == pytest.approx(5e-3, rel=1e-3)
    with pytest.raises(sim.SimError):
        hdrstep.excursion(time, value, 20e-9, until=20e-9)


def test_excursion_needs_a_span_before_the_step():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(sim.SimError):
        hdrstep.excursion(time, np.full_like(time, np.nan), 20e-9)


def stair_current(order, charges, stop, points=200001):
    """Current into a holding source that moves each header's charge in a 5 ns pulse, with ring ripple."""
    time = np.linspace(0, stop, points)
    current = 2e-4 * np.sin(2 * np.pi * 700e6 * time)
    level = 0.0
    for start, (hdr, _, _) in hdrstep.stair_codes(order)[1:]:
        inside = (time > start) & (time < start + 5e-9)
        current[inside] += (charges[hdr] - level) / 5e-9
        level = charges[hdr]
    return time, current


def test_plateau_charges_known_staircase():
    order = hdrstep.staircase()
    assert order == [7, 6, 5, 4, 3, 2, 1]
    charges = {7: 0.0, 6: -8e-15, 5: -9.5e-15, 4: -7e-15, 3: -4e-15, 2: 0.5e-15, 1: 1e-15}
    stop = hdrstep.STAIR_FIRST + hdrstep.STAIR_DWELL * (len(order) - 1)
    time, current = stair_current(order, charges, stop)
    measured = hdrstep.plateau_charges(time, current, order)
    for hdr in order:
        assert measured[hdr] == pytest.approx(charges[hdr], abs=0.1e-15)
    assert hdrstep.worst_pair(measured) == (5, 1)


def test_plateau_charges_refuse_short_or_garbled_runs():
    order = hdrstep.staircase()
    stop = hdrstep.STAIR_FIRST + hdrstep.STAIR_DWELL * (len(order) - 1)
    time = np.linspace(0, stop / 2, 10001)
    with pytest.raises(sim.SimError):
        hdrstep.plateau_charges(time, np.zeros_like(time), order)
    time = np.linspace(0, stop, 10001)
    current = np.zeros_like(time)
    current[500] = np.nan
    with pytest.raises(sim.SimError):
        hdrstep.plateau_charges(time, current, order)
    with pytest.raises(ValueError):
        hdrstep.plateau_charges(time, np.zeros_like(time), [7, 6, 6, 1])


def test_worst_pair_in_both_orders():
    assert hdrstep.worst_pair({7: 0.0, 5: -9e-15, 1: 1e-15}) == (5, 1)
    assert hdrstep.worst_pair({1: 1e-15, 5: -9e-15, 7: 0.0}) == (5, 1)
    assert hdrstep.worst_pair({7: 0.0, 1: -3e-15, 4: 2e-15}) == (4, 1)
    assert hdrstep.worst_pair({7: 5e-15, 1: -3e-15, 4: 2e-15}) == (7, 1)
    with pytest.raises(ValueError):
        hdrstep.worst_pair({7: 0.0})
    with pytest.raises(ValueError):
        hdrstep.worst_pair({7: 0.0, 1: float("nan")})


def test_worst_in_both_orders_and_refuses_bad_values():
    assert hdrstep.worst({"71": 0.03, "17": 0.08}) == 0.08
    assert hdrstep.worst({"17": 0.08, "71": 0.03}) == 0.08
    with pytest.raises(ValueError):
        hdrstep.worst({})
    with pytest.raises(ValueError):
        hdrstep.worst({"71": float("nan"), "17": 0.01})


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert hdrstep.window_mean(time, time * 1e8, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-2)
    with pytest.raises(sim.SimError):
        hdrstep.window_mean(time, time, 20e-9, 30e-9)


def test_loaded_sets_every_bank_line():
    hdr, coarse, fine = hdrstep.loaded(7)
    levels = tuning.ports(hdr, coarse, fine)
    assert all(levels[port] == 1 for port in tuning.PORTS if not port.startswith("hdr"))
    assert [levels[f"hdr{bit}"] for bit in range(tuning.HEADER_BITS)] == [1, 1, 1]
    assert tuning.ports(*hdrstep.loaded(1))["hdr1"] == 0


def test_control_lines_run_plain_or_drop_the_bound_over_the_coarse_span():
    plain = hdrstep.control_lines("out.dat", ["v(osc)"])
    assert "run" in plain and "resume" not in plain
    assert plain[-2:] == ["wrdata out.dat v(osc)", ".endc"]
    lines = hdrstep.control_lines("out.dat", ["v(osc)", "v(vbp)"], coarse=(50e-9, 420e-9))
    assert lines.index("stop when time > 5e-08") < lines.index("run") < lines.index("stop when time > 4.2e-07")
    first, second = [index for index, line in enumerate(lines) if line == "resume"]
    assert lines.index("set nostepsizelimit") < first < lines.index("unset nostepsizelimit") < second
    assert "option trtol=20" in lines[:first] and lines[second - 1] == "option trtol=7"
    assert lines[-2] == "wrdata out.dat v(osc) v(vbp)"
    with pytest.raises(ValueError):
        hdrstep.control_lines("out.dat", ["v(osc)"], coarse=(420e-9, 50e-9))


def test_coarse_span_leaves_the_peak_and_the_window_at_the_bound():
    start, stop = hdrstep.coarse_span()
    assert start == pytest.approx(50e-9)
    assert stop == pytest.approx(420e-9)
    assert hdrstep.coarse_span(step_at=0, delay=1e-6, window=100e-9) == pytest.approx((30e-9, 870e-9))


def test_check_fine_refuses_a_coarse_or_missing_read_span():
    step = 26.1e-12
    time = np.concatenate((np.linspace(0, 420e-9, 600), 420e-9 + step * np.arange(1, 4600)))
    hdrstep.check_fine(time, 500e-9, step)
    with pytest.raises(sim.SimError):
        hdrstep.check_fine(time, 400e-9, step)
    with pytest.raises(sim.SimError):
        hdrstep.check_fine(np.delete(time, -1000), 500e-9, step)
    with pytest.raises(sim.SimError):
        hdrstep.check_fine(time, 600e-9, step)
