import pytest

import power
import sim


def test_power_known_answer():
    assert power.power_mw(-1e-3, 1.8) == pytest.approx(1.8)
    assert power.power_mw(-2.5e-3, 1.8) == pytest.approx(4.5)


def test_power_refuses_a_sinking_supply_or_no_supply():
    with pytest.raises(sim.SimError):
        power.power_mw(1e-3, 1.8)
    with pytest.raises(sim.SimError):
        power.power_mw(-1e-3, 0.0)
    with pytest.raises(sim.SimError):
        power.power_mw(-1e-3, float("nan"))
