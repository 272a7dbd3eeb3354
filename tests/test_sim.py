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


def test_frequency_needs_the_edges_asked_for():
    # edges near 1, 2, 3 and 4 periods
    time, value = square(800e6, 0.5, cycles=4)
    with pytest.raises(sim.SimError):
        sim.frequency(time, value, 0.9)
    assert sim.frequency(time, value, 0.9, least=3) == pytest.approx(800e6, rel=1e-3)
    with pytest.raises(sim.SimError):
        sim.frequency(time, value, 0.9, skip=2.5 / 800e6, least=3)
    with pytest.raises(ValueError):
        sim.frequency(time, value, 0.9, least=1)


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


@pytest.fixture
def ss_corner(monkeypatch):
    for name, value in (("SIGNOFF_CORNER", "ss"), ("SIGNOFF_VDD", "1.71"), ("SIGNOFF_TEMP", "125")):
        monkeypatch.setenv(name, value)
    return monkeypatch


def test_corner_reads_the_environment(ss_corner):
    assert sim.corner() == ("ss", pytest.approx(1.71), pytest.approx(125))
    ss_corner.setenv("SIGNOFF_CORNER", "ff")
    ss_corner.setenv("SIGNOFF_VDD", "1.89")
    ss_corner.setenv("SIGNOFF_TEMP", "-40")
    assert sim.corner() == ("ff", pytest.approx(1.89), pytest.approx(-40))


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_corner_variable_fails(ss_corner, name):
    ss_corner.delenv(name)
    with pytest.raises(sim.SimError, match=name):
        sim.corner()
    ss_corner.setenv(name, "")
    with pytest.raises(sim.SimError, match=name):
        sim.corner()


@pytest.mark.parametrize("name, value", [("SIGNOFF_CORNER", "sf"), ("SIGNOFF_CORNER", "TT"), ("SIGNOFF_VDD", "1.8V"),
                                         ("SIGNOFF_VDD", "1800"), ("SIGNOFF_TEMP", "hot")])
def test_unknown_or_garbled_corner_fails(ss_corner, name, value):
    ss_corner.setenv(name, value)
    with pytest.raises(sim.SimError):
        sim.corner()


def test_per_corner_takes_only_its_own_entry(ss_corner):
    table = {"tt": 1.0, "ss": 0.9, "ff": 1.4}
    assert sim.per_corner(table) == 0.9
    assert sim.per_corner(table, "ff") == 1.4
    with pytest.raises(sim.SimError):
        sim.per_corner({"tt": 1.0, "ff": 1.4})
    with pytest.raises(sim.SimError):
        sim.per_corner(table, "sf")


def test_corner_tables_hold_every_corner():
    # the loop bench reads tdc.SPAN with a default, which these keys keep out of reach
    import dco
    import tdc
    assert set(tdc.SPAN) == set(sim.CORNERS)
    assert set(dco.CORNER_SPEED) == set(sim.CORNERS)


def test_header_temperature_reads_the_one_temp_line():
    assert sim.header_temperature("* ss\n.lib x ss\n.temp -40\n.param vdd=1.71\n") == -40.0
    assert sim.header_temperature(".TEMP 125 \n") == 125.0
    for text in ("* no temperature\n", ".temp 25\n.temp 125\n", ".temp hot\n", "* .temp 25\n"):
        with pytest.raises(sim.SimError):
            sim.header_temperature(text)


def test_deck_gives_the_cells_the_header_temperature(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* ff\n.temp -40\n")
    netlist.write_text("* cells\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    text = sim.deck("title", "body")
    assert ".param larvet_celsius = -40\n" in text
    # the parameter is set after the models and before the cells that read it
    assert text.index(str(header)) < text.index("larvet_celsius") < text.index(str(netlist))
    header.write_text("* ff\n")
    with pytest.raises(sim.SimError):
        sim.deck("title", "body")
