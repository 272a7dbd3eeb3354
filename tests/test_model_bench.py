import os

import numpy as np
import pytest

import model
import noise
import plant
import sim
from test_plant import params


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
    assert codes[:2] == [(4, 7, 0), (4, 7, 0)]
    assert [code for code in codes if code[1] == 7 and code[2] and code[2] not in (63, 127, 95)] == [
        (4, 7, fine) for fine in (1, 2, 4, 8, 16, 32, 48, 64)]
    assert (4, 7, 63) in codes and (4, 7, 127) in codes
    # the top fine code at both coarse ends, after fine 0 there
    assert codes[-4:] == [(4, 0, 0), (4, 0, 127), (4, 15, 0), (4, 15, 127)]
    assert model.header_codes(2, False) == [(2, 7, 0), (2, 7, 0), (2, 0, 0), (2, 15, 0)]


def test_check_code_lies_off_every_row_of_the_fit():
    rows = set(model.header_codes(2, True))
    assert model.check_code(2, 2, 59) == (2, 2, 59)
    assert model.check_code(3, 7, 63) == (3, 8, 63)
    assert model.check_code(3, 5, 0) == (3, 5, 1)
    assert model.check_code(3, 0, 127) == (3, 0, 126) and model.check_code(3, 15, 127) == (3, 15, 126)
    for c in range(16):
        for fine in (0, 1, 63, 64, 126, 127):
            code = model.check_code(2, c, fine)
            assert code not in rows and code[1] != model.FINE_COARSE and code[2] != 0


def test_fine_weights_follow_the_header_period():
    entry = {"fine": [1e-12 * units for units in (1, 2, 4, 8) + (16,) * 7]}
    # the other extreme runs 10% slower at the fine coarse code, so every weight grows by 10%
    table = {(3, 7, 0): 1 / 1.1e-9}
    scaled, bend = model.fine_weights_at(entry, table, 3, 1e-9)
    assert scaled == pytest.approx([1.1e-12 * units for units in (1, 2, 4, 8) + (16,) * 7])
    assert bend == 0.0
    _, bend = model.fine_weights_at(dict(entry, bend=-2e-16), table, 3, 1e-9)
    assert bend == pytest.approx(-2.2e-16)


GRID = [1e4, 1e5, 1e6]


def slow(*density):
    return {"frequency": GRID, "density": list(density)}


def test_noise_follows_frequency_between_the_estimates():
    levels = [(400e6, 1e-14, slow(4e-12, 4e-13, 4e-15)), (800e6, 3e-14, slow(2e-12, 2e-13, 2e-15))]
    for order in (levels, levels[::-1]):
        middle = model.noise_at(sorted(order, key=lambda level: level[0]), 600e6)
        np.testing.assert_allclose(middle["white"], 2e-14, rtol=1e-9)
        np.testing.assert_allclose(middle["slow"]["frequency"], GRID, rtol=1e-12)
        np.testing.assert_allclose(middle["slow"]["density"], [3e-12, 3e-13, 3e-15], rtol=1e-9)
    np.testing.assert_allclose(model.noise_at(levels, 800e6)["slow"]["density"], [2e-12, 2e-13, 2e-15], rtol=1e-9)
    np.testing.assert_allclose(model.noise_at(levels, 300e6)["white"], 1e-14, rtol=1e-9)
    np.testing.assert_allclose(model.noise_at(levels, 300e6)["slow"]["density"], [4e-12, 4e-13, 4e-15], rtol=1e-9)


@pytest.mark.parametrize("levels", [[(800e6, 1e-14, slow(1e-12, 1e-13, 1e-15)), (400e6, 1e-14, slow(1e-12, 1e-13, 1e-15))],
                                    [(5e8, 1e-14, slow(1e-12, 1e-13, 1e-15)), (5e8, 2e-14, slow(1e-12, 1e-13, 1e-15))]])
def test_noise_refuses_estimates_that_span_no_range(levels):
    with pytest.raises(ValueError):
        model.noise_at(levels, 6e8)


def test_noise_refuses_a_missing_estimate():
    with pytest.raises(ValueError):
        model.noise_at([(4e8, 1e-14, slow(1e-12, 1e-13, 1e-15))], 6e8)


