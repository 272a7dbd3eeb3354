"""Closed loop on transistors in mode 8, with the controller's RTL in d_cosim, against the sampled model."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import dco
import div
import model
import phase
import sim
import tuning

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import controller  # noqa: E402
import fit  # noqa: E402
import sampled  # noqa: E402
import switching  # noqa: E402
from plant import LINE_UNITS, Plant, lines_fine  # noqa: E402

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
MODE = 8
RATIO = 8 + MODE
ALPHA = 0.14
BETA = ALPHA ** 2 / 8
STEP = 1e-9
SMALL_STEP_LSB = -6
SETTLE_CYCLES = 240
# the step's largest difference from the model comes by cycle 35 at every corner, and ff's slow pull-in passes the
# correction check only from cycle 40 to 44 on, so 48 cycles hold both. The run is lengthened, up to STEP_CYCLES_MOST,
# where the model's own run from the same step needs more to settle, since the static phase error is read only there.
STEP_CYCLES = 48
STEP_CYCLES_MOST = 144
STAY = 40
HOLD = 20
# the static phase error is read only where the last two means of HOLD cycles agree this closely, as phase.settled
# judges the model's settling run
SETTLED_LSB = 0.2
FIRST_EDGE = 10e-9
# REF edges after the release wait this long past their place until the step run has seen the first DIV edge
PARK = 5e-9
# the harness only counts REF edges until the release, so they come eight times as often there
PRESET_PERIOD = PERIOD / 8
EDGE = 80e-12
SOURCE_OHMS = 100
# runs side by side; LOOP_PARALLEL lowers it where other work shares the cores
PARALLEL = int(os.environ.get("LOOP_PARALLEL", "3"))
# at ff header 9's round-one deck stops on "Timestep too small" at 42 ns, where a fine line's driver switches, and
# the sign-off voids a run that needed the retry, so every deck at ff starts at the retry's step
STEP_SHARE = {"tt": 1.0, "ss": 1.0, "ff": 0.9}

# the bias runs from time zero and the ring holds the entry until the release, so the harness waits for neither
# a restored part keeps the trim of its own cold start, so the harness runs no trim count either
HARNESS = {"BIAS_CYCLES": 0, "HEADER_CYCLES": 0, "REALIGN_CYCLES": 0, "TRIM_TRIES": 0, "TRIM_CYCLES": 0}

INPUTS = [("clk_ref", 1), ("rst_n", 1), ("tdc_q", 16), ("clk_div", 1)]
OUTPUTS = [("bias_en", 1), ("trim", 2), ("hdr", 4), ("c", 15), ("fb", 4), ("fu", 7), ("ndiv", 5), ("div_rst", 1), ("locked", 1),
           ("lock_lost", 1), ("lock_fail", 1)]
ANALOG_IN = {"clk_ref": "ref", "rst_n": "rst_n", "tdc_q": "q", "clk_div": "div"}
PORT_NETS = {"trim": "trim", "hdr": "hdr", "c": "c", "fb": "fb", "fu": "fu", "ndiv": "n", "div_rst": "div_rst"}
FINE_NETS = [f"fb{index}" for index in range(4)] + [f"fu{index}" for index in range(7)]


def bits(name, width):
    return [name] if width == 1 else [f"{name}{index}" for index in reversed(range(width))]


def thermometer(code):
    if not 0 <= code <= 15:
        raise sim.SimError(f"coarse code {code} is outside 0 to 15")
    return (1 << code) - 1


def gains(lsb, step_hz, frequency):
    """kp (Q2.10) and ki (Q0.16) codes for alpha and beta from the TDC LSB and the local fine step."""
    if lsb <= 0 or step_hz <= 0 or frequency <= 0:
        raise sim.SimError(f"gains need a positive LSB, fine step and frequency, not {lsb}, {step_hz}, {frequency}")
    period_step = RATIO * step_hz / frequency ** 2
    try:
        return sampled.gain_codes(ALPHA, BETA, period_step / lsb)
    except ValueError as error:
        raise sim.SimError(str(error)) from None


def release_time(release):
    """Time of the REF edge at which the harness releases the divider."""
    return FIRST_EDGE + release * PRESET_PERIOD


def reference_lines(release, vdd):
    """REF as two sources in series: the edges up to the release edge as PWL, PRESET_PERIOD apart, and every later edge
    from a pulse train of the reference period that starts PARK late, so that the step run can move it once the first
    DIV edge is known."""
    points = [(0.0, 0.0)]
    for index in range(release + 1):
        start = release_time(index)
        points += [(start, 0.0), (start + EDGE, vdd), (start + PRESET_PERIOD / 2, vdd), (start + PRESET_PERIOD / 2 + EDGE, 0.0)]
    parked = release_time(release) + PERIOD + PARK
    return [f"vref ref_early 0 pwl({' '.join(f'{when:.6e} {level:g}' for when, level in points)})",
            f"vref_late ref_src ref_early pulse({pulse(parked, vdd)})"]


def pulse(delay, vdd):
    """Pulse parameters of the late REF edges; delay is a time in s or a control-language vector."""
    delay = delay if isinstance(delay, str) else f"{delay:.6e}"
    return f"0 {vdd:g} {delay} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g}"


def step_control(release, lead, vdd):
    """Control lines that run to the first DIV edge after the release and then move the REF edges after the release
    so that the next one crosses lead after that DIV edge. The REF edge's own delay from source to node is read on
    the release edge, which comes from the PWL with the same edge and load."""
    release_start = release_time(release)
    watch = release_start + PRESET_PERIOD / 2
    return [
        f"stop when time > {watch:.6e}",
        "run",
        "delete all",
        f"stop when v(div) > {vdd / 2:g}",
        "resume",
        "delete all",
        f"meas tran loop_div when v(div)={vdd / 2:g} rise=1 from={watch:.6e}",
        f"meas tran loop_ref when v(ref)={vdd / 2:g} rise=1 from={release_start - PRESET_PERIOD / 4:.6e}",
        f"let loop_start = loop_div + {lead:.6e} - (loop_ref - {release_start:.6e})",
        f"alter @vref_late[pulse] = [ {pulse('$&loop_start', vdd)} ]",
        "resume",
    ]


def controller_lines():
    """d_cosim of the warm-start harness, with bridges from the analog nodes and to the block ports."""
    sampled_nodes, inputs = [], []
    for name, width in INPUTS:
        nodes = bits(ANALOG_IN[name], width)
        sampled_nodes += nodes
        inputs += [f"d_{node}" for node in nodes]
    outputs = [node for name, width in OUTPUTS for node in bits(PORT_NETS.get(name, name), width)]
    return [
        "a_sample [" + " ".join(sampled_nodes) + "] [" + " ".join(inputs) + "] bridge_in",
        "a_ctrl [" + " ".join(inputs) + "] [" + " ".join(f"d_{node}" for node in outputs) + "] ctrl",
        "a_drive [" + " ".join(f"d_{node}" for node in outputs) + "] [" + " ".join(f"{node}_drv" for node in outputs) + "] bridge_out",
    ]


def port_nets():
    """The analog top's code ports in its own order."""
    return (list(tuning.TRIM_PORTS) + [f"hdr{index}" for index in range(tuning.HEADER_BITS)] + [f"c{index}" for index in range(15)] + FINE_NETS
            + [f"n{index}" for index in range(5)] + ["div_rst"])


