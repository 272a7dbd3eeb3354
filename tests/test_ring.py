import pytest

import ring
import sim


def test_fastest_code_is_the_top_header_with_empty_banks():
    assert ring.FASTEST_CODE == (15, 0, 0)


@pytest.mark.parametrize("corner, top", [("tt", 1800e6), ("ss", 1331e6), ("ff", 2549e6)])
def test_bound_sits_above_each_corners_top_code(corner, top):
    bound = sim.per_corner(ring.BOUND, corner)
    assert 1.1 * top < bound < 1.4 * top


def test_check_speed_fails_above_the_bound_or_a_stopped_ring():
    ring.check_speed(1.59e9, 1.6e9)
    for f_top in (1.61e9, 0.0, float("nan")):
        with pytest.raises(sim.SimError):
            ring.check_speed(f_top, 1.6e9)
