import re

import numpy as np
import pytest

import bias
import sim
import tuning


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


NETLIST = """* cells
.subckt larvet_outbuf vdd vss osc clk_out clk_fb
xmp1 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=0.5 nf=2
.ends larvet_outbuf

.subckt larvet_bias vdd vss en vbp trim0 trim1
* beta multiplier
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2
xmp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 ; same device as the header
+ l=0.5 nf=1
xrf p1 vbp vss sky130_fd_pr__res_high_po_0p35 l=3
.ends larvet_bias
"""


def corner_files(tmp_path, monkeypatch, netlist=NETLIST, corner=("tt", "1.8", "25")):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib x tt\n.temp 25\n")
    cells.write_text(netlist)
    for name, value in (("HEADER", header), ("NETLIST", cells), ("DIR", tmp_path), ("CORNER", corner[0]),
                        ("VDD", corner[1]), ("TEMP", corner[2])):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def sine(rates, time):
    """A ring waveform whose frequency follows rates, one value for each time point."""
    phase = np.concatenate([[0], np.cumsum(rates[1:] * np.diff(time))])
    return 0.6 + 0.5 * np.sin(2 * np.pi * phase)


def test_runs_visit_every_header_once_and_switch_one_segment_a_step():
    bias.check_groups()
    plans = [bias.steps(1.0, group) for group in bias.GROUPS]
    headers = [code[0] for plan in plans for _, code, _, _ in plan]
    assert sorted(headers) == list(tuning.HEADERS) == list(range(1, 16))
    for plan in plans:
        order = [code[0] for _, code, _, _ in plan]
        assert all(bin(first ^ second).count("1") == 1 for first, second in zip(order, order[1:]))
        # the two larger segments stay put through a run
        assert len({hdr >> 2 for hdr in order}) == 1
        assert all(code[1:] == (bias.COARSE, bias.FINE) for _, code, _, _ in plan)


def test_check_groups_refuses_a_missing_or_repeated_header():
    with pytest.raises(ValueError):
        bias.check_groups(bias.GROUPS[:-1])
    with pytest.raises(ValueError):
        bias.check_groups(bias.GROUPS + (((15, 1e-8),),))


@pytest.mark.parametrize("group", [0, 1, 2, 3])
def test_steps_follow_one_another_and_shrink_with_the_corner_speed(group):
    sequence = bias.GROUPS[group]
    plan = bias.steps(1.0, sequence)
    for (start, _, settle, window), (later, _, _, _) in zip(plan, plan[1:]):
        assert later == pytest.approx(start + settle + window)
    assert [window for _, _, _, window in plan] == pytest.approx([bias.CYCLES / bias.HEADER_SLOWEST[hdr] for hdr, _ in sequence])
    assert bias.stop_time(plan) == pytest.approx(sum(settle for _, settle in sequence) + sum(window for _, _, _, window in plan))
    faster = bias.steps(2.0, sequence)
    assert bias.stop_time(faster) == pytest.approx(bias.stop_time(plan) / 2)
    assert faster[2][2] == pytest.approx(plan[2][2] / 2)


@pytest.mark.parametrize("groups", [(((1, 1e-9), (2, 1e-9)),), bias.GROUPS + (((7, 1e-9),),), (((1, 1e-9),) * 7,),
                                    (bias.GROUPS[0],)])
def test_runs_refuse_a_split_without_every_header_once(groups):
    with pytest.raises(ValueError):
        bias.check_groups(groups)


def test_steps_refuse_no_header_or_no_speed():
    with pytest.raises(ValueError):
        bias.steps(1.0, ())
    with pytest.raises(ValueError):
        bias.steps(0.0)


def test_lower_runs_step_at_their_own_bound():
    assert [max(hdr for hdr, _ in group) for group in bias.GROUPS] == [3, 7, 11, 15]
    bounds = [bias.group_fastest(group, 1.8e9) for group in bias.GROUPS]
    assert bounds == pytest.approx([0.45 * 1.8e9, 0.72 * 1.8e9, 0.92 * 1.8e9, 1.8e9])
    assert bias.group_fastest(tuple(reversed(bias.GROUPS[1])), 1.8e9) == pytest.approx(0.72 * 1.8e9)
    # headers 3, 7 and 11 run at most 0.42, 0.67 and 0.86 of header 15 in development decks
    for share, most in zip([bias.RUN_SHARE[hdr] for hdr in (3, 7, 11)], (0.42, 0.67, 0.86)):
        assert share > 1.05 * most


