import numpy as np
import pytest

import bias
import sim


def test_spread_takes_the_worst_side_in_both_orders():
    assert bias.spread({-40: 90e6, 25: 100e6, 125: 115e6}) == pytest.approx(15)
    assert bias.spread({125: 80e6, 25: 100e6, -40: 110e6}) == pytest.approx(20)


def test_spread_needs_the_room_temperature_value():
    with pytest.raises(ValueError):
        bias.spread({-40: 90e6, 125: 110e6})


def test_header_current_mean_and_sign():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert bias.header_current(time, current, 0, 10e-9) == pytest.approx(2e-3, rel=1e-2)
    assert bias.header_current(time, current, 6e-9, 10e-9) == pytest.approx(3e-3)
    with pytest.raises(sim.SimError):
        bias.header_current(time, current, 20e-9, 30e-9)


def test_started_known_answers():
    time = np.linspace(0, 12e-6, 1201)
    final = 0.3
    vbp = np.where(time < bias.START_AT, 1.8, final + 1.5 * np.exp(-(time - bias.START_AT) / 1.6e-6))
    st = np.where(time < bias.START_AT + 1e-6, 1.5, 0.0)
    assert bias.started(time, vbp, st, final) == 1
    assert bias.started(time, vbp, np.full_like(time, 1.5), final) == 0
    assert bias.started(time, np.full_like(time, 1.8), st, final) == 0
    with pytest.raises(sim.SimError):
        bias.started(time[time > bias.START_AT], vbp[time > bias.START_AT], st[time > bias.START_AT], final)


def test_header_at_replaces_the_temperature(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib x tt\n.temp 25\n.param vdd=1.8\n")
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = bias.header_at(-40)
    assert ".temp -40" in text and ".temp 25" not in text
    header.write_text(".lib x tt\n")
    with pytest.raises(sim.SimError):
        bias.header_at(125)


def test_startup_covers_both_ends_and_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert bias.startup_temperatures() == [-40, 25, 85, 125]
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert bias.startup_temperatures() == [-40, 25, 125]


def test_labels_of_temperatures():
    assert bias.label(-40) == "m40"
    assert bias.label(125) == "125"
    assert bias.label(85.0) == "85"