@pytest.mark.parametrize("second", [1e-12, {"frequency": GRID}, {"frequency": [1e4, 1e5, 1e7], "density": [1e-12, 1e-13, 1e-15]},
                                    slow(1e-12, float("nan"), 1e-15), slow(1e-12, -1e-13, 1e-15)])
def test_noise_refuses_a_missing_or_garbled_slow_spectrum(second):
    with pytest.raises(ValueError):
        model.noise_at([(4e8, 1e-14, slow(1e-12, 1e-13, 1e-15)), (8e8, 1e-14, second)], 6e8)


def test_device_noise_hands_the_plant_the_simulated_slow_spectrum(monkeypatch):
    frequency = np.array([1e3, 1e5, 1e7])

    def estimate(code, f_guess, label, divider=True, parallel=2):
        # the divider's clock input stands in for the divider, as in the bench's oscillator runs
        assert divider is False and parallel == model.PARALLEL
        source = {"a": 1e4, "b": 1e9, "frequency": frequency, "slow": np.array([1e-3, 1e-8, 1e-14])}
        sources = {"ring": source, "header_bias": dict(source), "buffer": dict(source, floor=1e-16, sigma_t=5e-14)}
        return {"code": code, "f0": f_guess, "isf": {}, "nonlinearity": 0.1, "sources": sources}

    monkeypatch.setattr(noise, "estimate", estimate)
    table = params()
    codes = {8: model.modes.Code(4, 8, 64), 0: model.modes.Code(4, 8, 60)}
    levels = model.device_noise(table, 25.0, codes)
    f0 = [level[0] for level in levels]
    assert f0 == sorted(f0) and f0[0] < f0[1]
    for frequency_0, white, spectrum in levels:
        np.testing.assert_allclose(white, 3e4 / frequency_0 ** 2, rtol=1e-9)
        np.testing.assert_allclose(spectrum["density"], 3 * np.array([1e-3, 1e-8, 1e-14]) * frequency ** 2 / frequency_0 ** 2, rtol=1e-9)

    noisy = plant.Plant(dict(table, noise=model.noise_at(levels, np.mean(f0))))
    assert noisy.slow_on and noisy.white > 0


def test_relock_reads_the_worst_settled_change_in_both_orders():
    first, second = (-40.0, 0, 8, 0.1), (125.0, 8, 0, 0.5)
    for order in ((first, 1.2e-6), (second, 2.5e-6)), ((second, 2.5e-6), (first, 1.2e-6)):
        figures, _ = model.relock_figures(dict(order), 400)
        assert figures["relock_us"] == pytest.approx(2.5)
        assert figures["relock_unsettled"] == 0


def test_relock_of_an_unsettled_change_reads_the_window():
    figures, notes = model.relock_figures({(-40.0, 0, 8, 0.1): 1.2e-6, (125.0, 8, 0, 0.5): float("inf")}, 400)
    assert figures["relock_us"] == pytest.approx(8.0)
    assert figures["relock_settled_us"] == pytest.approx(1.2)
    assert figures["relock_unsettled"] == 1
    assert any("lower bound" in note for note in notes)
    figures, _ = model.relock_figures({(125.0, 8, 0, 0.5): float("inf")}, 400)
    assert "relock_settled_us" not in figures and figures["relock_us"] == pytest.approx(8.0)


def test_relock_refuses_no_change():
    with pytest.raises(ValueError):
        model.relock_figures({}, 400)


def test_dco_table_drops_each_run_s_leading_copy(run_folder, monkeypatch):
    readings = {"a": [401e6, 400e6, 390e6], "b": [801e6, 800e6]}
    monkeypatch.setattr(model.tuning, "read_sweep", lambda name, codes, settle, window, least: readings[name])
    plans = [("a", "", [(0.0, (1, 7, 0)), (1.0, (1, 7, 0)), (2.0, (1, 7, 1))], [1e-8] * 3),
             ("b", "", [(0.0, (3, 7, 0)), (1.0, (3, 7, 0))], [1e-8] * 2)]
    assert model.dco_table(plans) == {(1, 7, 0): 400e6, (1, 7, 1): 390e6, (3, 7, 0): 800e6}


