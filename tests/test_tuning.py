import re
import sys
from pathlib import Path

import numpy as np
import pytest

import sim
import tuning

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import plant  # noqa: E402


def test_ports_map_each_bit():
    levels = tuning.ports(13, 9, 69)
    assert [levels[f"hdr{k}"] for k in range(4)] == [1, 0, 1, 1]
    assert [levels[f"c{k}"] for k in range(15)] == [1] * 9 + [0] * 6
    assert [levels[f"fb{k}"] for k in range(4)] == [1, 0, 1, 0]
    assert [levels[f"fu{k}"] for k in range(7)] == [1, 1, 1, 1, 0, 0, 0]
    assert set(levels) == set(tuning.PORTS)
    assert len(tuning.PORTS) == 4 + 15 + 4 + 7


@pytest.mark.parametrize("fine, binary, unary", [(0, [0] * 4, [0] * 7), (15, [1] * 4, [0] * 7), (16, [0] * 4, [1] + [0] * 6),
                                                 (47, [1] * 4, [1, 1, 0, 0, 0, 0, 0]), (112, [0] * 4, [1] * 7),
                                                 (127, [1] * 4, [1] * 7)])
def test_fine_code_splits_into_binary_groups_and_unary_lines(fine, binary, unary):
    levels = tuning.ports(1, 0, fine)
    assert [levels[f"fb{k}"] for k in range(4)] == binary
    assert [levels[f"fu{k}"] for k in range(7)] == unary


def test_fine_lines_weigh_the_code_and_match_the_controller():
    units = {**{f"fb{k}": 2 ** k for k in range(4)}, **{f"fu{k}": 16 for k in range(7)}}
    for fine in range(tuning.FINE_TOP + 1):
        levels = tuning.ports(1, 0, fine)
        assert sum(units[name] * levels[name] for name in units) == fine
        binary, unary = plant.fine_lines(fine)
        assert [levels[f"fb{k}"] for k in range(4)] == [binary >> k & 1 for k in range(4)]
        assert [levels[f"fu{k}"] for k in range(7)] == [unary >> k & 1 for k in range(7)]
    # every carry into a unary line switches it and the four binary groups, 16 to 31 units
    for fine in range(15, tuning.FINE_TOP, 16):
        low, high = tuning.ports(1, 0, fine), tuning.ports(1, 0, fine + 1)
        assert sorted(name for name in units if low[name] != high[name]) == ["fb0", "fb1", "fb2", "fb3", f"fu{fine // 16}"]


def test_coarse_code_is_a_thermometer():
    assert [tuning.ports(1, 0, 0)[f"c{k}"] for k in range(15)] == [0] * 15
    assert [tuning.ports(1, 15, 0)[f"c{k}"] for k in range(15)] == [1] * 15
    for c in range(tuning.COARSE_TOP):
        low, high = tuning.ports(1, c, 0), tuning.ports(1, c + 1, 0)
        assert [name for name in tuning.PORTS if low[name] != high[name]] == [f"c{c}"]


@pytest.mark.parametrize("code", [(16, 0, 0), (1, 16, 0), (1, 0, 128), (-1, 0, 0), (1, 2.0, 0), (True, 0, 0)])
def test_ports_refuse_codes_out_of_range(code):
    with pytest.raises(ValueError):
        tuning.ports(*code)


def test_drivers_step_only_changed_ports(monkeypatch):
    lines = tuning.drivers([(0, (1, 0, 0)), (30e-9, (1, 1, 0))], prefix="x_", vdd=1.8, trim=2)
    sources = {line.split()[0]: line for line in lines if line.startswith("vdrv_")}
    assert "3e-08 0 3.008e-08 1.8" in sources["vdrv_c0"]
    assert sources["vdrv_hdr0"].endswith("pwl(0 1.8)")
    assert sources["vdrv_c1"].endswith("pwl(0 0)")
    assert f"rdrv_c0 drv_c0 x_c0 {tuning.SOURCE_OHMS}" in lines
    assert sources["vdrv_trim0"].endswith(" 0") and sources["vdrv_trim1"].endswith(" 1.8")
    assert f"rdrv_trim1 drv_trim1 x_trim1 {tuning.SOURCE_OHMS}" in lines


