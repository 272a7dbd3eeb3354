import numpy as np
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


def band_model(hdr, c, fine):
    """Frequency that rises with the header and falls with every coarse and fine unit, the period linear in fine."""
    top = 1150e6 * 1.25 ** (hdr - 4)
    period = 1 / (top * (1 - 0.035 * c)) * (1 + 0.06 * fine / 127)
    return 1 / period


def fake_reader(monkeypatch, model=band_model, coarse_share=1.0):
    for name, value in (("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    calls = []

    def read_codes(name, points, bounds):
        assert len(points) == len(bounds)
        calls.append(name)
        share = coarse_share if name == "power_coarse" else 1.0
        return [share * model(*point) for point in points]

    monkeypatch.setattr(power, "read_codes", read_codes)
    return calls


def test_search_picks_header_coarse_and_fine_in_the_controllers_order(monkeypatch):
    calls = fake_reader(monkeypatch)
    codes = power.search(800e6)
    headers = {hdr: band_model(hdr, 8, 64) for hdr in range(1, 8)}
    hdr = min(headers, key=lambda key: abs(np.log(headers[key] / 800e6)))
    assert codes["hdr"] == hdr == 4
    coarse = {c: band_model(hdr, c, 64) for c in range(16)}
    assert codes["c"] == min(coarse, key=lambda key: abs(np.log(coarse[key] / 800e6))) == 8
    assert band_model(hdr, codes["c"], codes["fine"]) == pytest.approx(800e6, rel=1e-3)
    assert calls == ["power_header", "power_coarse", "power_fine8"]


def test_search_moves_to_the_next_band_when_the_target_lies_outside(monkeypatch):
    # a coarse sweep that reads 5 % fast picks a band one line too slow, whose ends miss the target
    calls = fake_reader(monkeypatch, coarse_share=1.05)
    codes = power.search(800e6)
    assert calls == ["power_header", "power_coarse", "power_fine9", "power_fine8"]
    assert codes["c"] == 8
    assert band_model(codes["hdr"], codes["c"], codes["fine"]) == pytest.approx(800e6, rel=1e-3)


def test_search_fails_outside_the_band_table(monkeypatch):
    fake_reader(monkeypatch, lambda hdr, c, fine: 0.1 * band_model(hdr, c, fine))
    with pytest.raises(sim.SimError):
        power.search(800e6)


def test_header_bound_follows_the_corner_and_reader_checks_its_bounds(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert power.header_bound(1) == pytest.approx(130e6 * 1.25)
    assert power.header_bound(7) > power.header_bound(6)
    with pytest.raises(ValueError):
        power.read_codes("x", [(4, 8, 64)], [])
    with pytest.raises(ValueError):
        power.read_codes("x", [(4, 8, 64)], [0.0])


def test_frequency_edges_lie_inside_the_run():
    assert power.LAST_RISE / power.TARGET_HZ < 0.95 * (power.SETTLE + power.WINDOW)
    assert power.FIRST_RISE / power.TARGET_HZ > 4e-9