def preset_levels(codes, vdd, trim):
    """Port levels of the starting codes and the trim, which the operating point starts from."""
    levels = list(tuning.trim_levels(trim).items())
    levels += [(f"hdr{index}", codes["hdr"] >> index & 1) for index in range(tuning.HEADER_BITS)]
    levels += [(f"c{index}", thermometer(codes["c"]) >> index & 1) for index in range(15)]
    fine = tuning.ports(0, 0, codes["fine"])
    levels += [(node, fine[node]) for node in FINE_NETS]
    levels += [(f"n{index}", RATIO >> index & 1) for index in range(5)] + [("div_rst", 1)]
    return [(node, f"{bit * vdd:g}") for node, bit in levels]


COLUMNS = ["ref", "div", "locked", "div_rst", "vring", "vbp", *FINE_NETS]
RAIL_COLUMNS = [*COLUMNS, "osc"]


def fastest(hdr):
    """The bound that sets the time step of the fit's decks of a header and of the transistor deck."""
    return dco.fastest(hdr) / sim.per_corner(STEP_SHARE)


def time_step(hdr):
    """The time step of the fit's decks of a header, which the transistor deck shares, because the ring's period moves
    with the step by some 150 ppm between 15 and 25 ps."""
    return 1 / (fastest(hdr) * tuning.STEPS_PER_CYCLE)