def test_dco_table_fails_a_code_too_slow_for_its_window_or_too_fast_for_its_step(run_folder, monkeypatch):
    readings = {}
    monkeypatch.setattr(model.tuning, "read_sweep", lambda name, codes, settle, window, least: readings[name])
    codes = [(0.0, (3, 7, 0)), (1.0, (3, 7, 0)), (2.0, (3, 0, 0))]
    plans = [("a", "", codes, [1e-8] * 3)]
    fast = model.dco.fastest(3)
    for slow in (1, 2):
        readings["a"] = [800e6] * 3
        readings["a"][slow] = 0.9 * model.dco.CYCLES / 1e-8
        with pytest.raises(sim.SimError):
            model.dco_table(plans)
    readings["a"] = [800e6, 800e6, 1.1 * fast]
    with pytest.raises(sim.SimError):
        model.dco_table(plans)
    assert model.dco_table(plans, 1.2)[3, 0, 0] == pytest.approx(1.1 * fast)


def test_header_decks_keep_each_code_s_own_window(run_folder):
    for hdr in model.tuning.HEADERS:
        _, text, codes, settles, lengths, partial = model.header_deck(f"decks_h{hdr}", model.header_codes(hdr, True))
        points = [code for _, code in codes]
        assert points == model.header_codes(hdr, True)
        assert lengths == model.dco.header_windows(points)
        assert settles == [model.dco.SETTLE] * len(points) and not partial
        assert f"\n.tran {1 / (model.dco.fastest(hdr) * model.tuning.STEPS_PER_CYCLE):.3g} " in text
        assert [start for start, _ in codes] == pytest.approx([start for start, _ in model.tuning.schedule(points, model.dco.SETTLE, lengths)],
                                                             rel=1e-12)


def test_partial_decks_read_one_period_a_code_at_the_band_step(run_folder):
    _, text, codes, settles, lengths, partial = model.header_deck("decks_h6", model.band_codes(6), partial=True)
    points = [code for _, code in codes]
    _, band_lengths = model.dco.band_plan(points)
    assert partial and points == model.band_codes(6)
    # the first copy keeps SETTLE and one code's window, and every code after it waits 4 ns to SETTLE
    band_settles, _ = model.dco.band_plan(points)
    assert settles[0] == model.dco.SETTLE and lengths[0] == model.dco.code_window(6, 7, 0)
    assert settles[1:] == pytest.approx([min(max(settle, 4e-9), model.dco.SETTLE) for settle in band_settles[1:]])
    assert all(4e-9 <= settle <= model.dco.SETTLE for settle in settles)
    assert lengths[1:] == band_lengths[1:]
    period = model.dco.band_period(6, 15, 127)
    assert lengths[-1] == pytest.approx(2 * period + model.dco.TAIL)
    assert f"\n.tran {1 / (model.dco.band_fastest(6) * model.tuning.STEPS_PER_CYCLE):.3g} " in text
    _, other, _, _, _, _ = model.header_deck("decks_h6", model.band_codes(6), model.OTHER_SPEED, partial=True)
    assert f"\n.tran {1 / (model.dco.band_fastest(6) * model.OTHER_SPEED * model.tuning.STEPS_PER_CYCLE):.3g} " in other


def test_partial_settling_stays_within_its_bounds(run_folder):
    # header 1's band periods ask for 9 to 16 ns and are held at SETTLE
    _, _, _, settles, _, _ = model.header_deck("decks_h1", model.band_codes(1), partial=True)
    assert settles == pytest.approx([model.dco.SETTLE] * 6)
    settles, _ = model.partial_plan([(5, 7, 0), (5, 7, 0), (5, 7, 1)])
    assert settles == pytest.approx([model.dco.SETTLE, 4e-9, 4e-9])


def test_header_decks_load_the_ring_with_the_divider_input_alone(run_folder):
    (run_folder / "cells.spice").write_text("* cells\n.subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div\n.ends larvet_div\n")
    for points, partial in ((model.header_codes(4, True), False), (model.band_codes(6), True)):
        _, text, _, _, _, _ = model.header_deck("decks", points, partial=partial)
        assert "\ncdiv clk_fb 0 4f\n" in text and "\nxdiv " not in text


