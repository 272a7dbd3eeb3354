import numpy as np
import pytest

import duty
import sim
import tuning


def clock(frequency, high, vdd=1.8, edge=50e-12, cycles=40, points=400):
    """A trapezoidal clock whose high time, measured at half of vdd, is high of each period."""
    period = 1 / frequency
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(time, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * period) / edge, 0, 1)
    return time, vdd * (rise - fall)


def table(frequency=800e6, high=0.4, current=5e-4):
    time, value = clock(frequency, high)
    return {"time": time, "clk_out": value, "osc": value * 0.7, "ibuf": np.full_like(time, current)}


def test_known_duty_frequency_and_power():
    result = duty.figures(table(), 1.8, 10e-9)
    assert result["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert result["freq_mhz"] == pytest.approx(800.0, abs=0.1)
    assert result["buffer_mw"] == pytest.approx(0.9, rel=1e-6)


def test_inverted_clock_reads_the_complement():
    inverted = table()
    inverted["clk_out"] = 1.8 - inverted["clk_out"]
    assert duty.figures(inverted, 1.8, 10e-9)["duty_pct"] == pytest.approx(60.0, abs=0.05)


def test_threshold_is_half_of_the_supply():
    # a clock that swings only to 1.2 V is read at 0.9 V, where it is high for less than its nominal share
    low = table()
    low["clk_out"] = low["clk_out"] * 1.2 / 1.8
    assert duty.figures(low, 1.8, 10e-9)["duty_pct"] < 39.9


def test_flat_output_raises():
    flat = table()
    flat["clk_out"] = np.zeros_like(flat["time"])
    with pytest.raises(sim.SimError):
        duty.figures(flat, 1.8, 10e-9)


def test_nothing_after_settling_raises():
    with pytest.raises(sim.SimError):
        duty.figures(table(), 1.8, 1e-6)


def test_missing_and_garbled_waveforms_raise(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_wrdata(tmp_path / "duty.txt", ["osc", "clk_out", "ibuf"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 1.8\n1e-12 x 1e-12 1.7\n")
    with pytest.raises(sim.SimError):
        sim.read_wrdata(garbled, ["osc", "clk_out", "ibuf"])


@pytest.mark.parametrize("frequency, fine", [(803e6, 69), (797e6, 59)])
def test_retune_moves_fine_against_the_error(frequency, fine):
    codes = {"hdr": 4, "c": 8, "fine": 64, "f_hz": 800e6, "step_hz": 6e5}
    assert duty.retune(codes, frequency)["fine"] == fine


def test_retune_past_the_band_raises():
    codes = {"hdr": 4, "c": 8, "fine": 120, "f_hz": 800e6, "step_hz": 6e5}
    with pytest.raises(sim.SimError):
        duty.retune(codes, 810e6)
    with pytest.raises(sim.SimError):
        duty.retune(dict(codes, step_hz=0), 801e6)
    with pytest.raises(sim.SimError):
        duty.retune(codes, float("nan"))


class Ring:
    """A ring whose frequency falls by step_hz a fine code, recording the codes that it is run at."""

    def __init__(self, f_at_64, step_hz):
        self.f_at_64, self.step_hz, self.fines = f_at_64, step_hz, []

    def __call__(self, codes):
        self.fines.append(codes["fine"])
        return {"duty_pct": 50.0, "freq_mhz": (self.f_at_64 - (codes["fine"] - 64) * self.step_hz) / 1e6}


CODES = {"hdr": 4, "c": 8, "fine": 64, "f_hz": 800e6, "step_hz": 6e5, "range_hz": 127 * 6e5}


def test_predicted_code_on_target_runs_once():
    ring = Ring(801.5e6, 6e5)
    codes, result = duty.settle_on_target(CODES, ring)
    assert ring.fines == [64] and codes["fine"] == 64 and result["freq_mhz"] == pytest.approx(801.5)


@pytest.mark.parametrize("f_at_64, fine, freq_mhz", [(806e6, 74, 801.0), (794e6, 54, 799.0)])
def test_one_retune_on_either_side(f_at_64, fine, freq_mhz):
    # a local step of 0.5 MHz against the band's mean of 0.6 MHz still lands within 2 MHz
    ring = Ring(f_at_64, 5e5)
    codes, result = duty.settle_on_target(CODES, ring)
    assert ring.fines == [64, fine] and codes["fine"] == fine
    assert result["freq_mhz"] == pytest.approx(freq_mhz)


def test_a_second_miss_fails_without_a_third_run():
    ring = Ring(810e6, 3e5)
    with pytest.raises(sim.SimError, match="after one retune"):
        duty.settle_on_target(CODES, ring)
    assert len(ring.fines) == 2


def test_retune_prefers_the_band_mean_to_one_code():
    codes = {"hdr": 4, "c": 8, "fine": 64, "f_hz": 800e6, "step_hz": 2e5, "range_hz": 127 * 6e5}
    assert duty.retune(codes, 803e6)["fine"] == 69


# header frequencies at mid-scale, tt, each from its own run (development decks of the four-segment ring)
LADDER = {1: 265e6, 2: 348e6, 3: 531e6, 4: 531e6, 5: 693e6, 6: 754e6, 7: 896e6, 8: 896e6, 9: 1027e6, 10: 1077e6,
          11: 1197e6, 12: 1197e6, 13: 1310e6, 14: 1353e6, 15: 1458e6}


def linear_ring(coarse_share=0.03, fine_share=0.0004, skew=None):
    """Frequencies of a ring whose period grows linearly with the coarse and fine codes, its headers at mid-scale as
    in LADDER."""
    calls = []
    mid = 1 + coarse_share * tuning.COARSE_MID + fine_share * tuning.FINE_MID + (skew(tuning.COARSE_MID) if skew else 0.0)

    def measure(points, name, window):
        calls.append((name, window))
        result = []
        for hdr, c, fine in points:
            c_term = coarse_share * c + (skew(c) if skew else 0.0)
            result.append(LADDER[hdr] * mid / (1 + c_term + fine_share * fine))
        return result
    return measure, calls


def names(calls):
    return [name for name, _ in calls]


def test_prediction_lands_on_the_target():
    measure, calls = linear_ring()
    codes = duty.predict(800e6, measure)
    assert names(calls) == ["duty_header8", "duty_header7", "duty_header6", "duty_coarse", "duty_fine0"]
    assert (codes["hdr"], codes["c"]) == (6, 6)
    frequency = measure([(codes["hdr"], codes["c"], codes["fine"])], "check", 0)[0]
    assert abs(frequency - 800e6) < 0.3e6
    assert codes["range_hz"] == pytest.approx(measure([(6, 6, 0)], "x", 0)[0] - measure([(6, 6, 127)], "x", 0)[0])


def test_headers_and_bands_use_their_own_windows():
    measure, calls = linear_ring()
    duty.predict(800e6, measure)
    windows = dict(calls)
    assert windows["duty_header8"] == windows["duty_header7"] == windows["duty_header6"] == duty.HEADER_WINDOW
    assert windows["duty_coarse"] == windows["duty_fine0"] == duty.CODE_WINDOW


def test_windows_hold_enough_edges_of_every_point_that_the_scan_can_reach():
    # a header below the target sits beside one above it, so it runs above 800 MHz over the widest neighbour ratio;
    # a window of n periods holds n rising edges whatever its phase
    widest = max(LADDER[hdr + 1] / LADDER[hdr] for hdr in tuning.HEADERS[:-1])
    assert duty.HEADER_WINDOW * duty.TARGET_HZ / widest >= duty.EDGES
    assert duty.CODE_WINDOW * 500e6 >= duty.EDGES


def restorer(slope, frequency=800e6, vc=0.3, duration=7e-9, points=20000):
    """osc and x of a ring whose coupling capacitor charges at slope V/s."""
    time = np.linspace(0, duration, points)
    osc = 0.6 + 0.5 * np.sin(2 * np.pi * frequency * time)
    return time, osc, osc + vc + slope * time


@pytest.mark.parametrize("slope", [6.8e6, -2.4e6, 0.0])
def test_coupling_drift_known_slope(slope):
    assert duty.coupling_drift(*restorer(slope), 2e-9, 7e-9) == pytest.approx(slope, abs=2e4)


def test_coupling_drift_refuses_a_stopped_ring_or_a_short_window():
    time, osc, x = restorer(1e6)
    with pytest.raises(sim.SimError):
        duty.coupling_drift(time, np.full_like(time, 0.6), x, 2e-9, 7e-9)
    with pytest.raises(sim.SimError):
        duty.coupling_drift(time, osc, x, 2e-9, 5e-9)
    x[5000] = np.nan
    with pytest.raises(sim.SimError):
        duty.coupling_drift(time, osc, x, 0.0, 7e-9)


def test_settled_start_is_the_secant_zero():
    # drift = -(start - 0.4) / 16 ns
    drifts = [-(start - 0.4) / 16e-9 for start in (0.25, 0.45)]
    assert duty.settled_start((0.25, 0.45), drifts) == pytest.approx(0.4)
    assert duty.settled_start((0.25, 0.45), [-(start - 0.5) / 16e-9 for start in (0.25, 0.45)]) == pytest.approx(0.5)


def test_settled_start_refuses_a_drift_that_rises_with_the_start():
    with pytest.raises(sim.SimError):
        duty.settled_start((0.25, 0.45), (-1e6, 1e6))
    with pytest.raises(sim.SimError):
        duty.settled_start((0.45, 0.25), (1e6, -1e6))
    with pytest.raises(sim.SimError):
        duty.settled_start((0.25, 0.45), (float("nan"), -1e6))


def test_drift_points_reads_the_change_between_the_halves():
    first, second = clock(800e6, 0.47, cycles=8), clock(800e6, 0.48, cycles=8)
    time = np.concatenate([first[0], second[0][1:] + first[0][-1]])
    value = np.concatenate([first[1], second[1][1:]])
    assert duty.drift_points(time, value, 1.8, 0.0, time[-1]) == pytest.approx(1.0, abs=0.05)
    assert duty.drift_points(*clock(800e6, 0.47, cycles=16), 1.8, 0.0, 20e-9) == pytest.approx(0.0, abs=0.01)


def test_deck_starts_the_restorer_where_asked(tmp_path):
    text = duty.body(["* drivers"], tmp_path, 0.3976, 10e-9, 2.5e-11, "probe", ("v(osc)", "v(xbuf.x)"))
    assert "vhold hold 0 0.3976" in text
    assert "shold hold xbuf.x release 0 hold_switch" in text
    assert ".ic v(osc)=0\n" in text
    assert ".tran 2.5e-11 1e-08 0 2.5e-11" in text
    assert f"wrdata {tmp_path}/probe.txt v(osc) v(xbuf.x)" in text


def scan(table, target):
    measured = {}
    order = []
    hdr = duty.next_header(measured, target)
    while hdr is not None:
        order.append(hdr)
        measured[hdr] = table[hdr]
        hdr = duty.next_header(measured, target)
    return order, tuning.nearest(measured, target)


@pytest.mark.parametrize("target, order, choice", [
    (800e6, [8, 7, 6], 6), (1.0e9, [8, 9], 9), (600e6, [8, 7, 6, 5, 4], 4), (1.2e9, [8, 9, 10, 11, 12, 13], 11),
    (1.4e9, [8, 9, 10, 11, 12, 13, 14, 15], 14), (200e6, [8, 7, 6, 5, 4, 3, 2, 1], 1),
    (2e9, [8, 9, 10, 11, 12, 13, 14, 15], 15)])
def test_header_scan_stops_once_bracketed_in_either_direction(target, order, choice):
    assert scan(LADDER, target) == (order, choice)


def test_header_scan_picks_what_a_full_scan_picks():
    for target in np.geomspace(200e6, 2e9, 401):
        order, choice = scan(LADDER, target)
        # a level pair may be taken for its twin, which runs at the same frequency
        assert LADDER[choice] == LADDER[tuning.nearest(LADDER, target)]
        assert len(order) <= 8


def test_header_scan_refuses_falling_or_garbled_tables():
    with pytest.raises(sim.SimError, match="do not rise"):
        duty.next_header({3: 800e6, 4: 700e6}, 750e6)
    with pytest.raises(sim.SimError, match="do not rise"):
        duty.next_header({5: 800e6, 6: 800e6}, 750e6)
    with pytest.raises(sim.SimError, match="do not rise"):
        duty.next_header({7: 820e6, 8: 800e6}, 750e6)
    with pytest.raises(sim.SimError):
        duty.next_header({4: float("nan")}, 800e6)
    with pytest.raises(sim.SimError):
        duty.next_header({4: -1e9}, 800e6)
    with pytest.raises(ValueError):
        duty.next_header({2: 500e6, 4: 900e6}, 800e6)
    with pytest.raises(ValueError):
        duty.next_header({15: 1e9, 16: 1.2e9}, 800e6)


def test_a_level_pair_may_read_a_little_either_way():
    # headers 3 and 4 carry one current, so 4 may read just below 3, while 5 must rise above 4
    assert duty.next_header({3: 800e6, 4: 799e6}, 750e6) == 2
    assert duty.next_header({3: 799e6, 4: 800e6}, 850e6) == 5
    assert duty.next_header({3: 700e6, 4: 699e6, 5: 800e6}, 750e6) is None
    with pytest.raises(sim.SimError, match="do not rise"):
        duty.next_header({3: 800e6, 4: 799e6, 5: 799e6}, 750e6)
    assert duty.rises((11, 12), 1e9, 1.0099e9) and duty.rises((11, 12), 1.0099e9, 1e9)
    # mismatch can put the second of a pair above the first by more than the share, which is still a rise
    assert duty.rises((7, 8), 882.6e6, 891.8e6)
    assert not duty.rises((11, 12), 1.011e9, 1e9) and not duty.rises((12, 13), 1e9, 1e9)


def test_header_scan_fails_on_a_falling_ring():
    def falling(points, name, window):
        return [1.2e9 / 1.15 ** (hdr - 4) for hdr, _, _ in points]
    with pytest.raises(sim.SimError, match="do not rise"):
        duty.predict(800e6, falling)


@pytest.mark.parametrize("sign, coarse", [(1, 6), (-1, 5)])
def test_prediction_moves_to_the_next_band_either_way(sign, coarse):
    # a bowed coarse curve puts the target outside the band that the straight line predicts, 7 and 4
    measure, calls = linear_ring(skew=lambda c: sign * 0.04 * c * (15 - c) / 56)
    codes = duty.predict(800e6, measure)
    assert names(calls)[-3:] == ["duty_coarse", "duty_fine0", "duty_fine1"]
    assert (codes["hdr"], codes["c"]) == (6, coarse)
    frequency = measure([(codes["hdr"], codes["c"], codes["fine"])], "check", 0)[0]
    assert abs(frequency - 800e6) < 0.3e6


def test_prediction_outside_every_band_fails():
    measure, _ = linear_ring(coarse_share=0.001, fine_share=0.00001)
    with pytest.raises(sim.SimError):
        duty.predict(400e6, measure)
    flat, _ = linear_ring(coarse_share=0.0)
    with pytest.raises(sim.SimError):
        duty.predict(800e6, flat)


@pytest.mark.parametrize("start, frequency, fine", [(89, 797.69e6, 66), (60, 803e6, 94)])
def test_retune_interpolates_toward_the_end_on_the_targets_side(start, frequency, fine):
    # an ff sample overshot with the band's mean step: ends 806.8 and 797.1 MHz, fine 89 read 797.69 MHz
    codes = {"hdr": 3, "c": 8, "fine": start, "range_hz": 9.7e6, "ends_hz": (806.8e6, 797.1e6)}
    assert duty.retune(codes, frequency)["fine"] == fine


def test_retune_falls_back_to_the_mean_when_the_end_does_not_bracket():
    # a bank that reverses leaves the target outside the measured code and its end
    codes = {"hdr": 3, "c": 8, "fine": 89, "range_hz": 127 * 2e5, "ends_hz": (799e6, 797.1e6)}
    assert duty.retune(codes, 798e6)["fine"] == 79