def deck(name, codes, release, vdd, stop, lead=None, vring=None, osc=False):
    """The corner's whole transistor deck in mode 8 with the controller in d_cosim, at the time step of the fit's decks
    of the header."""
    header, netlist, _ = sim.context()
    analog = ["vdd", "0", "en", "ref", *port_nets(), "clk_out", "div", *[f"q{index}" for index in range(16)]]
    saved = "v(ref) v(div) v(locked_drv) v(div_rst_drv) v(xa.vring) v(xa.vbp) " + " ".join(f"v({node})" for node in FINE_NETS)
    if osc:
        saved += " v(xa.osc)"
    step = time_step(codes["hdr"])
    lines = [
        f"* larvet loop {name}",
        f'.include "{header}"',
        sim.temperature_line(sim.header_temperature(header.read_text())),
        f'.include "{ROOT / "spice" / "larvet_analog.spice"}"',
        f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd:g}",
        *reference_lines(release, vdd),
        f"rref ref_src ref {SOURCE_OHMS}",
        # a falling edge at the start, because an asynchronous reset held low from time zero never acts
        f"vreset rst_n 0 pwl(0 {vdd:g} 1p {vdd:g} 2p 0 5n 0 {5e-9 + EDGE:.4e} {vdd:g})",
        # the bias runs from time zero so that vbp is settled when the ring starts, since bias start-up has its own bench
        f"ven en 0 {vdd:g}",
        "xa " + " ".join(analog) + " larvet_analog",
        "cload clk_out 0 200f",
    ]
    lines += [f"cq{index} q{index} 0 2f" for index in range(16)]
    lines += controller_lines()
    lines += [f"r_{node} {node}_drv {node} 500" for node in port_nets()]
    lines += [f"c_{node} {node}_drv 0 1f" for node in ("bias_en", "locked", "lock_lost", "lock_fail")]
    lines += [
        # equal thresholds, because an edge that passes through x counts twice in Verilog
        f".model bridge_in adc_bridge in_low={0.5 * vdd:g} in_high={0.5 * vdd:g} rise_delay=1e-12 fall_delay=1e-12",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} t_rise=80e-12 t_fall=80e-12",
        '.model ctrl d_cosim simulation="ivlng" sim_args=["larvet_ctrl_warm.vvp"] delay=200p',
        ".options klu",
        ".ic v(xa.osc)=0 v(xa.xbuf.x)=0.25 " + " ".join(f"v({node})={level}" for node, level in preset_levels(codes, vdd, tuning.corner_trim()))
        + (f" v(xa.vring)={vring:.4f}" if vring else ""),
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        ".save " + saved,
        ".control",
        # trtol back to ngspice's own 7, as in the block benches, since the A devices here carry no analog state
        "set xtrtol=7",
        *(step_control(release, lead, vdd) if lead is not None else ["run"]),
        f"wrdata {name}.txt " + saved,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def compile_controller(folder, codes):
    """The warm-start harness around the controller's RTL, built afresh with the run's codes and gains."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise sim.SimError("rtl/ holds no SystemVerilog")
    top = "larvet_ctrl_warm"
    values = {"MODE": MODE, "HDR": codes["hdr"], "C": codes["c"], "FINE": codes["fine"], "KP": codes["kp"], "KI": codes["ki"],
              "TRIM": tuning.corner_trim(), **HARNESS}
    command = ["iverilog", "-g2012", "-s", top, *[f"-P{top}.{key}={value}" for key, value in values.items()],
               "-o", str(folder / "larvet_ctrl_warm.vvp"), *sources, str(ROOT / "bench" / "cosim" / "larvet_ctrl_warm.sv")]
    subprocess.run(command, check=True)


def step_stop(release, cycles=STEP_CYCLES):
    """End of the step run: half a period past the last of its REF edges, which come up to PARK late, so that the DIV
    edge paired with that edge is inside the run too."""
    return release_time(release) + cycles * PERIOD + PARK + PERIOD / 2


def step_length(errors, lsb):
    """REF cycles of the transistor step run from the model's errors after the same step: STEP_CYCLES, or the first
    length from which the model's last two means of HOLD agree within the settling test's tolerance at every length
    for STAY cycles more, and at most STEP_CYCLES_MOST. The stay matters because the means also agree for a cycle or two
    where the tail of the pull-in peaks."""
    errors = np.asarray(errors, float)
    if errors.size < STEP_CYCLES_MOST + STAY or not np.all(np.isfinite(errors)) or not lsb > 0:
        raise sim.SimError(f"{errors.size} model errors at an LSB of {lsb!r}, too few or garbled to size the step run")
    settled = [abs(held_drift(errors[:cycles])) <= SETTLED_LSB * lsb for cycles in range(STEP_CYCLES, errors.size + 1)]
    for start in range(STEP_CYCLES_MOST - STEP_CYCLES + 1):
        if all(settled[start:start + STAY + 1]):
            return STEP_CYCLES + start
    return STEP_CYCLES_MOST


# the rail run holds the stored codes with the divider in reset; vring has settled from the operating point by
# RAIL_READ, as in the fit's decks, whose first kept code starts some 27 ns in
RAIL_STOP = FIRST_EDGE + 2 * PERIOD
RAIL_READ = 30e-9


def rail_reading(table):
    """vring's mean and the ring's frequency from RAIL_READ to the end of the rail run."""
    time = np.asarray(table["time"], float)
    if time.size < 10 or time[-1] < RAIL_STOP * 0.99:
        raise sim.SimError("the rail run ended early")
    inside = time >= RAIL_READ
    vring = float(np.trapezoid(table["vring"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return vring, tuning.window_frequency(time, table["osc"], RAIL_READ, time[-1], least=8)


def held_drift(errors, hold=HOLD):
    """The mean of the last hold errors less the mean of the hold before them."""
    errors = np.asarray(errors, float)
    if errors.size < 2 * hold or not np.all(np.isfinite(errors[-2 * hold:])):
        raise sim.SimError(f"{errors.size} phase errors, fewer than two means of {hold}")
    return float(errors[-hold:].mean() - errors[-2 * hold:-hold].mean())


def first_edges(table, vdd):
    """The first REF edge after the divider's release, the DIV edge nearest to it, and the release's REF edge."""
    release = sim.crossings(table["time"], table["div_rst"], vdd / 2, rising=False)
    if release.size == 0:
        raise sim.SimError("the controller never released the divider")
    edges = sim.crossings(table["time"], table["ref"], vdd / 2)
    divs = sim.crossings(table["time"], table["div"], vdd / 2)
    refs = edges[edges > release[0]]
    if refs.size == 0 or divs.size == 0 or refs.size == edges.size:
        raise sim.SimError("no REF or DIV edge after the divider's release, or no REF edge before it")
    return divs[np.argmin(np.abs(divs - refs[0]))], refs[0], edges.size - refs.size - 1


# model at the corner

# round one measures a header when the band search first reads it, round two mode 8's header in full, and a
# header that the calibration on the refitted model moves to gets one more round
EXTRA_ROUNDS = 1


def band_points(hdr):
    """Round one's codes of a header: the model bench's coarse points at fine 0 without its leading copy, with mid-scale
    fine at FINE_COARSE, the one fine code that the band search counts at, right after fine 0 there.

    The first code is kept although vring still settles through its window. It read 30 to 330 ppm off its copy in
    the sign-off of c25b3b0, where the band search counts in steps of 0.4 %, and the header that the loop runs in is
    measured again in full in round two.
    """
    points = model.header_codes(hdr, False)[1:]
    lead = next((index for index, code in enumerate(points) if code != (hdr, model.FINE_COARSE, 0)), len(points))
    return points[:lead] + [(hdr, model.FINE_COARSE, tuning.FINE_MID)] + points[lead:]


def header_points(hdr):
    """Round two's codes of a header: the model bench's own deck of it."""
    return model.header_codes(hdr, True)


def header_decks(label, hdr, points):
    """One deck of one header's codes, each over the header's whole window and with the divider held in reset.

    The model bench's shorter windows and lighter load moved the fine step here by 0.4 % and kp and ki by a code each
    at tt, and the transistor step then missed lock, so this bench keeps the decks that its lock figures were read on.
    """
    (name, text, codes), = tuning.sweep_decks(f"{label}_h{hdr}", [points], dco.SETTLE, dco.window(hdr), fastest(hdr))
    return [(name, text, codes, [dco.window(hdr)] * len(points))]


def band_table(plans):
    """{code: Hz} of round one's runs, the first code of each included, failing a code too slow for its window or too
    fast for its time step."""
    table = {}
    for name, _, codes, lengths in plans:
        measured = tuning.read_sweep(name, codes, dco.SETTLE, lengths, dco.CYCLES)
        dco.check_speed(codes[0][1][0], codes, measured, lengths)
        table.update({code: hertz for (_, code), hertz in zip(codes, measured)})
    return table


def band_fit(periods):
    """Coarse polynomial and fine line weights of a header from round one's periods {(c, fine): s}.

    The coarse polynomial is the quadratic through the three coarse points at fine 0, as the full fit has it. Mid-scale
    fine sets four unary lines, and their weight is its own point's period less fine 0's at FINE_COARSE. The band search
    counts at mid-scale fine alone, so that weight is all of the fine bank that bears on the header it takes; every line
    is given its share of it by its units, only so that the model runs at every fine code.
    """
    need = [(c, 0) for c in model.COARSE_POINTS] + [(model.FINE_COARSE, tuning.FINE_MID)]
    missing = [code for code in need if code not in periods]
    if missing:
        raise ValueError(f"round one has no period at (c, fine) = {missing}")
    values = np.array([periods[code] for code in need], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a period of round one is missing or not positive")
    weight = periods[model.FINE_COARSE, tuning.FINE_MID] - periods[model.FINE_COARSE, 0]
    coarse = np.polyfit(model.COARSE_POINTS, values[:len(model.COARSE_POINTS)], 2)
    return {"coarse": coarse.tolist(), "fine": [weight * units / tuning.FINE_MID for units in LINE_UNITS]}


def model_point(own, table, full, transfer):
    """The corner's model point: full fits of the headers in full, round one's fits of the others.

    table maps (hdr, c, fine) to Hz, with no check point in it, and holds only the headers measured so far."""
    headers = fit.dco_points({code: hertz for code, hertz in table.items() if code[0] in full})
    for hdr in sorted({code[0] for code in table} - set(full)):
        headers[hdr] = band_fit({(c, fine): 1 / hertz for (each, c, fine), hertz in table.items() if each == hdr})
    return {"temp": float(own), "tdc_lsb": float(transfer["lsb"]), "tdc_offset": float(transfer["lsb"] / 2 - transfer["offset"]),
            "headers": dict(sorted(headers.items()))}


def next_header(full, chosen, rounds_left):
    """The header to measure in full next: None when the chosen one is measured in full already, the chosen one while a
    round is left, and otherwise an error, because the header still moves."""
    if not isinstance(chosen, (int, np.integer)) or isinstance(chosen, bool) or chosen not in tuning.HEADERS:
        raise sim.SimError(f"header {chosen!r} is not one of {tuning.HEADERS}")
    if chosen in full:
        return None
    if rounds_left > 0:
        return int(chosen)
    raise sim.SimError(f"mode {MODE}'s header moved to {chosen} after headers {', '.join(map(str, full))} were measured in full")


class Unmeasured(Exception):
    """The controller reference drove the ring into a header that no round has measured yet."""

    def __init__(self, hdr):
        super().__init__(f"header {hdr} is not measured")
        self.hdr = hdr


class Partial(Plant):
    """The fitted plant over the headers measured so far, which stops the controller reference at the first cycle
    that it runs in any other header."""

    def cycle(self, hdr, *args, **options):
        if hdr and int(hdr) not in self.headers:
            raise Unmeasured(int(hdr))
        return super().cycle(hdr, *args, **options)


def on_demand(search, params, measure, limit=len(tuning.HEADERS)):
    """search(params()) run again after each header that it reads unmeasured has been measured by measure(hdr).

    Every run is deterministic and no header that it has not read can move it, so the last run is the one that a fit
    of every header would give."""
    for count in range(limit + 1):
        try:
            return search(params())
        except Unmeasured as missing:
            if count == limit:
                break
            measure(missing.hdr)
    raise sim.SimError(f"the controller reference still read an unmeasured header after {limit} headers were measured")


class Fit:
    """The model at the corner's own temperature, fitted in rounds from block runs, as the model bench fits it for the
    headers measured in full."""

    def __init__(self, own):
        self.own = own
        _, vdd, _ = sim.corner()
        self.full, self.table, self.points, self.cpu, self.visited = [], {}, 0, {}, []
        began = model.cpu_seconds()
        start = controller.DEFAULTS["HDR_START"]
        band = header_decks("loop_band", start, band_points(start))
        latency_name, latency_text = div.release_run(16, vdd)
        dco.run_pool([(name, text) for name, text, _, _ in band] + [(latency_name, latency_text)], PARALLEL)
        self.add(band, band_table)
        self.visited.append(start)
        divider = sim.read_wrdata(sim.context()[2] / f"{latency_name}.txt", div.COLUMNS)
        self.latency = div.judge_release(divider, vdd, 16, div.RELEASE_MHZ * 1e6)["latency"]
        if self.latency is None:
            raise sim.SimError("the divider gave no edge after its release")
        self.cpu["round_one"] = model.cpu_seconds() - began
        began = model.cpu_seconds()
        self.transfer = model.tdc_lsb_offset("loop_tdc")
        self.cpu["tdc"] = model.cpu_seconds() - began

    def add(self, plans, reader=model.dco_table):
        for code, hertz in reader(plans).items():
            self.table[code] = hertz
        self.points += sum(len(codes) for _, _, codes, _ in plans)

    def visit(self, hdr):
        """Round one of a header that the controller reference has just read."""
        if hdr in self.visited or hdr not in tuning.HEADERS:
            raise sim.SimError(f"header {hdr!r} cannot be measured again in round one")
        began = model.cpu_seconds()
        plans = header_decks("loop_band", hdr, band_points(hdr))
        dco.run_pool([(name, text) for name, text, _, _ in plans], PARALLEL)
        self.add(plans, band_table)
        self.visited.append(hdr)
        self.cpu["round_one"] += model.cpu_seconds() - began

    def measure(self, hdr):
        """Round two: the header's whole deck, whose points replace round one's."""
        began = model.cpu_seconds()
        plans = header_decks("loop_dco", hdr, header_points(hdr))
        dco.run_pool([(name, text) for name, text, _, _ in plans], PARALLEL)
        self.table = {code: hertz for code, hertz in self.table.items() if code[0] != hdr}
        self.add(plans)
        self.full.append(hdr)
        if hdr not in self.visited:
            self.visited.append(hdr)
        self.cpu["round_two"] = self.cpu.get("round_two", 0.0) + model.cpu_seconds() - began

    @property
    def params(self):
        point = model_point(self.own, self.table, self.full, self.transfer)
        return fit.parameters([point], fit.divider(self.latency, div.RELEASE_MHZ * 1e6))

    def search(self, function):
        """function(params, own) on the fit, with round one run for every header that it reads unmeasured."""
        began, before = model.cpu_seconds(), self.cpu["round_one"]
        try:
            return on_demand(lambda params: function(params, self.own), lambda: self.params, self.visit)
        finally:
            self.cpu["cold_start"] = (self.cpu.get("cold_start", 0.0) + model.cpu_seconds() - began
                                      - (self.cpu["round_one"] - before))

    def check_error(self, code):
        """The fit's error at a code of a header measured in full, from a deck of that header with the code twice, the
        first copy dropped."""
        if code[0] not in self.full:
            raise sim.SimError(f"the check code {code} lies in a header that is not measured in full")
        began = model.cpu_seconds()
        plans = header_decks("loop_check", code[0], [code, code])
        dco.run_pool([(name, text) for name, text, _, _ in plans], PARALLEL)
        self.points += 2
        measured = model.dco_table(plans)[code]
        self.cpu["check"] = model.cpu_seconds() - began
        return Plant(self.params, self.own).frequency(*code) / measured - 1


def cold_session(params, own):
    """The controller reference around the fitted plant with every entry but mode 8's written valid, so that the cold
    start calibrates mode 8 alone, and a failure in another mode's band search cannot hide it. The plant holds only the
    headers measured so far and raises Unmeasured in any other."""
    session = switching.Session(Partial(params, own), sampled.adapter(controller))
    for _ in range(3):
        session.control.step(0, 0, en=0)
    for mode in range(controller.MODES):
        if mode != MODE:
            session.control.step(0, 0, en=0, reg_addr=mode << 3, reg_wdata=1 << 15, reg_we=1)
    return session


def band_header(params, own, limit=60_000):
    """The header that the controller reference's band search takes for mode 8 on the model, from the cold start.

    The search counts at mid-scale fine only, which round one measures; a fine code other than that while the ring
    runs before the fine search raises, since round one's model would not be measured there."""
    session = cold_session(params, own)
    state = session.control.controller
    session.pins.update(mode=MODE, mode_req=1)
    for _ in range(limit):
        session.advance()
        if session.control.outputs.get("busy"):
            session.pins["mode_req"] = 0
        if state.stage == controller.STAGE_FINE:
            return int(state.work["hdr"])
        codes = session.control.codes
        if codes.hdr and codes.fine != tuning.FINE_MID:
            raise ValueError(f"the band search ran at fine {codes.fine}, where round one has no point")
    raise ValueError(f"the band search for mode {MODE} did not end within {limit} cycles")