def test_deck_table_reads_each_code_after_its_own_settling(run_folder, monkeypatch):
    plan = model.header_deck("decks_h6", model.band_codes(6), partial=True)
    name, _, codes, settles, lengths, _ = plan
    frequencies = [0.9e9, 0.9e9, 0.85e9, 1.0e9, 0.75e9, 0.7e9]
    time = np.arange(0, codes[-1][0] + settles[-1] + lengths[-1], 2e-12)
    # each code runs 10% fast until its settling ends
    edges = [start for start, _ in codes] + [time[-1] + 1]
    wave = np.empty_like(time)
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = (time >= start) & (time < stop)
        fast = inside & (time < start + settles[index])
        rate = np.where(fast, 1.1 * frequencies[index], frequencies[index])
        wave[inside] = np.sin(2 * np.pi * np.cumsum(rate[inside]) * 2e-12)
    monkeypatch.setattr(model.sim, "read_wrdata", lambda path, columns: {"time": time, "osc": 0.9 + 0.9 * wave})
    table = model.deck_table([plan])
    assert sorted(table) == sorted(model.band_codes(6)[1:])
    for code, frequency in zip(model.band_codes(6)[1:], frequencies[1:]):
        assert table[code] == pytest.approx(frequency, rel=1e-3)


def test_band_codes_read_the_coarse_points_the_walk_code_and_the_slowest_code():
    assert model.band_codes(6) == [(6, 7, 0), (6, 7, 0), (6, 8, 64), (6, 0, 0), (6, 15, 0), (6, 15, 127)]


def test_band_fit_meets_its_points():
    def period(c, fine):
        return 1e-9 * (1 + 0.02 * c + 3e-4 * c ** 2) + 4e-13 * fine + 1e-15 * fine ** 2

    periods = {code: period(*code) for code in ((0, 0), (7, 0), (15, 0), (15, 127))}
    entry = model.band_fit(periods)
    assert entry["partial"] and entry["bend"] == 0.0
    assert entry["fine"][0] == pytest.approx(4e-13 + 127e-15) and entry["fine"][-1] == pytest.approx(16 * (4e-13 + 127e-15))
    plant_params = params()
    for point in plant_params["points"]:
        point["headers"] = {3: entry}
    shown = plant.Plant(plant_params)
    for code in ((0, 0), (15, 127)):
        assert shown.period(3, *code) == pytest.approx(periods[code], rel=1e-12)
    for c in (0, 7, 15):
        assert np.polyval(entry["coarse"], c) == pytest.approx(periods[c, 0], rel=1e-12)
    with pytest.raises(KeyError):
        model.band_fit({key: value for key, value in periods.items() if key != (15, 127)})


def test_a_partial_header_refuses_every_code_but_its_own():
    entry = model.band_fit({(0, 0): 1.0e-9, (7, 0): 1.2e-9, (15, 0): 1.5e-9, (15, 127): 1.6e-9})
    plant_params = params()
    for point in plant_params["points"]:
        point["headers"] = {3: entry, 4: dict(entry, partial=False)}
    shown = plant.Plant(plant_params)
    assert shown.period(3, 0, 0) == pytest.approx(1.0e-9) and shown.period(3, 15, 127) == pytest.approx(1.6e-9)
    assert shown.period(3, 7, 0) == pytest.approx(1.2e-9)
    shown.period(4, 5, 33)
    for code in ((8, 64), (15, 126), (0, 1)):
        with pytest.raises(plant.Unmeasured) as raised:
            shown.period(3, *code)
        assert raised.value.hdr == 3

    # with the walk code read, the header runs there as well
    walked = model.band_fit({(0, 0): 1.0e-9, (7, 0): 1.2e-9, (15, 0): 1.5e-9, (15, 127): 1.6e-9, (8, 64): 1.3e-9})
    for point in plant_params["points"]:
        point["headers"] = {3: walked}
    shown = plant.Plant(plant_params)
    assert shown.period(3, 8, 64) == pytest.approx(1.3e-9, rel=1e-12)
    assert shown.period(3, 15, 127) == pytest.approx(1.6e-9, rel=1e-12)
    with pytest.raises(plant.Unmeasured):
        shown.period(3, 8, 65)