def test_drivers_hold_the_corners_trim_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    for name, trim0, trim1 in (("tt", 1, 0), ("ss", 0, 1), ("ff", 0, 0)):
        monkeypatch.setenv("SIGNOFF_CORNER", name)
        sources = {line.split()[0]: line for line in tuning.drivers([(0, (15, 0, 0))]) if line.startswith("vdrv_")}
        assert sources["vdrv_trim0"].endswith(f" {trim0 * 1.89:g}") and sources["vdrv_trim1"].endswith(f" {trim1 * 1.89:g}")
        assert sources["vdrv_hdr3"].endswith("pwl(0 1.89)")
    held = tuning.drivers([(0, (15, 0, 0))], trim=False)
    assert not any("trim" in line for line in held)


@pytest.mark.parametrize("trim", [-1, 4, 1.0, True, "1"])
def test_drivers_refuse_bad_trim_codes(trim):
    with pytest.raises(ValueError):
        tuning.drivers([(0, (1, 0, 0))], vdd=1.8, trim=trim)


@pytest.mark.parametrize("codes", [[], [(1e-9, (1, 0, 0))], [(0, (1, 0, 0)), (50e-12, (2, 0, 0))]])
def test_drivers_refuse_bad_schedules(codes):
    with pytest.raises(ValueError):
        tuning.drivers(codes, vdd=1.8, trim=1)


def test_nearest_band_on_log_scale_in_both_orders():
    table = {1: 400e6, 2: 500e6, 3: 900e6}
    assert tuning.nearest(table, 450e6) == 2
    assert tuning.nearest(table, 640e6) == 2
    assert tuning.nearest(table, 700e6) == 3
    assert tuning.nearest(dict(reversed(list(table.items()))), 640e6) == 2


def test_nearest_refuses_empty_or_bad_tables():
    with pytest.raises(ValueError):
        tuning.nearest({}, 1e9)
    with pytest.raises(ValueError):
        tuning.nearest({1: -1.0}, 1e9)


def test_interpolate_linear_in_period():
    f0, f127 = 1000e6, 900e6
    target = 1 / (1 / f0 + 0.25 * (1 / f127 - 1 / f0))
    assert tuning.interpolate(f0, f127, target) == 32
    assert tuning.interpolate(f0, f127, f0) == 0
    assert tuning.interpolate(f0, f127, f127) == 127


@pytest.mark.parametrize("f0, f127, target", [(1000e6, 900e6, 1001e6), (1000e6, 900e6, 899e6), (900e6, 1000e6, 950e6)])
def test_interpolate_refuses_targets_outside_and_swapped_ends(f0, f127, target):
    with pytest.raises(ValueError):
        tuning.interpolate(f0, f127, target)


def test_window_frequency_reads_only_its_window():
    time = np.linspace(0, 40e-9, 40001)
    value = np.where(time < 20e-9, 0.6 + 0.5 * np.sin(2 * np.pi * 500e6 * time), 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time))
    assert tuning.window_frequency(time, value, 2e-9, 18e-9) == pytest.approx(500e6, rel=1e-3)
    assert tuning.window_frequency(time, value, 22e-9, 39e-9) == pytest.approx(1e9, rel=1e-3)


def test_window_frequency_fails_on_a_stopped_ring():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(sim.SimError):
        tuning.window_frequency(time, np.full_like(time, 0.75), 10e-9, 30e-9)
    with pytest.raises(sim.SimError):
        tuning.window_frequency(time, np.sin(time), 50e-9, 60e-9)


def test_split_keeps_order_and_count():
    assert tuning.split([1, 2, 3, 4, 5], 3) == [[1, 2], [3, 4], [5]]
    assert tuning.split([1], 3) == [[1]]


