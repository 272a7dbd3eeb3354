import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop
import model
import sim

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
from plant import Plant, lines_fine  # noqa: E402
from test_modes import header_entry, table  # noqa: E402

CODES = {"hdr": 4, "c": 8, "fine": 27, "kp": 436, "ki": 488}


def test_gains_hit_the_normalised_targets():
    lsb, step, frequency = 27e-12, 0.0008 * 800e6, 800e6
    kp, ki = loop.gains(lsb, step, frequency)
    period_step = 16 * step / frequency ** 2
    assert kp / 1024 * period_step / lsb == pytest.approx(0.14, rel=0.005)
    assert ki / 65536 * period_step / lsb == pytest.approx(0.14 ** 2 / 8, rel=0.01)


def test_gains_scale_with_lsb_and_step():
    base = loop.gains(27e-12, 640e3, 800e6)
    assert loop.gains(54e-12, 640e3, 800e6)[0] == pytest.approx(2 * base[0], abs=1)
    assert loop.gains(27e-12, 1280e3, 800e6)[0] == pytest.approx(base[0] / 2, abs=1)


def test_gains_refuse_bad_inputs():
    for arguments in ((0.0, 640e3, 800e6), (27e-12, -1.0, 800e6), (27e-12, 1.0, 800e6)):
        with pytest.raises(sim.SimError):
            loop.gains(*arguments)