def searched_header(model_fit):
    try:
        return model_fit.search(band_header)
    except ValueError as error:
        raise sim.SimError(f"no header for mode {MODE} from the band search on the model: {error}") from None


def fitted(own):
    """Model parameters from block runs at the corner's own temperature, and mode 8's entry from the controller
    reference's cold start on them (None, with the error, when that fails).

    Round one measures a header at its coarse points and at mid-scale fine, where the band search counts, when the
    band search first reads it, starting from HDR_START, and the band search on that model names mode 8's header.
    Round two measures that header with the model bench's own deck, so its fit is the full fit, and the cold start
    runs on the refitted model. A cold start that takes a header not measured in full gets one extra round, and raises
    if it moves again."""
    model_fit = Fit(own)
    first = searched_header(model_fit)
    chosen, rounds, codes, failure = first, 1 + EXTRA_ROUNDS, None, None
    while (hdr := next_header(model_fit.full, chosen, rounds)) is not None:
        rounds -= 1
        model_fit.measure(hdr)
        try:
            codes, failure = model_fit.search(calibrated), None
            chosen = codes["hdr"]
        except ValueError as error:
            codes, failure = None, error
            chosen = searched_header(model_fit)
    return model_fit, {"lsb": model_fit.transfer["lsb"], "band_header": first, "codes": codes, "failure": failure}