def test_band_fit_through_the_walk_code_takes_the_bend():
    def period(c, fine):
        return 1e-9 * (1 + 0.02 * c + 3e-4 * c ** 2) + 4e-13 * fine - 1e-15 * fine ** 2

    periods = {code: period(*code) for code in ((0, 0), (7, 0), (15, 0), (15, 127), (8, 64))}
    entry = model.band_fit(periods)
    assert entry["fine"][0] == pytest.approx(4e-13, rel=1e-9) and entry["bend"] == pytest.approx(-1e-15, rel=1e-9)
    assert sorted(map(tuple, entry["measured"])) == sorted(periods)


def test_own_headers_fit_partial_headers_apart():
    periods = {}
    for hdr in (2, 5):
        codes = model.header_codes(hdr, True) if hdr == 2 else model.band_codes(hdr)
        for _, c, fine in codes[1:]:
            periods[hdr, c, fine] = 1 / (hdr * 1e8 * (1 - 0.01 * c) * (1 - 5e-4 * fine))
    headers = model.own_headers(periods, {2})
    assert sorted(headers) == [2, 5]
    assert headers[5]["partial"] and "partial" not in headers[2]


def fake_tdc(monkeypatch, thresholds):
    """A TDC whose flop k reads 1 once the delay passes thresholds[k], with the cycles of every sweep counted."""
    thresholds = np.asarray(thresholds, float)
    sweeps = []

    def sweep(delay, vdd, name):
        sweeps.append((name, np.asarray(delay).size))
        return np.asarray(delay)[:, None] > thresholds[None, :], True

    monkeypatch.setattr(model.tdc, "sweep", sweep)
    return sweeps


@pytest.mark.parametrize("seed", range(4))
def test_tdc_lsb_offset_equals_the_whole_sweep_with_fewer_cycles(run_folder, monkeypatch, seed):
    generator = np.random.default_rng(seed)
    # 27 ps codes with up to 0.6 LSB of DNL, the flops out of order, and two flops that switch at one delay
    thresholds = (np.arange(16) - 7.5) * 27e-12 + 6e-12 + generator.uniform(-8e-12, 8e-12, 16)
    thresholds[3] = thresholds[4]
    thresholds = generator.permutation(thresholds)
    sweeps = fake_tdc(monkeypatch, thresholds)
    whole = model.tdc_transfer("whole")
    whole_cycles = sum(count for _, count in sweeps)
    sweeps.clear()
    cut = model.tdc_lsb_offset("cut")
    assert cut == {"lsb": whole["lsb"], "offset": whole["offset"]}
    assert sum(count for _, count in sweeps) < 0.6 * whole_cycles
    assert [name for name, _ in sweeps] == ["cut0", "cut1", "cut2"]
    # both read the LSB to the bisection's 3 ps over 15 codes, and the offset to 3 ps
    edges = np.sort(thresholds)
    assert cut["lsb"] == pytest.approx((edges[-1] - edges[0]) / 15, abs=0.5e-12)
    assert cut["offset"] == pytest.approx((edges[7] + edges[8]) / 2, abs=3e-12)


def test_tdc_lsb_offset_reaches_past_the_corner_s_span_only_when_a_flop_needs_it(run_folder, monkeypatch):
    # at tt the first sweep reaches 324 ps, so 48 ps codes put the outer flops beyond it
    wide = (np.arange(16) - 7.5) * 48e-12
    sweeps = fake_tdc(monkeypatch, wide)
    assert model.tdc_lsb_offset("wide")["lsb"] == pytest.approx(model.tdc_transfer("whole")["lsb"])
    assert [name for name, _ in sweeps][:2] == ["wide0", "wide0_outer"]
    sweeps = fake_tdc(monkeypatch, wide / 2)
    model.tdc_lsb_offset("narrow")
    assert [name for name, _ in sweeps] == ["narrow0", "narrow1", "narrow2"]


def test_tdc_lsb_offset_fails_a_flop_that_never_switches(run_folder, monkeypatch):
    thresholds = (np.arange(16) - 7.5) * 27e-12
    thresholds[5] = 1e-9
    fake_tdc(monkeypatch, thresholds)
    with pytest.raises(sim.SimError, match="q5"):
        model.tdc_lsb_offset("stuck")