def test_reference_parks_the_edges_after_release():
    early, late = loop.reference_lines(2, 1.8)
    times = [float(word) for word in early.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[1::4] == pytest.approx([10e-9, 12.5e-9, 15e-9])
    assert loop.release_time(2) == pytest.approx(15e-9)
    assert late.startswith("vref_late ref_src ref_early pulse(")
    level, high, delay, rise, fall, width, period = map(float, late.split("pulse(")[1].rstrip(")").split())
    assert (level, high) == (0, 1.8) and delay == pytest.approx(35e-9 + loop.PARK)
    assert (rise, fall, width + rise, period) == pytest.approx((loop.EDGE, loop.EDGE, 10e-9, 20e-9))


def test_first_edges_count_the_release_edge():
    time = np.linspace(0, 100e-9, 100_001)
    edges = [10e-9, 15e-9, 20e-9, 40.5e-9, 60.5e-9]
    table = {"time": time, "ref": np.where(np.any([(time > edge) & (time < edge + 2e-9) for edge in edges], axis=0), 1.8, 0.0),
             "div": np.where((time > 40.3e-9) & (time < 45e-9), 1.8, 0.0), "div_rst": np.where(time < 20.2e-9, 1.8, 0.0)}
    first_div, first_ref, release = loop.first_edges(table, 1.8)
    assert (first_div, first_ref, release) == pytest.approx((40.3e-9, 40.5e-9, 2), abs=2e-12)
    with pytest.raises(sim.SimError):
        loop.first_edges(dict(table, div_rst=np.full(time.size, 1.8)), 1.8)
    with pytest.raises(sim.SimError):
        loop.first_edges(dict(table, div=np.zeros(time.size)), 1.8)


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def test_step_control_puts_the_ref_edge_after_the_first_div_edge(tmp_path):
    release, lead, vdd = 2, 160e-12, 1.8
    rise = loop.release_time(release) + 20e-9 + 1.1e-9
    lines = ["* step control", *loop.reference_lines(release, vdd), "rref ref_src ref 100", "cref ref 0 50f",
             f"vdiv div 0 pwl(0 0 {rise:.6e} 0 {rise + 80e-12:.6e} {vdd} {rise + 10e-9:.6e} {vdd} {rise + 10.08e-9:.6e} 0)",
             ".tran 25p 140n 0 25p", ".control", *loop.step_control(release, lead, vdd), "wrdata step.txt v(ref) v(div)",
             ".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "step.sp").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "step.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    table = sim.read_wrdata(tmp_path / "step.txt", ["ref", "div"])
    refs = sim.crossings(table["time"], table["ref"], vdd / 2)
    divs = sim.crossings(table["time"], table["div"], vdd / 2)
    assert refs.size == 9 and divs.size == 1
    assert np.diff(refs[:3]) == pytest.approx([2.5e-9, 2.5e-9], abs=1e-12)
    assert refs[3] - divs[0] == pytest.approx(lead, abs=3e-12)
    assert np.diff(refs[3:]) == pytest.approx([20e-9] * 5, abs=3e-12)


def test_bits_are_msb_first():
    assert loop.bits("q", 3) == ["q2", "q1", "q0"]
    assert loop.bits("en", 1) == ["en"]


def test_coarse_code_is_a_thermometer_on_c0_up():
    assert loop.thermometer(0) == 0
    assert loop.thermometer(3) == 0b111
    levels = dict(loop.preset_levels(dict(CODES, c=3), 1.8, 2))
    assert (levels["trim0"], levels["trim1"]) == ("0", "1.8")
    assert [levels[f"c{index}"] for index in range(5)] == ["1.8", "1.8", "1.8", "0", "0"]
    with pytest.raises(sim.SimError):
        loop.thermometer(16)


def test_controller_ports_follow_the_harness():
    lines = loop.controller_lines()
    inputs = lines[1].split("] [")[0].strip("a_ctrl [").split()
    outputs = lines[1].split("] [")[1].split("]")[0].split()
    assert len(inputs) == 1 + 1 + 16 + 1 and inputs[0] == "d_ref" and inputs[2] == "d_q15" and inputs[-1] == "d_div"
    assert len(outputs) == 1 + 2 + 4 + 15 + 4 + 7 + 5 + 4 and outputs[1:7] == ["d_trim1", "d_trim0", "d_hdr3", "d_hdr2", "d_hdr1", "d_hdr0"]
    assert outputs[7] == "d_c14" and outputs[21] == "d_c0"
    assert outputs[22:33] == [f"d_fb{index}" for index in (3, 2, 1, 0)] + [f"d_fu{index}" for index in range(6, -1, -1)]
    assert outputs[-4:] == ["d_div_rst", "d_locked", "d_lock_lost", "d_lock_fail"]


def test_agreement_is_a_share_of_the_step():
    transistors = np.array([1e-9, 0.5e-9, 0.2e-9, 0.0])
    assert loop.agreement(transistors, transistors) == 0.0
    assert loop.agreement(transistors + [0, 0.1e-9, 0, 0], transistors) == pytest.approx(0.1)
    # a model twice as slow to settle reads 25%, and the sign of the step does not matter
    assert loop.agreement([1e-9, 0.75e-9, 0.35e-9, 0.0], transistors) == pytest.approx(0.25)
    assert loop.agreement(-np.array([1e-9, 0.75e-9, 0.35e-9, 0.0]), -transistors) == pytest.approx(0.25)
    # the step is the transistors' own first error, so the two arguments do not commute
    assert loop.agreement([2e-9, 1e-9], [1e-9, 1e-9]) == pytest.approx(1.0)
    assert loop.agreement([1e-9, 1e-9], [2e-9, 1e-9]) == pytest.approx(0.5)


def test_agreement_refuses_garbled_responses():
    for model, transistors in (([0.0, 0.0], [0.0, 0.0]), ([1e-9], [1e-9]), ([1e-9, 0.0], [1e-9, 0.0, 0.0]),
                               ([1e-9, np.nan], [1e-9, 0.0])):
        with pytest.raises(ValueError):
            loop.agreement(model, transistors)


def test_model_step_starts_at_the_given_error_and_pulls_in():
    params = table()
    for first in (1e-9, -6 * 27e-12):
        errors = loop.model_step(params, 25.0, CODES, first, 120)
        assert errors[0] == pytest.approx(first, abs=1e-12)
        assert abs(errors[-1]) < 60e-12
        assert np.sign(errors[5]) == np.sign(first)


def test_model_step_follows_the_shift_both_ways():
    params = table()
    later = loop.model_errors(params, 25.0, CODES, 2, 1e-9)
    earlier = loop.model_errors(params, 25.0, CODES, 2, -1e-9)
    assert later[0] - earlier[0] == pytest.approx(-2e-9, abs=1e-12)


def test_correction_pulls_the_error_in():
    lsb = 27e-12
    decaying = 150e-12 * np.exp(-np.arange(60) / 10)
    assert loop.corrects(decaying, lsb)
    assert loop.corrects(-decaying, lsb)
    assert not loop.corrects(150e-12 * np.ones(60), lsb)
    growing = np.minimum(150e-12 * np.exp(np.arange(60) / 10), 8 * lsb)
    assert not loop.corrects(growing, lsb)
    assert not loop.corrects(-growing, lsb)


def test_correction_refuses_short_or_garbled_runs():
    with pytest.raises(sim.SimError):
        loop.corrects(np.ones(5) * 1e-10, 27e-12)
    with pytest.raises(sim.SimError):
        loop.corrects(np.zeros(60), 27e-12)
    with pytest.raises(sim.SimError):
        loop.corrects(np.full(60, np.nan), 27e-12)
    with pytest.raises(sim.SimError):
        loop.corrects(np.ones(60) * 1e-10, 0.0)


# the loop bench's fit in rounds

def one_point(scale=1.0, lsb=30e-12):
    """A single-temperature model whose headers run scale times slower than test_modes' table."""
    headers = {hdr: header_entry(hdr, scale) for hdr in loop.tuning.HEADERS}
    point = {"temp": 25.0, "tdc_lsb": lsb, "tdc_offset": lsb / 2, "headers": headers}
    return fit.parameters([point], {"release_offset": -1, "delay": 0.0})


def measured(params, codes):
    plant = Plant(params, 25.0)
    return {code: plant.frequency(*code) for code in codes}


def test_round_codes():
    band = loop.band_points(2)
    middle = band.index((2, 7, 64))
    assert band.count((2, 7, 64)) == 1 and [code for code in band if code != (2, 7, 64)] == model.header_codes(2, False)[1:]
    # mid-scale fine follows fine 0 at the same coarse code, before any coarse step
    assert band[:middle] == [(2, 7, 0)] and all(code[2] == 0 for code in band[middle + 1:])
    assert loop.header_points(3) == model.header_codes(3, True)


def test_band_table_keeps_the_first_code(tmp_path, monkeypatch):
    for name, value in (("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    readings = {"a": [400e6, 390e6, 300e6], "b": [800e6]}
    monkeypatch.setattr(loop.tuning, "read_sweep", lambda name, codes, settle, window, least: readings[name])
    plans = [("a", "", [(0.0, (1, 7, 0)), (1.0, (1, 7, 64)), (2.0, (1, 0, 0))], [45e-9] * 3),
             ("b", "", [(0.0, (3, 7, 0))], [22e-9])]
    assert loop.band_table(plans) == {(1, 7, 0): 400e6, (1, 7, 64): 390e6, (1, 0, 0): 300e6, (3, 7, 0): 800e6}
    # a first code too slow for its window or too fast for its time step fails
    for broken in (0.9 * loop.dco.CYCLES / 22e-9, 1.1 * loop.dco.fastest(3)):
        readings["b"] = [broken]
        with pytest.raises(sim.SimError):
            loop.band_table(plans)


def test_band_fit_takes_the_coarse_quadratic_and_the_mid_scale_lines():
    coarse, weight = [2e-15, 6e-14, 1e-9], 5e-11
    periods = {(c, 0): np.polyval(coarse, c) for c in (0, 7, 15)}
    periods[7, 64] = periods[7, 0] + weight
    entry = loop.band_fit(periods)
    assert entry["coarse"] == pytest.approx(coarse, rel=1e-9)
    assert entry["fine"] == pytest.approx([weight * units / 64 for units in (1, 2, 4, 8) + (16,) * 7], rel=1e-12)


def test_band_fit_refuses_missing_or_garbled_periods():
    periods = {(0, 0): 1.2e-9, (7, 0): 1.3e-9, (15, 0): 1.4e-9, (7, 64): 1.35e-9}
    for broken in ({key: value for key, value in periods.items() if key != (7, 64)},
                   {key: value for key, value in periods.items() if key != (15, 0)},
                   {**periods, (0, 0): -1e-9},
                   {**periods, (7, 0): np.nan}):
        with pytest.raises(ValueError):
            loop.band_fit(broken)


def test_model_point_fits_measured_headers_in_full_and_the_rest_from_round_one():
    truth = one_point()
    table = measured(truth, [code for hdr in range(1, 8) for code in loop.band_points(hdr) if hdr != 3])
    table |= measured(truth, loop.header_points(3))
    point = loop.model_point(25.0, table, [3], {"lsb": 30e-12, "offset": 0.0})
    assert sorted(point["headers"]) == list(range(1, 8))
    for hdr in (1, 3, 7):
        expected = header_entry(hdr)
        assert point["headers"][hdr]["fine"] == pytest.approx(expected["fine"], rel=1e-6)
        assert np.polyval(point["headers"][hdr]["coarse"], 11) == pytest.approx(np.polyval(expected["coarse"], 11), rel=1e-9)
    # a header named as measured in full needs its fine-bit points
    with pytest.raises(ValueError):
        loop.model_point(25.0, table, [3, 5], {"lsb": 30e-12, "offset": 0.0})


@pytest.mark.parametrize("scale, header", [(1.0, 4), (0.75, 3), (1.25, 5)])
def test_band_header_on_round_one_matches_the_full_fit(scale, header):
    truth = one_point(scale)
    band = measured(truth, [code for hdr in loop.tuning.HEADERS for code in loop.band_points(hdr)])
    params = fit.parameters([loop.model_point(25.0, band, [], {"lsb": 30e-12, "offset": 0.0})], truth["div"])
    assert loop.band_header(truth, 25.0) == header
    assert loop.band_header(params, 25.0) == header


def test_band_header_refuses_a_search_off_mid_scale(monkeypatch):
    monkeypatch.setattr(loop.tuning, "FINE_MID", 32)
    with pytest.raises(ValueError):
        loop.band_header(one_point(), 25.0)


def test_next_header_stops_measures_or_gives_up():
    assert loop.next_header([], 3, 2) == 3
    assert loop.next_header([3], 3, 1) is None
    assert loop.next_header([3], 4, 1) == 4
    assert loop.next_header([3, 4], 4, 0) is None
    with pytest.raises(sim.SimError):
        loop.next_header([3, 4], 5, 0)
    for garbled in (0, 16, "3", 3.0, True, None):
        with pytest.raises(sim.SimError):
            loop.next_header([3], garbled, 1)


def test_step_run_holds_every_cycle_and_the_paired_div_edge():
    release = 12
    stop = loop.step_stop(release)
    assert loop.step_stop(release, 96) - stop == pytest.approx(48 * loop.PERIOD)
    last = loop.release_time(release) + loop.STEP_CYCLES * loop.PERIOD
    # the last REF edge, moved up to PARK late, and a DIV edge up to half a period after it are inside the run
    assert stop - (last + loop.PARK) == pytest.approx(loop.PERIOD / 2)
    assert stop == pytest.approx(10e-9 + 12 * 2.5e-9 + 48 * 20e-9 + 5e-9 + 10e-9)


def test_header_decks_keep_the_divider_and_the_header_window(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 25\n")
    netlist.write_text(".subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div\n.ends larvet_div\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    (_, text, codes, lengths), = loop.header_decks("band", 4, loop.band_points(4))
    assert "\nxdiv " in text
    assert [code for _, code in codes] == loop.band_points(4)
    assert lengths == [loop.dco.window(4)] * len(codes)


def corner_files(tmp_path, monkeypatch, corner="ff"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f"* {corner}\n.temp 25\n")
    netlist.write_text("* cells\n")
    vdd = {"tt": 1.8, "ss": 1.71, "ff": 1.89}[corner]
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", corner), ("VDD", vdd), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_transistor_deck_runs_at_the_time_step_of_the_fit(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    (_, text, _, _), = loop.header_decks("band", 2, loop.band_points(2))
    fitted = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[1])
    assert fitted == pytest.approx(loop.time_step(2), rel=1e-3)
    # ff starts every deck at the dco bench's retry step
    assert loop.time_step(2) == pytest.approx(0.9 / (loop.dco.fastest(2) * 50), rel=1e-12)
    for hdr in (2, 5):
        codes = dict(CODES, hdr=hdr)
        deck = loop.deck("rail", codes, 2, 1.89, loop.RAIL_STOP, vring=1.234, osc=True)
        tran = next(line for line in deck.splitlines() if line.startswith(".tran")).split()
        assert float(tran[1]) == float(tran[4]) == pytest.approx(loop.time_step(hdr), rel=1e-3)
        assert "v(xa.osc)" in deck and "v(xa.vring)=1.2340" in deck
    # trim at ff's code, and header 5 on all four header bits
    assert " v(trim0)=0 v(trim1)=0 " in deck and " v(hdr0)=1.89 v(hdr1)=0 v(hdr2)=1.89 v(hdr3)=0 " in deck
    assert "xa vdd 0 en ref trim0 trim1 hdr0 hdr1 hdr2 hdr3 c0 " in deck
    assert loop.time_step(5) < loop.time_step(2)


def rail_table(frequency=800e6, settled=1.2, stop=None):
    time = np.arange(0.0, loop.RAIL_STOP if stop is None else stop, 5e-12)
    osc = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    vring = np.where(time < loop.RAIL_READ, 0.3, settled)
    return {"time": time, "osc": osc, "vring": vring}


def test_rail_reading_takes_vring_and_the_frequency_after_the_settling():
    vring, hertz = loop.rail_reading(rail_table())
    assert vring == pytest.approx(1.2, abs=2e-3)
    assert hertz == pytest.approx(800e6, rel=1e-5)
    assert loop.rail_reading(rail_table(400e6, 1.1))[1] == pytest.approx(400e6, rel=1e-5)
    with pytest.raises(sim.SimError):
        loop.rail_reading(rail_table(stop=0.8 * loop.RAIL_STOP))
    flat = rail_table()
    flat["osc"] = np.full(flat["time"].size, 0.9)
    with pytest.raises(sim.SimError):
        loop.rail_reading(flat)


def test_held_drift_is_the_last_mean_less_the_one_before():
    errors = np.concatenate([np.full(8, 90e-12), np.full(20, 30e-12), np.full(20, 20e-12)])
    assert loop.held_drift(errors) == pytest.approx(-10e-12)
    rising = np.concatenate([np.full(20, 20e-12), np.full(20, 30e-12)])
    assert loop.held_drift(rising) == pytest.approx(10e-12)
    for broken in (errors[:39], np.concatenate([errors[:-1], [np.nan]])):
        with pytest.raises(sim.SimError):
            loop.held_drift(broken)


def test_step_length_waits_for_the_model_to_settle():
    lsb = 20e-12
    cycles = np.arange(loop.STEP_CYCLES_MOST + loop.STAY)
    # a tail that decays over 30 cycles from -60 ps, and one that has settled by cycle 5
    slow = -60e-12 * np.exp(-cycles / 30)
    fast = np.where(cycles < 5, -100e-12, -3e-12)
    assert loop.step_length(fast, lsb) == loop.STEP_CYCLES
    length = loop.step_length(slow, lsb)
    assert loop.STEP_CYCLES < length < loop.STEP_CYCLES_MOST
    assert abs(loop.held_drift(slow[:length])) <= 0.2 * lsb < abs(loop.held_drift(slow[:length - 1]))
    assert loop.step_length(-slow, lsb) == length
    # a tail that peaks passes the test for a moment on its way, and is not taken there
    peaked = 40e-12 * np.exp(-((cycles - 30) / 15) ** 2) * (cycles > 10)
    crossing = next(n for n in range(loop.STEP_CYCLES, 100) if abs(loop.held_drift(peaked[:n])) <= 0.2 * lsb)
    assert loop.step_length(peaked, lsb) > crossing + 5
    # one that never settles takes the most
    assert loop.step_length(1e-12 * cycles, lsb) == loop.STEP_CYCLES_MOST
    for broken in (slow[:loop.STEP_CYCLES_MOST], np.concatenate([slow[:-1], [np.nan]])):
        with pytest.raises(sim.SimError):
            loop.step_length(broken, lsb)
    with pytest.raises(sim.SimError):
        loop.step_length(slow, 0.0)


# the warm-start harness

WARM_BENCH = """`timescale 1ns / 1ps
module warm_tb #(
    parameter int MODE = 8, HDR = 4, C = 8, FINE = 64, KP = 338, KI = 446,
    parameter int BIAS_CYCLES = 2, HEADER_CYCLES = 1, REALIGN_CYCLES = 2, TRIM = 1, TRIM_TRIES = 0, TRIM_CYCLES = 0
);
    logic clk_ref = 1'b0, rst_n = 1'b1, clk_div = 1'b0;
    logic [15:0] tdc_q = '0;
    logic bias_en, div_rst, locked, lock_lost, lock_fail;
    logic [1:0] trim;
    logic [3:0] hdr;
    logic [14:0] c;
    logic [3:0] fb;
    logic [6:0] fu;
    logic [4:0] ndiv;
    int edge_index = 0;
    larvet_ctrl_warm #(.MODE(MODE), .HDR(HDR), .C(C), .FINE(FINE), .KP(KP), .KI(KI), .BIAS_CYCLES(BIAS_CYCLES),
                       .HEADER_CYCLES(HEADER_CYCLES), .REALIGN_CYCLES(REALIGN_CYCLES), .TRIM(TRIM), .TRIM_TRIES(TRIM_TRIES),
                       .TRIM_CYCLES(TRIM_CYCLES)) dut (.*);
    initial begin
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
    end
    initial #10 forever begin clk_ref = 1'b1; #10 clk_ref = 1'b0; #10; end
    always @(posedge clk_ref) begin
        #2 $display("edge %0d %0d %0d %0d %0d %0d %0d %0d", edge_index, div_rst, hdr, $countones(c), fb, fu, ndiv, trim);
        edge_index++;
        if (edge_index == 24) $finish;
    end
endmodule
"""


def test_release_edge_of_the_harness():
    # the trim states take two cycles, though the harness runs no count
    assert loop.release_edge(CODES) == 14


def test_rtl_harness_follows_its_python_copy(tmp_path):
    bench = tmp_path / "warm_tb.sv"
    bench.write_text(WARM_BENCH)
    values = {"MODE": loop.MODE, "HDR": CODES["hdr"], "C": CODES["c"], "FINE": CODES["fine"], "KP": CODES["kp"],
              "KI": CODES["ki"], "TRIM": 2, **loop.HARNESS}
    sources = sorted(str(path) for path in (loop.ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "warm_tb", *[f"-Pwarm_tb.{key}={value}" for key, value in values.items()],
                    "-o", str(tmp_path / "warm.vvp"), *sources, str(loop.ROOT / "bench" / "cosim" / "larvet_ctrl_warm.sv"),
                    str(bench)], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "warm.vvp")], capture_output=True, text=True, timeout=60, check=True)
    rows = [list(map(int, line.split()[1:])) for line in run.stdout.splitlines() if line.startswith("edge ")]
    assert len(rows) == 24
    control = loop.Harness(CODES)
    for index, div_rst, hdr, coarse, low, high, ratio, trim in rows:
        assert trim == 2
        state = control.step(0, 0)
        assert (index, div_rst, hdr, coarse, lines_fine(low, high), ratio) == (
            index, int(state.div_rst), state.hdr, state.c, state.fine, state.ratio)
    assert [row[1] for row in rows].index(0) == loop.release_edge(CODES)


@pytest.mark.parametrize("scale, header", [(1.0, 4), (0.75, 3), (1.25, 5)])
def test_band_search_measures_only_the_headers_that_it_reads(scale, header):
    truth = one_point(scale)
    table, visited = {}, []

    def measure(hdr):
        visited.append(hdr)
        table.update(measured(truth, loop.band_points(hdr)))

    def params():
        return fit.parameters([loop.model_point(25.0, table, [], {"lsb": 30e-12, "offset": 0.0})], truth["div"])

    start = loop.controller.DEFAULTS["HDR_START"]
    measure(start)
    assert loop.on_demand(lambda partial: loop.band_header(partial, 25.0), params, measure) == header
    assert visited[0] == start and header in visited and len(set(visited)) == len(visited) < len(loop.tuning.HEADERS)


def test_partial_plant_stops_in_an_unmeasured_header():
    truth = one_point()
    point = dict(truth["points"][0], headers={hdr: entry for hdr, entry in truth["points"][0]["headers"].items() if hdr != 5})
    plant = loop.Partial(fit.parameters([point], truth["div"]), 25.0)
    assert plant.cycle(4, 8, 64, 16, True).code >= 0
    with pytest.raises(loop.Unmeasured) as caught:
        plant.cycle(5, 8, 64, 16, True)
    assert caught.value.hdr == 5


def test_on_demand_gives_up_when_a_header_stays_unmeasured():
    def search(params):
        raise loop.Unmeasured(3)

    calls = []
    with pytest.raises(sim.SimError):
        loop.on_demand(search, dict, calls.append)
    assert calls == [3] * len(loop.tuning.HEADERS)