def calibrated(params, own):
    """Mode 8's entry after the controller reference's own cold start on the fitted plant.

    The other entries are written valid first, so that the cold start calibrates mode 8 alone, and a failure
    in another mode's band search cannot hide it.
    """
    session = cold_session(params, own)
    session.cold_start(MODE, limit=100_000)
    entry = session.control.controller.entries[MODE]
    if entry["cal_fail"] or entry["range_fail"] or not entry["valid"]:
        raise ValueError(f"mode {MODE} stored with cal_fail {entry['cal_fail']} and range_fail {entry['range_fail']}")
    return {key: int(entry[key]) for key in ("kp", "ki", "fine")} | {"hdr": int(entry["hdr"]), "c": int(entry["coarse"])}


def searched(lsb):
    """Codes from the tuning search on transistors and gains from the local fine step there."""
    found = tuning.search(RATIO * REFERENCE_HZ)
    kp, ki = gains(lsb, found["step_hz"], found["f_hz"])
    return {"hdr": found["hdr"], "c": found["c"], "fine": found["fine"], "kp": kp, "ki": ki}, found["step_hz"] / found["f_hz"]


class Harness:
    """larvet_ctrl_warm around the controller reference: en and the mode request high from reset, the entry broadcast
    through the register port from the first cycle that the controller takes, and the codes held at the entry until
    the divider's first release."""

    def __init__(self, codes):
        self.controller = controller.Controller(**HARNESS)
        self.codes = dict(codes)
        self.step_count = 0
        self.outputs = self.controller.outputs()
        self.held = True
        entry = dict(controller.empty_entry(), hdr=codes["hdr"], coarse=codes["c"], fine=codes["fine"], kp=codes["kp"],
                     ki=codes["ki"], valid=1)
        self.writes = {1: (0x78, controller.encode(entry, 0)), 2: (0x79, entry["fine"]), 3: (0x7A, entry["kp"]),
                       4: (0x7B, entry["ki"])}
        self.pins = {"en": 1, "mode": MODE, "mode_req": 1, "reg_addr": 0, "reg_wdata": 0, "reg_we": 0}

    def step(self, code, edges, **_):
        busy = self.outputs.get("busy")
        self.outputs = self.controller.step(code, edges, **self.pins)
        count = self.step_count
        address, data = self.writes.get(count, (self.pins["reg_addr"], self.pins["reg_wdata"]))
        self.pins.update(reg_addr=address, reg_wdata=data, reg_we=int(count in self.writes))
        if busy:
            self.pins["mode_req"] = 0
        self.step_count = min(count + 1, 7)
        if not self.outputs["div_rst"] and self.outputs["ndiv"]:
            self.held = False
        return self.state

    @property
    def state(self):
        if self.held:
            return sampled.Codes(self.codes["hdr"], self.codes["c"], self.codes["fine"], RATIO, True)
        out = self.outputs
        return sampled.Codes(out["hdr"], sampled.lines_to_code(out["c"]), lines_fine(out["fb"], out["fu"]), out["ndiv"] or RATIO,
                             bool(out["div_rst"]))

    @property
    def locked(self):
        return bool(self.outputs["locked"])


