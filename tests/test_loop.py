import pytest

import loop
import sim


def test_gains_hit_the_normalised_targets():
    lsb, step, frequency = 27e-12, 0.0008 * 800e6, 800e6
    kp, ki = loop.gains(lsb, step, frequency)
    period_step = 16 * step / frequency ** 2
    assert kp / 1024 * period_step / lsb == pytest.approx(0.165, rel=0.005)
    assert ki / 65536 * period_step / lsb == pytest.approx(0.165 ** 2 / 8, rel=0.01)


def test_gains_scale_with_lsb_and_step():
    base = loop.gains(27e-12, 640e3, 800e6)
    assert loop.gains(54e-12, 640e3, 800e6)[0] == pytest.approx(2 * base[0], abs=1)
    assert loop.gains(27e-12, 1280e3, 800e6)[0] == pytest.approx(base[0] / 2, abs=1)


def test_gains_refuse_bad_inputs():
    for arguments in ((0.0, 640e3, 800e6), (27e-12, -1.0, 800e6), (27e-12, 1.0, 800e6)):
        with pytest.raises(sim.SimError):
            loop.gains(*arguments)


def test_reference_shift_moves_only_edges_after_release():
    points = loop.reference_pwl(1e-9, 2, 5, 1.8).split()
    times = [float(word) for word in points[0::2]]
    rises = times[1::4]
    assert rises[:3] == pytest.approx([10e-9, 30e-9, 50e-9])
    assert rises[3:] == pytest.approx([71e-9, 91e-9])


def test_bits_are_msb_first():
    assert loop.bits("q", 3) == ["q2", "q1", "q0"]
    assert loop.bits("en", 1) == ["en"]
