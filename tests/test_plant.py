import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit
import plant

REF = 20e-9
LSB = 30e-12


def params(period=REF / 16, step=0.0008, coarse_step=0.02, lsb=LSB, offset=LSB / 2, noise=None, transient=None, release_offset=-1,
           delay=0.0, centre=64):
    """One header (4) whose period at c = 8 and fine = centre is period, with a fine step of step times it."""
    weights = [step * period * units for units in plant.LINE_UNITS]
    base = period - 8 * coarse_step * period - centre * step * period
    entry = {"coarse": [coarse_step * period, base], "fine": weights}
    result = fit.parameters([{"temp": 25.0, "tdc_lsb": lsb, "tdc_offset": offset, "headers": {4: entry}}],
                            {"release_offset": release_offset, "delay": delay}, transient, noise)
    return result


def error(code):
    taps = bin(code).count("1")
    assert code == (1 << taps) - 1, f"{code:016b} is not a thermometer code"
    return taps - 8


def test_period_follows_the_codes():
    model = plant.Plant(params())
    assert model.period(4, 8, 64) == pytest.approx(REF / 16)
    assert model.period(4, 8, 65) - model.period(4, 8, 64) == pytest.approx(0.0008 * REF / 16)
    assert model.period(4, 9, 64) - model.period(4, 8, 64) == pytest.approx(0.02 * REF / 16)
    with pytest.raises(ValueError):
        model.period(5, 8, 64)
    with pytest.raises(ValueError):
        model.period(4, 16, 64)


def test_locked_oscillator_reads_zero_and_holds_phase():
    model = plant.Plant(params())
    model.start(16, 0.0, 4, 8, 64)
    for _ in range(20):
        cycle = model.cycle(4, 8, 64)
        assert error(cycle.code) == 0
        assert cycle.tau == pytest.approx(0.0, abs=1e-15)
        assert cycle.div_edges.size == 1
        assert cycle.time - cycle.div_edges[0] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("fine, sign", [(64 - 5, 1), (64 + 5, -1)])
def test_fast_oscillator_leads_and_saturates(fine, sign):
    model = plant.Plant(params())
    model.start(16, 0.0, 4, 8, 64)
    drift = 16 * (model.period(4, 8, 64) - model.period(4, 8, fine))
    assert np.sign(drift) == sign
    seen = []
    for index in range(1, 20):
        cycle = model.cycle(4, 8, fine)
        assert cycle.tau == pytest.approx(index * drift, rel=1e-6)
        expected = int(np.clip(np.floor((cycle.tau + LSB / 2) / LSB), -8, 8))
        assert error(cycle.code) == expected
        seen.append(expected)
    assert seen[-1] == 8 * sign
    assert abs(seen[0]) < 8


def test_period_lsb_and_offset_follow_the_temperature():
    cold, hot = params()["points"][0], params(period=1.1 * REF / 16, lsb=1.2 * LSB, offset=0.4 * LSB)["points"][0]
    table = fit.parameters([dict(cold, temp=-40.0), dict(hot, temp=125.0)], {"release_offset": -1, "delay": 0.0})
    model = plant.Plant(table, -40.0)
    before = model.period(4, 8, 64), model.lsb, model.offset
    model.temperature = 60.0
    fresh = plant.Plant(table, 60.0)
    after = fresh.period(4, 8, 64), fresh.lsb, fresh.offset
    assert (model.period(4, 8, 64), model.lsb, model.offset) == after
    assert all(old != new for old, new in zip(before, after))


def test_tdc_code_reads_the_level_at_every_tap():
    def level(moment, rises, falls):
        rise = max((value for value in rises if value <= moment), default=None)
        fall = max((value for value in falls if value <= moment), default=None)
        return rise is not None and (fall is None or fall < rise)

    random = np.random.default_rng(1)
    for _ in range(500):
        rises = sorted(random.uniform(-0.5e-9, 0.5e-9, random.integers(0, 3)).tolist())
        falls = sorted(random.uniform(-0.5e-9, 0.5e-9, random.integers(0, 3)).tolist())
        expected = sum(1 << tap for tap in range(16) if level(0.0 - (tap - 7) * LSB, rises, falls))
        assert plant.Plant._code(0.0, LSB, rises, falls) == expected


def test_tau_takes_the_nearest_rise_and_the_first_listed_on_a_tie():
    assert plant.Plant._tau(1.0, [0.25, 1.75, 0.875]) == 0.125
    assert plant.Plant._tau(1.0, [1.5, 0.5]) == -0.5
    assert plant.Plant._tau(1.0, [0.5, 1.5]) == 0.5
    assert np.isnan(plant.Plant._tau(1.0, []))