def release_edge(codes, limit=64):
    """Index of the REF edge, counted from FIRST_EDGE, at which the harness releases the divider."""
    control = Harness(codes)
    for edge in range(limit):
        if not control.step(0, 0).div_rst:
            return edge
    raise sim.SimError(f"the harness did not release the divider within {limit} REF edges")


def model_errors(params, own, codes, cycles, shift=0.0, flags=None):
    """DIV-to-REF errors of the model from the first REF edge after the release, the cycle that starts at the
    release edge lengthened by shift, as the transistor deck's REF source does. flags, when given, collects
    the controller's locked output after each of those cycles."""
    plant = Plant(params, own)
    control = Harness(codes)
    state, previous, errors = control.state, 0, []
    released, period = False, plant.reference_period
    for _ in range(40 + cycles):
        if not released and not state.div_rst:
            released = True
            plant.reference_period = period + shift
        cycle = plant.cycle(state.hdr, state.c, state.fine, state.ratio, state.div_rst)
        plant.reference_period = period
        state = control.step(previous, len(cycle.div_edges))
        previous = cycle.code
        if released:
            errors.append(-cycle.tau)
            if flags is not None:
                flags.append(control.locked)
            if len(errors) == cycles:
                return np.array(errors)
    raise ValueError("the model's divider was never released")


def model_step(params, own, codes, first_error, cycles, flags=None):
    """The model's response from the same codes and gains with the same first error as the transistor run."""
    trial = model_errors(params, own, codes, 1)[0]
    errors = model_errors(params, own, codes, cycles, trial - first_error, flags)
    if abs(errors[0] - first_error) > 5e-12:
        raise ValueError(f"the model's first error {errors[0] * 1e12:.1f} ps misses the transistors' {first_error * 1e12:.1f} ps")
    return errors


def agreement(model_trace, transistor_trace):
    """Largest difference of two responses to one step, as a share of the step (the first error)."""
    model_trace, transistor_trace = np.asarray(model_trace, float), np.asarray(transistor_trace, float)
    if model_trace.shape != transistor_trace.shape or model_trace.size < 2:
        raise ValueError("the responses differ in length or are too short")
    if not (np.all(np.isfinite(model_trace)) and np.all(np.isfinite(transistor_trace))):
        raise ValueError("a response is not finite")
    step = abs(transistor_trace[0])
    if not step > 0:
        raise ValueError("the transistor response starts at zero error, so there is no step")
    return float(np.max(np.abs(model_trace - transistor_trace)) / step)


def corrects(errors, lsb, hold=20):
    """Whether a run started in lock pulls its first error toward zero: the mean of |error| over the last hold
    cycles is under half the first error, and no cycle after the first ten reaches the TDC's rails.

    The warm start takes its frequency estimate from the first codes, which moves fine by itself in those
    cycles, so the sign of the correction is read from where the error goes, not from the first fine moves.
    A correction of the wrong sign runs the error into the rails. The divider's count is checked edge by edge
    where the errors are read.
    """
    errors = np.asarray(errors, float)
    if not lsb > 0:
        raise sim.SimError(f"TDC LSB {lsb!r} is not positive")
    if errors.size < max(hold, 10) + 1 or not np.all(np.isfinite(errors)):
        raise sim.SimError(f"{errors.size} phase errors, too few or garbled for the correction check")
    if errors[0] == 0:
        raise sim.SimError("the run starts at zero error, so there is no correction to read")
    settled = np.mean(np.abs(errors[-hold:])) < 0.5 * abs(errors[0])
    inside = np.max(np.abs(errors[10:])) < 8 * lsb
    return bool(settled and inside)