def test_windows_take_their_own_speed():
    plan = bias.steps(1.25, bias.GROUPS[0], 1.6)
    assert [window for _, _, _, window in plan] == pytest.approx([bias.CYCLES / bias.HEADER_SLOWEST[hdr] / 1.6 for hdr, _ in bias.GROUPS[0]])
    assert [settle for _, _, settle, _ in plan] == pytest.approx([settle / 1.25 for _, settle in bias.GROUPS[0]])
    with pytest.raises(ValueError):
        bias.steps(1.25, bias.GROUPS[0], 0.0)
    for corner in ("tt", "ss", "ff"):
        assert bias.WINDOW_SPEED[corner] >= bias.CORNER_SPEED[corner]


def test_settled_frequency_known_answer():
    time = np.linspace(0, 20e-9, 40001)
    wave = sine(np.full_like(time, 700e6), time)
    assert bias.settled_frequency(time, wave, 5e-9, 15e-9) == pytest.approx(700e6, rel=1e-4)
    assert bias.settled_frequency(time, 1.2 - wave, 5e-9, 15e-9) == pytest.approx(700e6, rel=1e-4)


def test_settled_frequency_fails_on_too_few_edges_a_flat_ring_or_no_samples():
    time = np.linspace(0, 20e-9, 40001)
    wave = sine(np.full_like(time, 700e6), time)
    # 4.9 ns at 700 MHz holds three or four rising edges whatever the phase
    with pytest.raises(sim.SimError):
        bias.settled_frequency(time, wave, 5e-9, 9.9e-9)
    with pytest.raises(sim.SimError):
        bias.settled_frequency(time, np.full_like(time, 0.6), 5e-9, 15e-9)
    with pytest.raises(sim.SimError):
        bias.settled_frequency(time, wave, 30e-9, 40e-9)


@pytest.mark.parametrize("end", [0.99, 1.01])
def test_settled_frequency_fails_on_a_ring_still_settling_either_way(end):
    time = np.linspace(0, 20e-9, 40001)
    wave = sine(700e6 * np.linspace(1, end, time.size), time)
    with pytest.raises(sim.SimError):
        bias.settled_frequency(time, wave, 5e-9, 15e-9)
    # a tenth of that drift passes
    wave = sine(700e6 * np.linspace(1, 1 + (end - 1) / 10, time.size), time)
    assert bias.settled_frequency(time, wave, 5e-9, 15e-9) == pytest.approx(700e6, rel=2e-3)


@pytest.mark.parametrize("group", [0, 1, 2, 3])
def test_header_frequencies_read_each_header_in_its_own_window(group):
    plan = bias.steps(1.0, bias.GROUPS[group])
    rates = {hdr: 1.3 * bias.HEADER_SLOWEST[hdr] for hdr in tuning.HEADERS}
    time = np.arange(0, bias.stop_time(plan), 5e-12)
    rate = np.zeros_like(time)
    for start, code, _, _ in plan:
        rate[time >= start] = rates[code[0]]
    read = bias.header_frequencies(time, sine(rate, time), plan)
    assert sorted(read) == sorted(hdr for hdr, _ in bias.GROUPS[group])
    for hdr in read:
        assert read[hdr] == pytest.approx(rates[hdr], rel=1e-3)


def test_check_speed_fails_a_header_above_the_bound():
    bias.check_speed({1: 300e6, 7: 1.79e9}, 1.8e9)
    with pytest.raises(sim.SimError):
        bias.check_speed({1: 300e6, 7: 1.81e9}, 1.8e9)
    with pytest.raises(sim.SimError):
        bias.check_speed({7: 1.81e9, 1: 300e6}, 1.8e9)


