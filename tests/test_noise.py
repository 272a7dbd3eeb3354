import math
from pathlib import Path

import numpy as np
import pytest

import noise
import sim

CASES = Path(__file__).resolve().parent / "cases"


def sine_run(period, shifts, moments, stop, steps=50):
    """A sine at the given period whose phase steps back by shifts[k] seconds at moments[k]."""
    time = np.arange(0, stop, period / steps)
    delay = np.zeros_like(time)
    for moment, shift in zip(moments, shifts):
        delay += np.where(time > moment, shift, 0.0)
    return time, 0.6 + 0.6 * np.sin(2 * np.pi * (time - delay) / period)


def test_edges_of_a_coarse_sine_within_a_femtosecond():
    period = 1.25e-9
    time, value = sine_run(period, [], [], 20 * period)
    found = noise.edges(time, value, 0.6)
    expected = np.arange(1, found.size + 1) * period / 2
    assert np.max(np.abs(found - expected)) < 1e-15


def test_settled_shifts_read_known_delays_of_both_signs():
    period = 1.25e-9
    moments = [5.3 * period, 10.7 * period, 16.2 * period]
    shifts = [2e-12, -3e-12, 0.5e-12]
    stop = 22 * period
    reference = noise.edges(*sine_run(period, [], [], stop), 0.6)
    kicked = noise.edges(*sine_run(period, shifts, moments, stop), 0.6)
    found = noise.settled_shifts(reference, kicked, moments, period)
    assert found == pytest.approx(shifts, abs=2e-15)


def test_settled_shifts_drop_one_unpaired_edge_at_the_end():
    period = 1e-9
    reference = np.arange(40) * period / 2
    kicked = reference + np.where(reference > 5e-9, 3e-12, 0.0)
    for first, second in ((reference, kicked[:-1]), (reference[:-1], kicked)):
        assert noise.settled_shifts(first, second, [5e-9], period) == pytest.approx([3e-12], abs=1e-16)


def test_settled_shifts_fail_on_unpaired_or_crowded_edges():
    period = 1e-9
    reference = np.arange(40) * period / 2
    with pytest.raises(sim.SimError):
        noise.settled_shifts(reference, reference[:-2], [5e-9], period)
    with pytest.raises(sim.SimError):
        noise.settled_shifts(reference, np.delete(reference, 20), [5e-9], period)
    with pytest.raises(sim.SimError):
        noise.settled_shifts(reference, reference + 0.4 * period, [5e-9], period)
    with pytest.raises(sim.SimError):
        noise.settled_shifts(reference, reference, [5e-9, 5.5e-9], period)


def test_cycle_phase_counts_from_the_rising_edge_before():
    rising = np.arange(10) * 2e-9
    assert noise.cycle_phase(rising, [4.5e-9, 9.9e-9]) == pytest.approx([0.25, 0.95])
    with pytest.raises(sim.SimError):
        noise.cycle_phase(rising, [-1e-9])


def test_periodic_interpolation_wraps_the_cycle():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert noise.periodic(phases, values, [0.0, 0.25, 0.95]) == pytest.approx([5.0, 2.5, 7.0])
    with pytest.raises(ValueError):
        noise.periodic(np.array([0.2, 0.2]), np.array([1.0, 2.0]), [0.1])


def test_white_noise_enters_through_the_mean_square_sensitivity():
    points = 8
    h = np.full(points, 1e12)
    white = {"m1": {"osc": np.full(points, 4e-22)}}
    slow = {"m1": {"osc": np.zeros((points, 1))}}
    a, _ = noise.phase_noise({"osc": h}, white, slow, [1e6])
    assert a == pytest.approx(1e24 * 4e-22 / (2 * math.pi) ** 2)
    a_flipped, _ = noise.phase_noise({"osc": -h}, white, slow, [1e6])
    assert a_flipped == pytest.approx(a)


