import re

import numpy as np
import pytest

import band
import sim
import tuning


def ring(frequency, stop, phase=0.0, step=2e-12):
    time = np.arange(0, stop, step)
    return time, 0.7 + 0.6 * np.sin(2 * np.pi * (frequency * time + phase))


def test_codes_are_the_ends_of_the_band():
    assert band.TOP == (15, 0, 0)
    assert band.LOW == (1, tuning.COARSE_TOP, tuning.FINE_TOP) == (1, 15, 127)
    assert band.name_of(band.TOP) != band.name_of(band.LOW)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("code", [band.TOP, band.LOW])
def test_windows_hold_five_whole_cycles_at_the_slowest_bound_at_any_phase(code, corner):
    slowest = band.SLOWEST[corner][code]
    length = band.window(code, corner)
    assert length * slowest == pytest.approx(band.CYCLES + 1)
    phases = np.linspace(0, 1, 8, endpoint=False)
    just_above = 1.001 * slowest
    for phase in phases:
        time, wave = ring(just_above, 2 * length, phase, step=length / 20000)
        assert band.cycle_frequency(time, wave, 0, length) == pytest.approx(just_above, rel=1e-4)

    # below the bound some phase leaves fewer than five whole cycles, and that fails
    failures = 0
    for phase in phases:
        time, wave = ring(0.95 * slowest, 2 * length, phase, step=length / 20000)
        try:
            band.cycle_frequency(time, wave, 0, length)
        except sim.SimError:
            failures += 1
    assert failures > 0


def test_cycle_frequency_known_answer():
    time, wave = ring(1.3e9, 20e-9)
    assert band.cycle_frequency(time, wave, 5e-9, 15e-9) == pytest.approx(1.3e9, rel=1e-4)
    assert band.cycle_frequency(time, 1.4 - wave, 5e-9, 15e-9) == pytest.approx(1.3e9, rel=1e-4)


def test_cycle_frequency_counts_whole_cycles_between_edges():
    # rising edges at 0.25, 1.25, 2.25 ... ns, so up to 5.3 ns there are six and five whole cycles
    time, wave = ring(1e9, 10e-9, phase=-0.25)
    assert band.cycle_frequency(time, wave, 0, 5.3e-9) == pytest.approx(1e9, rel=1e-4)
    with pytest.raises(sim.SimError):
        band.cycle_frequency(time, wave, 0, 5.2e-9)
    assert band.cycle_frequency(time, wave, 0, 4.3e-9, cycles=4) == pytest.approx(1e9, rel=1e-4)


def test_cycle_frequency_fails_on_a_flat_ring_or_no_samples():
    time, wave = ring(1e9, 10e-9)
    with pytest.raises(sim.SimError):
        band.cycle_frequency(time, np.full_like(time, 0.7), 0, 10e-9)
    with pytest.raises(sim.SimError):
        band.cycle_frequency(time, wave, 20e-9, 30e-9)


def test_header_voltage_is_the_supply_less_the_mean_rail():
    time = np.linspace(0, 10e-9, 10001)
    ripple = 1.3 + 0.05 * np.sin(2 * np.pi * 1e9 * time)
    assert band.header_voltage(time, ripple, 1.71, 0, 10e-9) == pytest.approx(0.41, abs=1e-5)
    ramp = np.interp(time, [0, 10e-9], [1.0, 1.2])
    assert band.header_voltage(time, ramp, 1.8, 0, 10e-9) == pytest.approx(0.7, abs=1e-6)
    assert band.header_voltage(time, ramp, 1.8, 5e-9, 10e-9) == pytest.approx(0.65, abs=1e-6)
    assert band.header_voltage(time, ramp + 1.0, 1.8, 0, 10e-9) == pytest.approx(-0.3, abs=1e-6)


def test_header_voltage_fails_on_no_samples_or_a_garbled_rail():
    time = np.linspace(0, 10e-9, 10001)
    rail = np.full_like(time, 1.3)
    with pytest.raises(sim.SimError):
        band.header_voltage(time, rail, 1.8, 20e-9, 30e-9)
    rail[5000] = np.nan
    with pytest.raises(sim.SimError):
        band.header_voltage(time, rail, 1.8, 0, 10e-9)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_check_speed_fails_a_code_above_its_bound(corner):
    for code in (band.TOP, band.LOW):
        fastest = band.FASTEST[corner][code]
        band.check_speed(code, 0.99 * fastest, corner)
        with pytest.raises(sim.SimError):
            band.check_speed(code, 1.01 * fastest, corner)


def test_bounds_fail_an_unknown_corner_and_keep_the_step_below_the_slowest_period():
    with pytest.raises(sim.SimError):
        band.window(band.TOP, "fs")
    for corner in ("tt", "ss", "ff"):
        for code in (band.TOP, band.LOW):
            assert band.FASTEST[corner][code] > 1.5 * band.SLOWEST[corner][code]


def test_band_deck_runs_each_code_with_the_divider_input_as_load(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* ss\n.temp -40\n")
    netlist.write_text(".subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div\n.ends larvet_div\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", "ss"), ("VDD", "1.71"), ("TEMP", "-40")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    for code in (band.TOP, band.LOW):
        text = band.band_deck(code)
        step, stop = (float(value) for value in re.search(r"(?m)^\.tran (\S+) (\S+)$", text).groups())
        assert step == pytest.approx(1 / (band.FASTEST["ss"][code] * tuning.STEPS_PER_CYCLE), rel=1e-2)
        assert stop == pytest.approx(band.SETTLE[code] + band.window(code, "ss"))
        assert "cdiv clk_fb 0 4f" in text and "xdiv" not in text and "vsup vdd 0 1.71" in text
        assert f"wrdata {tmp_path / band.name_of(code)}.dat v(osc) v(vring)" in text
    top = band.band_deck(band.TOP)
    assert re.search(r"(?m)^vdrv_hdr3 drv_hdr3 0 pwl\(0 1\.71\)$", top) and re.search(r"(?m)^vdrv_c0 drv_c0 0 pwl\(0 0\)$", top)
    low = band.band_deck(band.LOW)
    assert re.search(r"(?m)^vdrv_hdr1 drv_hdr1 0 pwl\(0 0\)$", low) and re.search(r"(?m)^vdrv_fu6 drv_fu6 0 pwl\(0 1\.71\)$", low)
    assert re.search(r"(?m)^vdrv_hdr3 drv_hdr3 0 pwl\(0 0\)$", low)
    # ss holds trim code 2: trim1 high, trim0 low
    for text in (top, low):
        assert re.search(r"(?m)^vdrv_trim0 drv_trim0 0 0$", text) and re.search(r"(?m)^vdrv_trim1 drv_trim1 0 1\.71$", text)
        assert "xbias vdd 0 en vbp trim0 trim1 larvet_bias" in text