def test_offset_and_lsb_set_the_thresholds():
    for lead, expected in ((44e-12, 1), (46e-12, 2), (-16e-12, -1), (-14e-12, 0), (500e-12, 8), (-500e-12, -8)):
        model = plant.Plant(params())
        period = model.period(4, 8, 64)
        model.start(16, max(lead, 0.0) if lead >= 0 else 16 * period + lead, 4, 8, 64)
        cycle = model.cycle(4, 8, 64)
        assert error(cycle.code) == expected, lead


def test_release_latency_in_dco_edges():
    model = plant.Plant(params(release_offset=-1, delay=50e-12))
    period = model.period(4, 8, 64)
    model.cycle(4, 8, 64, ratio=16, div_rst=True)
    model.time, model.phase = model.time, model.phase + 0.3
    released_at = model.time
    edges = []
    for _ in range(3):
        edges += list(model.cycle(4, 8, 64, ratio=16).div_edges)
    first_dco = released_at + 0.7 * period
    assert edges[0] == pytest.approx(first_dco + 15 * period + 50e-12, rel=1e-9)
    assert np.diff(edges) == pytest.approx(16 * period, rel=1e-9)


def test_reset_holds_div_low():
    model = plant.Plant(params())
    model.start(16, 0.0, 4, 8, 64)
    for _ in range(3):
        cycle = model.cycle(4, 8, 64, div_rst=True)
        assert cycle.code == 0 and cycle.div_edges.size == 0


def test_ratio_sets_divided_period():
    model = plant.Plant(params(period=REF / 8))
    model.start(8, 0.0, 4, 8, 64)
    cycle = model.cycle(4, 8, 64, edges=True)
    assert error(cycle.code) == 0
    assert cycle.dco_edges.size == 8
    assert np.diff(cycle.dco_edges) == pytest.approx(REF / 8, rel=1e-9)


def test_white_noise_level():
    white = 2e-17
    model = plant.Plant(params(noise={"white": white}), seed=3)
    model.start(16, 0.0, 4, 8, 64)
    taus = np.array([model.cycle(4, 8, 64).tau for _ in range(4000)])
    steps = np.diff(taus)
    assert np.std(steps) == pytest.approx(REF * np.sqrt(white / (2 * REF)), rel=0.08)


def test_set_noise_changes_the_level():
    model = plant.Plant(params(noise={"white": 2e-17}), seed=3)
    model.set_noise(8e-17, 0.0)
    model.start(16, 0.0, 4, 8, 64)
    steps = np.diff([model.cycle(4, 8, 64).tau for _ in range(4000)])
    assert np.std(steps) == pytest.approx(REF * np.sqrt(8e-17 / (2 * REF)), rel=0.08)
    model.set_noise(0.0, 0.0)
    steps = np.diff([model.cycle(4, 8, 64).tau for _ in range(100)])
    assert np.std(steps) < 1e-18