def test_ratio_known_answer_in_both_orders():
    assert bias.ratio({-40: 900e6, 25: 1e9, 125: 1.08e9}) == pytest.approx(1.2)
    assert bias.ratio({-40: 1.08e9, 25: 1e9, 125: 900e6}) == pytest.approx(1.2)
    assert bias.ratio({-40: 1e9, 125: 1e9}) == pytest.approx(1.0)


@pytest.mark.parametrize("table", [{25: 1e9}, {}, {-40: 0.0, 25: 1e9}, {-40: -1e9, 25: 1e9}, {-40: float("nan"), 25: 1e9}])
def test_ratio_refuses_a_lone_or_garbled_table(table):
    with pytest.raises(ValueError):
        bias.ratio(table)


def test_pushing_known_answer_and_sign():
    # 10 % more frequency over 0.18 V, about a mean of 1.05 GHz
    assert bias.pushing(1.0e9, 1.1e9) == pytest.approx(0.1 / 1.05 / 0.18 * 100)
    assert bias.pushing(1.1e9, 1.0e9) == pytest.approx(-0.1 / 1.05 / 0.18 * 100)
    assert bias.pushing(1.0e9, 1.1e9, (1.7, 1.9)) == pytest.approx(0.1 / 1.05 / 0.2 * 100)


@pytest.mark.parametrize("low, high, supplies", [(0.0, 1e9, (1.71, 1.89)), (1e9, -1e9, (1.71, 1.89)),
                                                 (float("nan"), 1e9, (1.71, 1.89)), (1e9, 1.1e9, (1.89, 1.71))])
def test_pushing_refuses_garbled_points(low, high, supplies):
    with pytest.raises(ValueError):
        bias.pushing(low, high, supplies)


def test_largest_takes_the_largest_magnitude_in_both_orders():
    assert bias.largest({1: 12.0, 2: -30.0, 3: 20.0}) == pytest.approx(30.0)
    assert bias.largest({3: 20.0, 2: -30.0, 1: 12.0}) == pytest.approx(30.0)
    assert bias.largest({1: -5.0, 2: 40.0}) == pytest.approx(40.0)
    assert bias.largest({2: 40.0, 1: -5.0}) == pytest.approx(40.0)
    assert bias.largest({1: 1.05, 2: 1.2}) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        bias.largest({})
    with pytest.raises(ValueError):
        bias.largest({1: 1.1, 2: float("nan")})


def test_mirror_copy_takes_the_bias_diode_and_not_the_buffer_device():
    line, probe = bias.mirror_copy(NETLIST)
    assert line == "xmirror vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 nf=1"
    assert probe == "@m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]"
    line, _ = bias.mirror_copy(NETLIST, node="vfix", nets=("vdd_a", "0", "en", "vbp", "trim0", "trim1"))
    assert line.startswith("xmirror vfix vfix vdd_a vdd_a ")


@pytest.mark.parametrize("change", [("xmp1 p1 p1 vdd vdd", "xmq1 p1 p1 vdd vdd"), ("xmp1 p1 p1 vdd vdd", "xmp1 p1 n1 vdd vdd"),
                                    ("xmp1 p1 p1 vdd vdd", "xmp1 p1 p1 ns vdd"), (".subckt larvet_bias", ".subckt larvet_bias2"),
                                    ("xmp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 ; same device as the header\n+ l=0.5 nf=1", "xmp1 p1 p1 vdd")])
def test_mirror_copy_fails_without_a_diode_xmp1_on_the_bias_ports(change):
    with pytest.raises(sim.SimError):
        bias.mirror_copy(NETLIST.replace(*change))


def test_mirror_current_reads_the_probe_unsigned():
    probe = "@m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]"
    assert bias.mirror_current(f"No. of Data Rows : 1\n{probe} = 2.9120775301e-05\n", probe) == pytest.approx(29.120775301e-6)
    assert bias.mirror_current(f"{probe} = -2.9e-05\n", probe) == pytest.approx(29e-6)
    for text in ("No. of Data Rows : 1\n", f"{probe} = 0.0\n", f"{probe} = nan\n", f"{probe} = \n"):
        with pytest.raises(sim.SimError):
            bias.mirror_current(text, probe)