def test_ranked_keeps_the_flops_that_set_the_ends_and_the_middle():
    lower = np.arange(16) * 24.0
    upper = lower + 24.0
    assert list(np.nonzero(model.ranked(lower, upper, (0, 7, 8, 15)))[0]) == [0, 7, 8, 15]
    # a flop that shares its bracket with the eighth is kept with it, and the ninth may then sit either side
    lower[6], upper[6] = lower[7], upper[7]
    picked = np.nonzero(model.ranked(lower, upper, (0, 7, 8, 15)))[0]
    assert {0, 6, 7, 15} <= set(picked) and not {1, 2, 3, 4, 5, 10, 11, 12, 13, 14} & set(picked)


def test_measure_runs_a_partial_header_in_full_at_both_temperatures(run_folder, monkeypatch):
    blocks = object.__new__(model.Blocks)
    blocks.own, blocks.other, blocks.full = 25.0, 125.0, {2}
    blocks.table = {(5, 7, 0): 1e9, (5, 14, 127): 7e8, (2, 7, 0): 5e8}
    blocks.other_table = {(5, 7, 0): 1.1e9, (2, 7, 0): 5.5e8}
    ran = []
    monkeypatch.setattr(model.dco, "run_pool", lambda jobs, parallel: ran.extend(name for name, _ in jobs))

    def deck_table(plans, speed=1.0):
        hertz = 1.2e9 if speed == model.OTHER_SPEED else 1.0e9
        return {code: hertz for name, _, codes, _, _, _ in plans for _, code in codes[1:]}

    monkeypatch.setattr(model, "deck_table", deck_table)
    blocks.measure(5)
    assert ran == ["model_dco_full_h5_0", "model_dco_other_full_h5_0"]
    assert blocks.full == {2, 5}
    assert set(code for code in blocks.table if code[0] == 5) == set(model.header_codes(5, True)[1:])
    assert (5, 14, 127) not in blocks.table and blocks.table[2, 7, 0] == 5e8
    assert blocks.other_table[5, 7, 0] == 1.2e9 and blocks.other_table[2, 7, 0] == 5.5e8
    with pytest.raises(model.sim.SimError):
        blocks.measure(5)


def test_trim_rule_counts_as_the_controller_does():
    assert model.trim_rule(1250e6) == (0, 1600)
    assert model.trim_rule(1249e6)[0] == 1
    assert model.trim_rule(871e6)[0] == 1 and model.trim_rule(869e6)[0] == 2
    assert model.trim_rule(651e6)[0] == 2 and model.trim_rule(649e6) == (3, 830)
    for garbled in (0.0, -1e9, float("nan")):
        with pytest.raises(ValueError):
            model.trim_rule(garbled)


def trim_params(cold_hz, hot_hz):
    entry = lambda hertz: {"coarse": [1 / hertz], "fine": [0.0] * 11}
    points = [{"temp": temp, "tdc_lsb": 30e-12, "tdc_offset": 0.0, "headers": {9: entry(hertz), 2: entry(5e8)}}
              for temp, hertz in ((-40.0, cold_hz), (125.0, hot_hz))]
    return model.fit.parameters(points, {"release_offset": -1, "delay": 0.0})


def test_trim_figures_need_the_corner_s_code_at_both_temperatures():
    temps = (("own", -40.0), ("other", 125.0))
    found = model.trim_figures(trim_params(1.3e9, 1.1e9), temps, 0)
    assert found == {"trim_count_own": 1664, "trim_code_own": 0, "trim_count_other": 1408, "trim_code_other": 1, "trim_code_ok": 0}
    assert model.trim_figures(trim_params(1.1e9, 1.3e9), temps, 0)["trim_code_ok"] == 0
    assert model.trim_figures(trim_params(1.3e9, 1.26e9), temps, 0)["trim_code_ok"] == 1
    assert model.trim_figures(trim_params(1.1e9, 1.0e9), temps, 1)["trim_code_ok"] == 1
    # a header read only at the ends of its span still gives the rule its frequency
    params = trim_params(1.3e9, 1.26e9)
    for point in params["points"]:
        point["headers"][9]["partial"] = True
    assert model.trim_figures(params, temps, 0)["trim_code_ok"] == 1