# transistor runs

def read(name):
    return sim.read_wrdata(sim.context()[2] / f"{name}.txt", COLUMNS)


def transistor_errors(table, vdd):
    _, loop_start, _ = first_edges(table, vdd)
    return phase.phase_errors(table["time"], table["div"], table["ref"], vdd / 2, PERIOD, loop_start - PERIOD / 4)


def fine_codes(table, refs, vdd):
    """Fine code a quarter period after each REF edge, from the levels of its lines; unary lines out of order raise."""
    levels = {node: (np.interp(refs + PERIOD / 4, table["time"], table[node]) > vdd / 2).astype(int) for node in FINE_NETS}
    binary = sum(levels[f"fb{index}"] << index for index in range(4))
    unary = sum(levels[f"fu{index}"] << index for index in range(7))
    return np.array([lines_fine(int(low), int(high)) for low, high in zip(np.atleast_1d(binary), np.atleast_1d(unary))], int)


def main():
    corner, vdd, own = sim.corner()
    folder = sim.context()[2]
    began = model.cpu_seconds(), time.time()
    notes, spent = [], {}

    model_fit, info = fitted(own)
    lsb = info["lsb"]
    codes = info["codes"]
    if codes is not None:
        source = "model"
        notes.append(f"codes and gains from the controller reference's cold start on the model fitted at {corner}")
    else:
        notes.append(f"the model's calibration failed ({info['failure']}), so codes come from the tuning search on transistors "
                     f"and gains from alpha = {ALPHA} at the measured local fine step")
        mark = model.cpu_seconds()
        codes, step_share = searched(lsb)
        spent["tuning_search"] = model.cpu_seconds() - mark
        source = "search"
        # the model runs the transistors' codes after this, so their header is fitted in full too
        if codes["hdr"] not in model_fit.full:
            model_fit.measure(codes["hdr"])
    params = model_fit.params
    plant = Plant(params, own)
    if source == "model":
        step_share = (plant.frequency(codes["hdr"], codes["c"], max(codes["fine"] - 1, 0))
                      - plant.frequency(codes["hdr"], codes["c"], min(codes["fine"] + 1, 127))) / 2 / plant.frequency(
                          codes["hdr"], codes["c"], codes["fine"])
    check = model.check_code(codes["hdr"], codes["c"], codes["fine"])
    info["check_error"] = model_fit.check_error(check)
    spent.update(model_fit.cpu)
    compile_controller(folder, codes)

    # the ring's rail and frequency at the stored codes in this deck, so that the step run starts there and the fit is
    # read against the deck itself
    mark = model.cpu_seconds()
    sim.run("loop_rail", deck("loop_rail", codes, 2, vdd, RAIL_STOP, osc=True))
    table = sim.read_wrdata(folder / "loop_rail.txt", RAIL_COLUMNS)
    vring, rail_hz = rail_reading(table)
    deck_error = plant.frequency(codes["hdr"], codes["c"], codes["fine"]) / rail_hz - 1
    spent["loop_rail"], mark = model.cpu_seconds() - mark, model.cpu_seconds()

    # two-run form, since the whole deck from a 1 ns step runs past 30 minutes a corner: the settling run on
    # the model fitted here, and a short run on transistors started in lock, whose REF edges after the release
    # are moved in the run to put the first DIV edge 6 LSB inside the TDC window
    name = "loop_step"
    expected = release_edge(codes)
    lead = -SMALL_STEP_LSB * lsb
    try:
        predicted = model_step(params, own, codes, SMALL_STEP_LSB * lsb, STEP_CYCLES_MOST + STAY)
    except ValueError as error:
        raise sim.SimError(f"no model run to size the step run: {error}") from None
    step_cycles = step_length(predicted, lsb)
    sim.run(name, deck(name, codes, expected, vdd, step_stop(expected, step_cycles), lead, vring))
    spent["loop_step"] = model.cpu_seconds() - mark
    table = read(name)
    first_div, first_ref, release = first_edges(table, vdd)
    if release != expected:
        raise sim.SimError(f"the RTL harness released the divider at REF edge {release}, its Python copy at {expected}")
    if abs(first_ref - first_div - lead) > lsb / 2:
        raise sim.SimError(f"the first REF edge after the release came {(first_ref - first_div) * 1e12:.1f} ps after the "
                           f"first DIV edge, not {lead * 1e12:.1f} ps")
    refs = sim.crossings(table["time"], table["ref"], vdd / 2)
    shift = first_ref - refs[refs < first_ref][-1] - PERIOD
    step_refs, step_errors = transistor_errors(table, vdd)
    if step_errors.size < step_cycles:
        raise sim.SimError(f"loop_step gave {step_errors.size} REF cycles after the release, not {step_cycles}")
    step_errors, step_refs = step_errors[:step_cycles], step_refs[:step_cycles]
    step_fine = fine_codes(table, step_refs, vdd)
    corrected = corrects(step_errors, lsb)
    np.savetxt(folder / "loop_errors.csv", np.column_stack([step_refs, step_errors, step_fine]), delimiter=",",
               header="ref_s,error_s,fine_code", comments="")

    mark = model.cpu_seconds()
    flags = []
    errors = model_step(params, own, codes, STEP, SETTLE_CYCLES, flags)
    detected = bool(flags[-1])
    figures = phase.lock_figures(errors, detected, HOLD)
    steady = phase.settled(errors, lsb)
    settle_cycle = phase.settling_cycle(errors)
    held = phase.lock_figures(step_errors, True, HOLD)
    step_drift = held_drift(step_errors, HOLD)
    step_settled = abs(step_drift) <= SETTLED_LSB * lsb
    figures["locked"] = int(figures["locked"] and steady and corrected)
    figures["static_phase_error_ps"] = held["static_phase_error_ps"]
    np.savetxt(folder / "loop_model_errors.csv", errors, delimiter=",", header="error_s", comments="")

    shares = {}
    try:
        shares["step"] = agreement(model_step(params, own, codes, step_errors[0], step_errors.size), step_errors)
    except ValueError as error:
        notes.append(f"no model agreement: {error}")

    spent["model_runs"] = model.cpu_seconds() - mark

    print(f"codes_from_model = {int(source == 'model')}")
    print(f"hdr = {codes['hdr']}")
    print(f"coarse = {codes['c']}")
    print(f"fine = {codes['fine']}")
    print(f"kp_code = {codes['kp']}")
    print(f"ki_code = {codes['ki']}")
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"fine_step_local_pct = {step_share * 100:.4f}")
    print(f"dco_check_error_pct = {info['check_error'] * 100:.4f}")
    print(f"dco_check_code = {check[0] * 10000 + check[1] * 1000 + check[2]}")
    print(f"deck_error_pct = {deck_error * 100:.4f}")
    print(f"deck_hz = {rail_hz:.6g}")
    print(f"time_step_ps = {time_step(codes['hdr']) * 1e12:.2f}")
    print(f"band_hdr = {info['band_header']}")
    print(f"fitted_headers = {len(model_fit.full)}")
    for hdr in model_fit.full:
        print(f"fitted_header = {hdr}")
    print(f"band_headers = {len(model_fit.visited)}")
    for hdr in sorted(model_fit.visited):
        print(f"band_header_measured = {hdr}")
    print(f"dco_points = {model_fit.points}")
    print(f"vring_start_v = {vring:.4f}")
    print(f"vbp_drift_mv = {(table['vbp'][-1] - table['vbp'][0]) * 1e3:.2f}")
    print(f"model_initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"model_settle_cycles = {settle_cycle if settle_cycle is not None else -1}")
    print(f"model_run_cycles = {errors.size}")
    print(f"model_lock_detected = {int(detected)}")
    print(f"model_settled = {int(steady)}")
    print(f"step_initial_error_ps = {step_errors[0] * 1e12:.1f}")
    print(f"step_ref_shift_ps = {shift * 1e12:.1f}")
    print(f"step_corrected = {int(corrected)}")
    print(f"step_cycles = {step_cycles}")
    print(f"static_phase_settled = {int(step_settled)}")
    print(f"static_phase_drift_lsb = {step_drift / lsb:.3f}")
    # a loop that never locked, or a run that had not settled, has no static phase error, so its row reads as not
    # measured rather than as a value
    if not figures["locked"]:
        del figures["static_phase_error_ps"]
    elif not step_settled:
        del figures["static_phase_error_ps"]
        notes.append(f"no static phase error: the last two means of {HOLD} cycles of loop_step differ by "
                     f"{step_drift / lsb:.2f} LSB, more than {SETTLED_LSB}, so the run had not settled "
                     f"({held['static_phase_error_ps']:.1f} ps over the last {HOLD} cycles)")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    for label, share in shares.items():
        print(f"model_error_{label}_pct = {share * 100:.3g}")
    if shares:
        print(f"model_error_pct = {shares['step'] * 100:.3g}")
        notes.append(f"model agreement from the transistor step of {step_errors[0] * 1e12:.0f} ps alone, because the "
                     "1 ns step runs on the model in the two-run form")

    print(f"loop: locked from the settling run on the sampled model fitted at {corner}, {own:g} C in this run "
          f"({errors.size} REF cycles from a 1 ns step), and from the transistor run loop_step", file=sys.stderr)
    print(f"loop: count, correction, static phase error and step response from the transistor run loop_step at {corner} "
          f"({step_errors.size} REF cycles started in lock)", file=sys.stderr)
    print(f"loop: the model's oscillator fit is whole for header {', '.join(map(str, model_fit.full))} (the model bench's deck "
          "of it); round one's fit, from the coarse points and mid-scale "
          "fine, where the band search counts, with every fine line given its share by units of the four lines at "
          f"mid-scale, serves header {', '.join(str(hdr) for hdr in sorted(set(model_fit.visited) - set(model_fit.full))) or 'none'}, "
          f"and the headers that the band search never read are not measured ({model_fit.points} oscillator points in all)",
          file=sys.stderr)
    print(f"loop: dco_check_error_pct is the fit's error at {check}, off every row of the fit, from mode {MODE}'s stored code "
          f"({codes['hdr']}, {codes['c']}, {codes['fine']}) in a deck of its own; deck_error_pct is the fit's error at the "
          f"stored code against the loop deck held there (loop_rail, {RAIL_READ * 1e9:g} to {RAIL_STOP * 1e9:g} ns)",
          file=sys.stderr)
    print(f"loop: static_phase_error_ps is the mean of |error| over the last {HOLD} cycles of loop_step, given only when "
          f"the means of its last two runs of {HOLD} cycles agree within {SETTLED_LSB} LSB (static_phase_settled)",
          file=sys.stderr)
    for note in notes:
        print(f"loop: {note}", file=sys.stderr)
    print("loop: cpu_s by part: " + ", ".join(f"{key} {value:.0f}" for key, value in spent.items()), file=sys.stderr)
    print(f"cpu_s = {model.cpu_seconds() - began[0]:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