def test_run_keys_share_the_corner_point_and_nothing_else():
    typical = bias.run_keys(25.0, 1.8)
    assert len(typical) == len(set(typical)) == 8
    assert {(False, 25.0, 1.71), (False, 25.0, 1.89), (True, -40, 1.8), (True, 125, 1.8)} <= set(typical)
    slow = bias.run_keys(125.0, 1.71)
    assert len(slow) == 7 and (False, 125, 1.89) in slow and (False, 125, 1.71) in slow
    fast = bias.run_keys(-40.0, 1.89)
    assert len(fast) == 7 and (False, -40, 1.71) in fast
    assert len({bias.run_name(key) for key in typical + slow + fast}) == len(set(typical + slow + fast))
    assert bias.run_name((True, -40, 1.8), 1) == "bias_held_m40c_180_1"


def test_stepped_deck_feeds_the_ring_from_the_bias_or_the_held_copy(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    plan = bias.steps()
    mirror = bias.mirror_copy(NETLIST)[0], 29.1e-6
    held = bias.stepped_deck((True, -40, 1.8), plan, 22e-12, mirror)
    assert ".temp -40" in held and ".temp 25" not in held
    assert "xmirror vbp vbp vdd vdd " in held and "imirror vbp 0 2.91e-05" in held and "larvet_bias" not in held
    assert re.search(r"(?m)^\.tran 2\.2e-11 (\S+)$", held)[1] == f"{bias.stop_time(plan):.6g}"
    assert "xdiv" not in held and "cdiv clk_fb 0 4f" in held
    run = bias.stepped_deck((False, 25.0, 1.71), plan, 22e-12, mirror, 0)
    assert "xbias vdd 0 en vbp trim0 trim1 larvet_bias" in run and "imirror" not in run
    assert re.search(r"(?m)^vdrv_trim0 drv_trim0 0 1\.71$", run) and re.search(r"(?m)^vdrv_trim1 drv_trim1 0 0$", run)
    assert not any("trim" in line for line in held.splitlines())
    assert f"wrdata {tmp_path / 'bias_run_25c_171_0'}.dat" in run
    assert "vsup vdd 0 1.71" in run and "vring_supply vdd_ring 0 1.71" in run
    assert re.search(r"(?m)^vdrv_hdr1 drv_hdr1 0 pwl\(0 1\.71 ", run)


def test_startup_deck_runs_past_the_bias_wait_with_a_bounded_step(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    text = bias.startup_deck(125, "bias_start2")
    assert ".temp 125" in text
    stop, largest = re.search(r"(?m)^\.tran 2n (\S+) 0 (\S+)$", text).groups()
    assert float(stop) == pytest.approx(bias.START_AT + 50e-6)
    assert float(largest) == pytest.approx(100e-9)
    assert "wrdata " in text and "v(vbp) v(xbias.st)" in text


def test_mirror_deck_runs_at_the_asked_temperature_and_supply(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch, corner=("ss", "1.71", "125"))
    probe = bias.mirror_copy(NETLIST)[1]
    text = bias.mirror_deck(probe, 125, 1.89)
    assert ".temp 125" in text and ".param larvet_celsius = 125" in text
    assert "vsup vdd 0 1.89" in text and "ven en 0 1.89" in text
    assert re.search(r"(?m)^vdrv_hdr2 drv_hdr2 0 pwl\(0 1\.89\)$", text)
    # ss holds trim code 2
    assert re.search(r"(?m)^vdrv_trim1 drv_trim1 0 1\.89$", text) and re.search(r"(?m)^vdrv_trim0 drv_trim0 0 0$", text)
    assert f"print {probe}" in text
    default = bias.mirror_deck(probe)
    assert ".temp 25" in default and "vsup vdd 0 1.71" in default


def test_mirror_pushing_is_the_current_change_over_its_mean():
    # 100 uA at 1.71 V and 102 uA at 1.89 V move 1.98 % over 0.18 V
    assert bias.pushing(100e-6, 102e-6) == pytest.approx(2 / 101 / 0.18 * 100)
    assert bias.pushing(102e-6, 100e-6) == pytest.approx(-2 / 101 / 0.18 * 100)