def test_wiring_takes_the_top_capacitors_on_the_given_nets(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt top vdd vss\ncw_osc osc vss 2f\ncw_ref ref vss 4f\nCW_VBP vbp vss 3f\n.ends top\n")
    assert tuning.wiring({"osc", "vbp"}, top) == ["cw_osc osc 0 2f", "CW_VBP vbp 0 3f"]
    assert tuning.wiring({"ref"}, top) == ["cw_ref ref 0 4f"]


def test_wiring_fails_on_a_net_without_wire(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("cw_osc osc vss 2f\n")
    with pytest.raises(sim.SimError):
        tuning.wiring({"osc", "clk_fb"}, top)
    top.write_text("* nothing here\n")
    with pytest.raises(sim.SimError):
        tuning.wiring({"osc"}, top)


def test_wiring_of_the_analog_top_loads_osc():
    assert "cw_osc osc 0 2f" in tuning.wiring({"osc", "vbp", "clk_fb", "div"})


def test_schedule_with_one_window_keeps_even_steps():
    points = [(1, c, 0) for c in range(4)]
    assert tuning.schedule(points, 6e-9, 15e-9) == [(index * 21e-9, point) for index, point in enumerate(points)]


def test_schedule_gives_each_code_its_own_window():
    points = [(1, 0, 0), (1, 1, 0), (1, 2, 0)]
    starts = [start for start, _ in tuning.schedule(points, 6e-9, [10e-9, 4e-9, 5e-9])]
    assert starts == pytest.approx([0, 16e-9, 26e-9], abs=1e-15)
    starts = [start for start, _ in tuning.schedule(points, 6e-9, [4e-9, 10e-9, 5e-9])]
    assert starts == pytest.approx([0, 10e-9, 26e-9], abs=1e-15)


@pytest.mark.parametrize("lengths", [[10e-9, 4e-9], [10e-9, 4e-9, 5e-9, 5e-9], [10e-9, 0, 5e-9], [10e-9, -4e-9, 5e-9]])
def test_schedule_refuses_windows_that_do_not_fit_the_codes(lengths):
    with pytest.raises(ValueError):
        tuning.schedule([(1, 0, 0), (1, 1, 0), (1, 2, 0)], 6e-9, lengths)


def stepped_run(path, codes, settle, lengths, hertz):
    """A wrdata file of a ring at one frequency per code, its phase running on through each step."""
    stop = codes[-1][0] + settle + lengths[-1]
    time = np.linspace(0, stop, 200001)
    rate = np.full_like(time, hertz[0])
    for (start, _), f in zip(codes, hertz):
        rate[time >= start] = f
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    np.savetxt(path, np.column_stack([time, 0.9 + 0.8 * np.sin(phase)]))


def test_read_sweep_reads_each_code_in_its_own_window(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "context", lambda: (None, None, tmp_path))
    settle, lengths, hertz = 4e-9, [20e-9, 6e-9, 10e-9], [500e6, 1e9, 700e6]
    codes = tuning.schedule([(2, 0, 0), (2, 1, 0), (2, 2, 0)], settle, lengths)
    stepped_run(tmp_path / "run.dat", codes, settle, lengths, hertz)
    assert tuning.read_sweep("run", codes, settle, lengths) == pytest.approx(hertz, rel=1e-3)
    with pytest.raises(ValueError):
        tuning.read_sweep("run", codes, settle, lengths[:2])
    with pytest.raises(sim.SimError):
        tuning.read_sweep("missing", codes, settle, lengths)


def test_sweep_decks_end_each_deck_after_its_last_window(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n.temp 25\n")
    netlist.write_text(".subckt larvet_ring vdd vss\n.ends larvet_ring\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    groups = [[(1, 0, 0), (1, 1, 0)], [(3, 0, 0)]]
    decks = tuning.sweep_decks("sweep", groups, 6e-9, [[10e-9, 4e-9], [5e-9]])
    stops = [float(re.search(r"(?m)^\.tran \S+ (\S+)$", text)[1]) for _, text, _ in decks]
    assert stops == pytest.approx([26e-9, 11e-9])
    assert [start for start, _ in decks[0][2]] == pytest.approx([0, 16e-9], abs=1e-15)
    single = tuning.sweep_decks("single", groups, 6e-9, 10e-9)
    assert [float(re.search(r"(?m)^\.tran \S+ (\S+)$", text)[1]) for _, text, _ in single] == pytest.approx([32e-9, 16e-9])
    with pytest.raises(ValueError):
        tuning.sweep_decks("short", groups, 6e-9, [[10e-9, 4e-9]])


def test_frequencies_read_over_the_window_asked_for(tmp_path, monkeypatch):
    # 800 MHz up to 20 ns and 700 MHz after, written past the deck's end, so only the short window reads 800 MHz
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n.temp 25\n")
    netlist.write_text(".subckt larvet_ring vdd vss\n.ends larvet_ring\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    stops = []

    def run_all(jobs):
        for _, text in jobs:
            stop = float(re.search(r"(?m)^\.tran \S+ (\S+)$", text)[1])
            stops.append(stop)
            time = np.arange(0, 40e-9, 5e-12)
            phase = np.where(time < 20e-9, 800e6 * time, 800e6 * 20e-9 + 700e6 * (time - 20e-9))
            path = re.search(r"(?m)^wrdata (\S+)", text)[1]
            np.savetxt(path, np.column_stack([time, 0.9 + 0.8 * np.sin(2 * np.pi * phase)]))

    monkeypatch.setattr(sim, "run_all", run_all)
    short = tuning.frequencies([(3, 8, 64)], "short", 2, window=10e-9)
    full = tuning.frequencies([(3, 8, 64)], "full", 2)
    assert stops == pytest.approx([tuning.SETTLE + 10e-9, tuning.SETTLE + tuning.WINDOW])
    assert short == pytest.approx([800e6], rel=1e-3)
    assert full[0] < 760e6


def test_load_without_the_divider_puts_its_clock_input_in_its_place(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div\n.ends larvet_div\n")
    monkeypatch.setattr(sim, "context", lambda: (None, netlist, tmp_path))
    full = tuning.load()
    assert any(line.startswith("xdiv ") for line in full) and any(line.startswith("cw_div div 0") for line in full)
    light = tuning.load(divider=False)
    assert "cdiv clk_fb 0 4f" in light
    assert not any(line.startswith(("xdiv ", "cw_div ")) for line in light)
    assert [line for line in full if line.startswith("cw_osc")] == [line for line in light if line.startswith("cw_osc")]


def test_sweep_decks_can_leave_the_divider_out(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n.temp 25\n")
    netlist.write_text(".subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div\n.ends larvet_div\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    (_, full, _), = tuning.sweep_decks("full", [[(1, 0, 0)]], 6e-9, 10e-9)
    (_, light, _), = tuning.sweep_decks("light", [[(1, 0, 0)]], 6e-9, 10e-9, divider=False)
    assert re.search(r"(?m)^xdiv ", full) and not re.search(r"(?m)^cdiv ", full)
    assert re.search(r"(?m)^cdiv clk_fb 0 4f$", light) and not re.search(r"(?m)^xdiv ", light)


def test_frequencies_can_leave_the_divider_out(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n.temp 25\n")
    netlist.write_text(".subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div\n.ends larvet_div\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    decks = []

    def run_all(jobs):
        for _, text in jobs:
            decks.append(text)
            time = np.arange(0, 40e-9, 5e-12)
            np.savetxt(re.search(r"(?m)^wrdata (\S+)", text)[1], np.column_stack([time, 0.9 + 0.8 * np.sin(2 * np.pi * 8e8 * time)]))

    monkeypatch.setattr(sim, "run_all", run_all)
    assert tuning.frequencies([(3, 8, 64)], "light", 1, divider=False) == pytest.approx([8e8], rel=1e-3)
    assert tuning.frequencies([(3, 8, 64)], "full", 1) == pytest.approx([8e8], rel=1e-3)
    assert "\ncdiv clk_fb 0 4f\n" in decks[0] and "\nxdiv " not in decks[0]
    assert "\nxdiv " in decks[1]