def test_flicker_noise_is_flat_in_allan_deviation():
    flicker = 1e-10
    model = plant.Plant(params(noise={"flicker": flicker}), seed=5)
    fractions = np.array([model._noise() for _ in range(1 << 16)])

    def allan(size):
        means = fractions[: fractions.size // size * size].reshape(-1, size).mean(axis=1)
        return 0.5 * np.mean(np.diff(means) ** 2)

    expected = 2 * np.log(2) * flicker
    assert allan(4) == pytest.approx(expected, rel=0.3)
    assert allan(64) == pytest.approx(expected, rel=0.3)


def periodogram(noise, count, length=1 << 12, seed=5):
    """Frequencies and one-sided S_y of count cycles of the plant's own noise, from averaged periodograms, without DC."""
    model = plant.Plant(params(noise=noise), seed=seed)
    frequency, density = signal.welch(np.array([model._noise() for _ in range(count)]), fs=1 / REF, nperseg=length)
    return frequency[1:], density[1:]


def band(frequency, density, at, ratio):
    """Mean of density over the bins within a factor ratio of at."""
    inside = (frequency >= at / ratio) & (frequency <= at * ratio)
    return density[inside].mean()


def test_a_flicker_spectrum_gives_the_flicker_level():
    flicker = 1e-9
    # two points a decade up to 31.6 MHz, as the noise bench gives them
    grid = np.geomspace(1e3, 3.16e7, 10)
    old = periodogram({"flicker": flicker}, 1 << 21)
    new = periodogram({"slow": {"frequency": grid, "density": flicker / grid}}, 1 << 21)
    frequency = new[0]
    for at, ratio in ((1e5, 2.0), (1e6, 1.4)):
        assert band(*new, at, ratio) / band(*old, at, ratio) == pytest.approx(1, rel=0.05)
        assert band(frequency, frequency * new[1], at, ratio) / flicker == pytest.approx(1, rel=0.05)


@pytest.mark.parametrize("grid", [np.geomspace(1e3, 1e7, 9), np.geomspace(1e4, 1e6, 9)])
def test_a_spectrum_past_a_filter_corner_is_followed(grid):
    flicker, corner = 1e-9, 5e4

    def rolled(frequency):
        return flicker / frequency * np.minimum(1.0, (corner / frequency) ** 2)

    new = periodogram({"slow": {"frequency": grid, "density": rolled(grid)}}, 1 << 19, 1 << 10)
    frequency = new[0]
    for at in (1e6, 3e6):
        assert band(*new, at, 1.2) / band(frequency, rolled(frequency), at, 1.2) == pytest.approx(1, rel=0.2)

    # h-1 fitted from 10 kHz to 1 MHz and taken on as 1/f, as the flicker level alone would be
    inside = (grid >= 1e4) & (grid <= 1e6)
    fitted = np.exp(np.mean(np.log(grid * rolled(grid))[inside]))
    old = periodogram({"flicker": fitted}, 1 << 19, 1 << 10)
    assert band(*old, 3e6, 1.2) > 5 * band(*new, 3e6, 1.2)


def test_slow_spectrum_is_read_along_its_end_slopes_beyond_its_points():
    frequency, density = [1e4, 1e5, 1e6], [1e-10, 1e-11, 1e-14]
    found = plant.extended(frequency, density, [1e3, 1e4, np.sqrt(1e11), 1e6, 1e7])
    np.testing.assert_allclose(found, [1e-9, 1e-10, np.sqrt(1e-25), 1e-14, 1e-17], rtol=1e-9)


@pytest.mark.parametrize("slow", [
    {"frequency": [1e4, 1e5]},
    {},
    {"frequency": [], "density": []},
    {"frequency": [1e4], "density": [1e-13]},
    {"frequency": [1e4, 1e5], "density": [1e-13, float("nan")]},
    {"frequency": [1e4, float("inf")], "density": [1e-13, 1e-14]},
    {"frequency": [1e4, 1e5], "density": [1e-13, -1e-14]},
    {"frequency": [1e4, 1e5], "density": [1e-13, 0.0]},
    {"frequency": [0.0, 1e5], "density": [1e-13, 1e-14]},
    {"frequency": [1e5, 1e4], "density": [1e-13, 1e-14]},
    {"frequency": [1e4, 1e5, 1e6], "density": [1e-13, 1e-14]},
    {"frequency": [[1e4, 1e5]], "density": [[1e-13, 1e-14]]},
    {"frequency": ["1e4", "x"], "density": [1e-13, 1e-14]},
    [1e4, 1e5],
    "slow",
])
def test_a_garbled_slow_spectrum_fails(slow):
    with pytest.raises(ValueError):
        plant.Plant(params(noise={"slow": slow}))
    model = plant.Plant(params())
    with pytest.raises(ValueError):
        model.set_noise(1e-17, slow=slow)


def test_slow_noise_takes_a_flicker_level_or_a_spectrum_but_not_both():
    slow = {"frequency": [1e4, 1e6], "density": [1e-13, 1e-15]}
    with pytest.raises(ValueError):
        plant.Plant(params(noise={"flicker": 1e-9, "slow": slow}))
    model = plant.Plant(params(noise={"slow": slow}))
    model.set_noise(0.0, 1e-9)
    assert model.slow is None and model.slow_on


def test_header_transient_replays():
    transient = {"time": [0.0, 1e-6], "up": [0.01, 0.0], "down": [-0.01, 0.0]}
    table = params(transient=transient)
    table["points"][0]["headers"][5] = dict(table["points"][0]["headers"][4])
    model = plant.Plant(table)
    model.start(16, 0.0, 4, 8, 64)
    model.cycle(4, 8, 64)
    cycle = model.cycle(5, 8, 64)
    # half a REF cycle into the step the frequency is 1% less 1% of 10 ns / 1 us higher
    assert cycle.tau == pytest.approx(REF * 0.01 * (1 - 10e-9 / 1e-6) / (1 + 0.01 * 0.99), rel=1e-3)
    model = plant.Plant(table)
    model.start(16, 0.0, 5, 8, 64)
    model.cycle(5, 8, 64)
    assert model.cycle(4, 8, 64).tau < 0


@pytest.mark.parametrize("damage", ["points", "div", "lsb", "weights", "nan"])
def test_garbled_parameters_fail(damage):
    table = params()
    if damage in ("points", "div"):
        del table[damage]
    elif damage == "lsb":
        table["points"][0]["tdc_lsb"] = 0.0
    elif damage == "weights":
        table["points"][0]["headers"][4]["fine"] = [1e-12] * 6
    else:
        table["points"][0]["headers"][4]["coarse"][0] = float("nan")
    with pytest.raises(ValueError):
        plant.Plant(table)


def test_fit_recovers_header_form():
    truth = params()["points"][0]["headers"][4]
    model = plant.Plant(params())
    points = {(c, 0): model.period(4, c, 0) for c in (0, 7, 15)}
    points.update({(7, fine): model.period(4, 7, fine) for fine in (1, 2, 4, 8, 16, 32, 48, 64)})
    found = fit.dco_header(points)
    assert found["fine"] == pytest.approx(truth["fine"], rel=1e-6)
    assert np.polyval(found["coarse"], 11) == pytest.approx(np.polyval(truth["coarse"], 11), rel=1e-9)


def test_fit_recovers_the_bend_of_a_loaded_ring():
    table = params()
    bend = 2e-4 * REF / 16 / 127
    table["points"][0]["headers"][4]["bend"] = bend
    model = plant.Plant(table)
    assert model.period(4, 8, 100) - plant.Plant(params()).period(4, 8, 100) == pytest.approx(bend * 100 ** 2)
    points = {(c, 0): model.period(4, c, 0) for c in (0, 7, 15)}
    points.update({(7, fine): model.period(4, 7, fine) for fine in (1, 2, 4, 8, 16, 32, 48, 64, 63, 127)})
    found = fit.dco_header(points)
    assert found["bend"] == pytest.approx(bend, rel=1e-6)
    assert found["fine"] == pytest.approx(table["points"][0]["headers"][4]["fine"], rel=1e-6)

    # without 63 and 127 the unary codes 32, 48 and 64 still set several lines, and fix the bend
    unary = fit.dco_header({key: value for key, value in points.items() if key[1] not in (63, 127)})
    assert unary["bend"] == pytest.approx(bend, rel=1e-5)


def test_fit_takes_one_unary_weight_for_lines_three_apart():
    table = params()
    entry = table["points"][0]["headers"][4]
    unit = entry["fine"][0]
    # each stage spread of the unary lines a little heavier or lighter than the others
    entry["fine"] = [unit * units for units in (1, 2, 4, 8)] + [unit * 16 * scale for scale in (1.01, 0.98, 1.003) * 3][:7]
    model = plant.Plant(table)
    points = {(c, 0): model.period(4, c, 0) for c in (0, 7, 15)}
    points.update({(7, fine): model.period(4, 7, fine) for fine in (1, 2, 4, 8, 16, 32, 48, 64)})
    found = fit.dco_header(points)
    assert found["fine"] == pytest.approx(entry["fine"], rel=1e-6)
    assert found["fine"][4] == found["fine"][7] == found["fine"][10] != found["fine"][5] == found["fine"][8]

    # a unary spread left unmeasured, or a binary group, cannot be fitted
    for missing in (48, 8):
        with pytest.raises(ValueError):
            fit.dco_header({key: value for key, value in points.items() if key[1] not in (missing, 64)})


def loaded_ring(c, fine, bow=-0.03):
    """A ring whose period bows with its whole load, coarse and fine, so the fine bank adds more or less period at
    each coarse code, about 1.3 % more at coarse 2 than at coarse 7 with the default bow, as at ff in header 2."""
    load = 1.0 + 0.04 * c + 0.0011 * (plant.line_levels(fine) @ np.array(plant.LINE_UNITS))
    return 1e-9 * load * (1 + bow * load)


FINE_ROW = {(7, fine): None for fine in (1, 2, 4, 8, 16, 32, 48, 64, 63, 127)}
COARSE_ENDS = {(c, 0): None for c in (0, 7, 15)}


def check_error(found, code):
    model = plant.Plant(fit.parameters([{"temp": 25.0, "tdc_lsb": LSB, "tdc_offset": 0.0, "headers": {2: found}}],
                                       {"release_offset": -1, "delay": 0.0}))
    return model.period(2, *code) / loaded_ring(*code) - 1


def test_fit_with_a_cross_term_meets_a_code_off_every_row_that_a_separable_fit_misses():
    separable = {code: loaded_ring(*code) for code in {**COARSE_ENDS, **FINE_ROW}}
    crossed = separable | {(c, 127): loaded_ring(c, 127) for c in (0, 15)}
    apart, together = fit.dco_header(separable), fit.dco_header(crossed)
    assert "scale" not in apart
    assert np.polyval(together["scale"], 7) == pytest.approx(1.0, abs=1e-9)
    assert np.polyval(together["scale"], 2) > 1.005

    # the check tolerance is 0.02 %, the stored code of mode 8 at ff serves as the code off every row
    assert abs(check_error(apart, (2, 59))) > 2e-4
    assert abs(check_error(together, (2, 59))) < 2e-5
    for code in ((1, 5), (4, 100), (12, 37), (14, 120)):
        assert abs(check_error(together, code)) < 1e-4

    # the sign of the cross term is read, not assumed
    flipped = {code: loaded_ring(*code, bow=0.03) for code in crossed}
    assert np.polyval(fit.dco_header(flipped)["scale"], 2) < 0.995


def test_fit_with_three_rows_takes_a_quadratic_scale():
    truth = params()
    truth["points"][0]["headers"][4]["scale"] = np.polyfit([0, 7, 15], [1.02, 1.0, 0.99], 2).tolist()
    model = plant.Plant(truth)
    points = {(c, 0): model.period(4, c, 0) for c in (0, 7, 15)}
    points.update({(7, fine): model.period(4, 7, fine) for fine in (1, 2, 4, 8, 16, 32, 48, 64)})
    points.update({(c, 127): model.period(4, c, 127) for c in (0, 15)})
    found = fit.dco_header(points)
    assert found["scale"] == pytest.approx(truth["points"][0]["headers"][4]["scale"], rel=1e-6, abs=1e-9)
    assert found["fine"] == pytest.approx(truth["points"][0]["headers"][4]["fine"], rel=1e-6)


def test_a_garbled_fine_scale_fails():
    for scale in ([float("nan")], [1.0, 0.0, 0.0, 1.0], []):
        table = params()
        table["points"][0]["headers"][4]["scale"] = scale
        with pytest.raises(ValueError):
            plant.Plant(table)


def test_fine_lines_decode_the_code_as_the_controller_does():
    assert plant.fine_lines(0) == (0, 0)
    assert plant.fine_lines(15) == (15, 0)
    assert plant.fine_lines(16) == (0, 0b1)
    assert plant.fine_lines(69) == (5, 0b1111)
    assert plant.fine_lines(127) == (15, 0b1111111)
    for fine in range(128):
        assert plant.lines_fine(*plant.fine_lines(fine)) == fine
        assert plant.line_levels(fine) @ np.array(plant.LINE_UNITS) == fine
    for garbled in (1.0, -1, 128, True):
        with pytest.raises(ValueError):
            plant.fine_lines(garbled)
    # a unary word with a gap is no thermometer
    for binary, unary in ((0, 0b101), (0, 0b10), (16, 0), (0, 128)):
        with pytest.raises(ValueError):
            plant.lines_fine(binary, unary)


def test_a_bend_that_is_not_finite_fails():
    table = params()
    table["points"][0]["headers"][4]["bend"] = float("inf")
    with pytest.raises(ValueError):
        plant.Plant(table)


def test_fit_refuses_too_few_points():
    with pytest.raises(ValueError):
        fit.dco_header({(7, 0): 1e-9, (7, 1): 1.1e-9})
    with pytest.raises(ValueError):
        fit.dco_header({(0, 0): 1e-9, (15, 0): 1.1e-9})
    with pytest.raises(ValueError):
        fit.dco_points({(4, 0, 0): 0.0})


def test_divider_fit_from_bench_latency():
    found = fit.divider(15.5, 800e6)
    assert found["release_offset"] == -2
    assert found["delay"] == pytest.approx(0.9 / 800e6)
    with pytest.raises(ValueError):
        fit.divider(float("nan"), 800e6)


def test_header_zero_stops_the_ring():
    model = plant.Plant(params())
    model.start(16, 0.0, 4, 8, 64)
    phase = model.phase
    cycle = model.cycle(0, 8, 64, edges=True)
    assert cycle.div_edges.size == 0 and cycle.dco_edges.size == 0
    assert model.phase == phase
    # the divided edge due at the first REF edge comes one REF period late
    assert model.cycle(4, 8, 64).div_edges == pytest.approx([2 * REF])
