import numpy as np
import pytest

import sim


def square(frequency, duty, cycles=20, steps=400):
    time = np.linspace(0, cycles / frequency, cycles * steps + 1)
    phase = (time * frequency) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_frequency_known_answer():
    time, value = square(800e6, 0.5)
    assert sim.frequency(time, value, 0.9) == pytest.approx(800e6, rel=1e-3)


def test_duty_cycle_known_answer_and_polarity():
    time, value = square(800e6, 0.3)
    assert sim.duty_cycle(time, value, 0.9) == pytest.approx(0.3, abs=0.005)
    assert sim.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=0.005)


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert sim.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert sim.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_garbled_waveforms_fail():
    with pytest.raises(sim.SimError):
        sim.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(sim.SimError):
        sim.frequency(*square(1e9, 0.5, cycles=3), 0.9)


def test_wrdata_missing_or_ragged(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_wrdata(tmp_path / "absent.txt", ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(sim.SimError):
        sim.read_wrdata(path, ["a"])
    assert sim.read_wrdata(path, ["a", "b"])["b"] == pytest.approx([2, 2])


def test_log_errors_and_missing_measures():
    with pytest.raises(sim.SimError):
        sim.check_log("Error: measure  t1  when(WHEN) : out of interval\n", "x")
    with pytest.raises(sim.SimError):
        sim.measures("period = 1.25e-09\n", ["duty"])
    assert sim.measures("period = 1.25e-09\n", ["period"])["period"] == pytest.approx(1.25e-9)
