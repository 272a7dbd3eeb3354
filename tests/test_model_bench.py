import os

import pytest

import model
import sim


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.option seed=1 method=trap\n.temp 25\n.param vdd=1.8\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def test_temperature_rewrites_only_the_temp_line(run_folder):
    original = os.environ["SIGNOFF_HEADER"]
    with model.temperature(-40):
        text = open(os.environ["SIGNOFF_HEADER"]).read()
        assert ".temp -40\n" in text and ".temp 25" not in text
        assert ".param vdd=1.8" in text
        assert sim.corner()[2] == -40
    assert os.environ["SIGNOFF_HEADER"] == original
    assert sim.corner()[2] == 25


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 25\n.temp 27\n"])
def test_temperature_refuses_a_header_without_one_temp_line(run_folder, text):
    (run_folder / "header.spice").write_text(text)
    with pytest.raises(sim.SimError):
        with model.temperature(125):
            pass


def test_header_codes():
    codes = model.header_codes(4, True)
    assert codes[0] == (4, 7, 0)
    assert [code for code in codes if code[1] == 7 and code[2] not in (0, 127)] == [(4, 7, 1 << bit) for bit in range(7)]
    assert model.CHECK in codes
    assert sorted(model.header_codes(2, False)) == [(2, 0, 0), (2, 7, 0), (2, 15, 0)]


def test_fine_weights_follow_the_header_period():
    entry = {"fine": [1e-12 * 2 ** bit for bit in range(7)]}
    # the other extreme runs 10% slower at the fine coarse code, so every weight grows by 10%
    table = {(3, 7, 0): 1 / 1.1e-9}
    scaled = model.fine_weights_at(entry, table, 3, 1e-9)
    assert scaled == pytest.approx([1.1e-12 * 2 ** bit for bit in range(7)])


def test_noise_follows_frequency_between_the_estimates():
    levels = [(400e6, 1e-14, 4e-12), (800e6, 3e-14, 2e-12)]
    for order in (levels, levels[::-1]):
        middle = model.noise_at(sorted(order), 600e6)
        assert middle["white"] == pytest.approx(2e-14) and middle["flicker"] == pytest.approx(3e-12)
    assert model.noise_at(levels, 800e6) == pytest.approx({"white": 3e-14, "flicker": 2e-12})
    assert model.noise_at(levels, 300e6) == pytest.approx({"white": 1e-14, "flicker": 4e-12})


@pytest.mark.parametrize("levels", [[(800e6, 1e-14, 1e-12), (400e6, 1e-14, 1e-12)], [(5e8, 1e-14, 1e-12), (5e8, 2e-14, 1e-12)]])
def test_noise_refuses_estimates_that_span_no_range(levels):
    with pytest.raises(ValueError):
        model.noise_at(levels, 6e8)


def test_noise_refuses_a_missing_estimate():
    with pytest.raises(ValueError):
        model.noise_at([(4e8, 1e-14, 1e-12)], 6e8)
