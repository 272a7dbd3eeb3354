import numpy as np
import pytest

import sim
import tuning


def test_ports_map_each_bit():
    levels = tuning.ports(5, 9, 65)
    assert [levels[f"hdr{k}"] for k in range(3)] == [1, 0, 1]
    assert [levels[f"c{k}"] for k in range(15)] == [1] * 9 + [0] * 6
    assert [levels[f"f{k}"] for k in range(7)] == [1, 0, 0, 0, 0, 0, 1]
    assert set(levels) == set(tuning.PORTS)
    assert len(tuning.PORTS) == 3 + 15 + 7


def test_coarse_code_is_a_thermometer():
    assert [tuning.ports(1, 0, 0)[f"c{k}"] for k in range(15)] == [0] * 15
    assert [tuning.ports(1, 15, 0)[f"c{k}"] for k in range(15)] == [1] * 15
    for c in range(tuning.COARSE_TOP):
        low, high = tuning.ports(1, c, 0), tuning.ports(1, c + 1, 0)
        assert [name for name in tuning.PORTS if low[name] != high[name]] == [f"c{c}"]


@pytest.mark.parametrize("code", [(8, 0, 0), (1, 16, 0), (1, 0, 128), (-1, 0, 0), (1, 2.0, 0), (True, 0, 0)])
def test_ports_refuse_codes_out_of_range(code):
    with pytest.raises(ValueError):
        tuning.ports(*code)


def test_drivers_step_only_changed_ports(monkeypatch):
    lines = tuning.drivers([(0, (1, 0, 0)), (30e-9, (1, 1, 0))], prefix="x_", vdd=1.8)
    sources = {line.split()[0]: line for line in lines if line.startswith("vdrv_")}
    assert "3e-08 0 3.008e-08 1.8" in sources["vdrv_c0"]
    assert sources["vdrv_hdr0"].endswith("pwl(0 1.8)")
    assert sources["vdrv_c1"].endswith("pwl(0 0)")
    assert f"rdrv_c0 drv_c0 x_c0 {tuning.SOURCE_OHMS}" in lines


@pytest.mark.parametrize("codes", [[], [(1e-9, (1, 0, 0))], [(0, (1, 0, 0)), (50e-12, (2, 0, 0))]])
def test_drivers_refuse_bad_schedules(codes):
    with pytest.raises(ValueError):
        tuning.drivers(codes, vdd=1.8)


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