def test_slow_noise_enters_through_the_mean_sensitivity_with_its_sign():
    points = 8
    h = np.where(np.arange(points) < points // 2, 1e12, -1e12)
    white = {"m1": {"osc": np.zeros(points)}}
    even = {"m1": {"osc": np.full((points, 1), 1e-20)}}
    _, cancelled = noise.phase_noise({"osc": h}, white, even, [1e4])
    assert cancelled[0] == pytest.approx(0, abs=1e-30)
    half = {"m1": {"osc": np.where(np.arange(points)[:, None] < points // 2, 1e-20, 0.0)}}
    _, kept = noise.phase_noise({"osc": h}, white, half, [1e4])
    assert kept[0] == pytest.approx((0.5e12 * 1e-10) ** 2 / (2 * math.pi * 1e4) ** 2)


def test_spectrum_and_dbc_known_answers():
    assert noise.spectrum(2.0, 0.0, 0.0, 1e5) == pytest.approx(2e-10)
    assert noise.dbc(2e-10) == pytest.approx(-100)
    assert noise.spectrum(0.0, 1e9, 0.0, 1e6) == pytest.approx(1e-9)
    assert noise.flicker_coefficient([1e4, 1e5, 1e6], [1e-3, 1e-6, 1e-9]) == pytest.approx(1e9)


def test_accumulated_jitter_grows_with_the_root_of_time():
    assert noise.accumulated_jitter(1.0, 1e9, 20e-9) == pytest.approx(1e-13)
    assert noise.accumulated_jitter(4.0, 1e9, 20e-9) == pytest.approx(2e-13)
    assert noise.accumulated_jitter(1.0, 1e9, 80e-9) == pytest.approx(2e-13)
    with pytest.raises(ValueError):
        noise.accumulated_jitter(-1.0, 1e9)


def test_edge_floor_known_answer():
    assert noise.edge_floor(1e-13, 1e9) == pytest.approx((2 * math.pi) ** 2 * 1e18 * 2e-26 / 1e9)


def test_split_white_takes_the_floor_at_its_frequency():
    frequency = np.array([1e3, 1e6, 1e8, 1e9])
    density = 1e-22 + 1e-16 / frequency
    white, excess = noise.split_white(frequency, density, white_from=1e9)
    assert white == pytest.approx(1e-22 + 1e-25)
    assert excess[0] == pytest.approx(1e-19 - 1e-25)
    assert np.all(excess >= 0)


def test_coarse_for_interpolates_the_period_and_checks_the_order():
    c, period = noise.coarse_for(1e9, 0.5e9, 2 / 3 * 1e9, top=10)
    assert c == 5 and period == pytest.approx(1.5e-9)
    assert noise.coarse_for(1e9, 0.5e9, 2e9, top=10)[0] == 0
    with pytest.raises(sim.SimError):
        noise.coarse_for(0.5e9, 1e9, 0.7e9, top=10)


def test_mismatch_of_two_readings():
    assert noise.mismatch([1.0, -1.0], [1.0, -1.0]) == 0
    assert noise.mismatch([1.1, -1.1], [0.9, -0.9]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        noise.mismatch([1.0], [1.0, 2.0])


def test_read_raw_and_device_densities_of_a_case():
    vectors = noise.read_raw(CASES / "noise_held_state.raw")
    assert vectors["frequency"] == pytest.approx([1e3, 1e6, 1e8])
    devices = noise.device_densities(vectors)
    assert set(devices) == {"m.xring.xmrn0.msky130_fd_pr__nfet_01v8", "m.xbias.xmn1.msky130_fd_pr__nfet_01v8", "rdrv_f0"}
    assert devices["m.xring.xmrn0.msky130_fd_pr__nfet_01v8"] == pytest.approx([16e-22, 4e-22, 1e-22])
    assert [noise.source_of(name) for name in sorted(devices)] == ["header_bias", "ring", None]


def test_source_of_header_and_buffer():
    assert noise.source_of("m.xring.xmph2.msky130_fd_pr__pfet_01v8_lvt") == "header_bias"
    assert noise.source_of("m.xring.xmrp0.msky130_fd_pr__pfet_01v8") == "ring"
    assert noise.source_of("m.xbuf.xmn1.msky130_fd_pr__nfet_01v8") == "buffer"
    with pytest.raises(sim.SimError):
        noise.source_of("m.xtdc.xm1.msky130_fd_pr__nfet_01v8")


def test_missing_or_garbled_noise_files_fail(tmp_path):
    with pytest.raises(sim.SimError):
        noise.read_raw(tmp_path / "absent.raw")
    text = (CASES / "noise_held_state.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) * 3 // 4])
    with pytest.raises(sim.SimError):
        noise.read_raw(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("2.0e-11", "2.0e-1x"))
    with pytest.raises(sim.SimError):
        noise.read_raw(garbled)
    headless = tmp_path / "headless.raw"
    headless.write_text(text.replace("No. Points: 3\n", ""))
    with pytest.raises(sim.SimError):
        noise.read_raw(headless)


def test_negative_or_nan_densities_fail():
    vectors = noise.read_raw(CASES / "noise_held_state.raw")
    for bad in (-1e-11, float("nan")):
        broken = dict(vectors)
        broken["onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8"] = np.array([1e-11, bad, 1e-12])
        with pytest.raises(sim.SimError):
            noise.device_densities(broken)


def test_parse_code_rejects_garbled_codes():
    assert noise.parse_code("4,8,64") == (4, 8, 64)
    for text in ("4,8", "4,x,64", "16,8,64"):
        with pytest.raises(ValueError):
            noise.parse_code(text)


def test_settled_shifts_take_a_wait_for_each_kick():
    period = 1e-9
    reference = np.arange(60) * period / 2
    moments = [5.2e-9, 12.2e-9]
    delay = np.where(reference > moments[0], 1e-12, 0.0) + np.where(reference > moments[1] + 2.5 * period, -2e-12, 0.0)
    found = noise.settled_shifts(reference, reference + delay, moments, period, [1.5, 3.0])
    assert found == pytest.approx([1e-12, -2e-12])
    with pytest.raises(sim.SimError):
        noise.settled_shifts(reference, reference + delay, moments, period, [1.5, 20.0])


def test_source_spectrum_adds_white_slow_and_floor():
    source = {"a": 2.0, "frequency": np.array([1e4, 1e6]), "slow": np.array([1e-3, 1e-9]), "floor": 1e-15}
    found = noise.source_spectrum(source, [1e5, 1e6])
    assert found == pytest.approx([2e-10 + 1e-6 + 1e-15, 2e-12 + 1e-9 + 1e-15])


def test_slow_frequency_noise_sums_the_sources_as_s_y():
    frequency = np.array([1e4, 1e6])
    sources = {"ring": {"frequency": frequency, "slow": np.array([4e-3, 1e-9])},
               "buffer": {"frequency": frequency.copy(), "slow": np.array([1e-3, 3e-9])}}
    found = noise.slow_frequency_noise({"f0": 1e9, "sources": sources})
    np.testing.assert_allclose(found["frequency"], frequency, rtol=1e-12)
    np.testing.assert_allclose(found["density"], [5e-3 * 1e8 / 1e18, 4e-9 * 1e12 / 1e18], rtol=1e-9)
    sources["buffer"]["frequency"] = np.array([1e4, 1e7])
    with pytest.raises(sim.SimError):
        noise.slow_frequency_noise({"f0": 1e9, "sources": sources})


def test_write_spectra_in_dbc(tmp_path):
    source = {"a": 2.0, "frequency": np.array([1e3, 1e8]), "slow": np.array([1e-300, 1e-300])}
    result = {"sources": {"ring": source, "buffer": dict(source, a=0.0, floor=2e-15)}}
    path = tmp_path / "spectra.csv"
    noise.write_spectra(path, result, offsets=[1e5])
    header, row = path.read_text().strip().split("\n")
    assert header == "offset_hz,ring_dbc,buffer_dbc,total_dbc"
    values = [float(value) for value in row.split(",")]
    assert values[:3] == pytest.approx([1e5, -100, -150], abs=1e-3)
    assert values[3] == pytest.approx(10 * math.log10((2e-10 + 2e-15) / 2), abs=1e-3)


def test_small_signal_cancels_the_second_order():
    s, c, q = 5.0, 2.0, 0.1
    first, second = s + c * q, s + c * (-2 * q)
    assert noise.small_signal([first], [second], -2)[0] == pytest.approx(s)
    assert noise.small_signal([second], [first], -2)[0] != pytest.approx(s)
    with pytest.raises(ValueError):
        noise.small_signal([1.0], [1.0], 1)
