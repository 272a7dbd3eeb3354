"""Closed loop on transistors in mode 8, with the controller's RTL in d_cosim."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import phase
import sim

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
MODE = 8
RATIO = 8 + MODE
ALPHA = 0.165
BETA = ALPHA ** 2 / 8
STEP = 1e-9
CYCLES = 220
HOLD = 20
RELEASE_CYCLES = 2
FIRST_EDGE = 10e-9
EDGE = 80e-12
SOURCE_OHMS = 100
STANDINS = {"ring", "div", "tdc"}

INPUTS = [("clk_ref", 1), ("rst_n", 1), ("en", 1), ("tdc_q", 16), ("clk_div", 1), ("hdr_preset", 3), ("c_preset", 4),
          ("fine_preset", 7), ("kp", 12), ("ki", 12), ("ndiv_preset", 5)]
OUTPUTS = [("bias_en", 1), ("hdr", 3), ("c", 4), ("fine", 7), ("ndiv", 5), ("div_rst", 1), ("locked", 1),
           ("lock_lost", 1), ("lock_fail", 1)]


def bits(name, width):
    return [name] if width == 1 else [f"{name}{index}" for index in reversed(range(width))]


def gains(lsb, step_hz, frequency):
    """kp (Q2.10) and ki (Q0.16) codes for the target loop gains, from the TDC LSB and the fine step."""
    if lsb <= 0 or step_hz <= 0 or frequency <= 0:
        raise sim.SimError(f"gains need a positive LSB, fine step and frequency, not {lsb}, {step_hz}, {frequency}")
    period_step = RATIO * step_hz / frequency ** 2
    kp = round(ALPHA * lsb / period_step * 1024)
    ki = round(BETA * lsb / period_step * 65536)
    if not (0 < kp < 4096 and 0 < ki < 4096):
        raise sim.SimError(f"kp = {kp} or ki = {ki} does not fit its 12-bit register")
    return kp, ki


def reference_pwl(shift, release, cycles, vdd):
    """REF edges every period; those after the release edge move by shift, which sets the initial phase error."""
    points = [(0.0, 0.0)]
    for index in range(cycles):
        start = FIRST_EDGE + index * PERIOD + (shift if index > release else 0.0)
        points += [(start, 0.0), (start + EDGE, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0.0)]
    return " ".join(f"{when:.6e} {level:g}" for when, level in points)


def controller_lines(presets):
    """d_cosim of the controller, with bridges from the analog nodes and to the block ports."""
    constants = {"hdr_preset": presets["hdr"], "c_preset": presets["c"], "fine_preset": presets["fine"],
                 "kp": presets["kp"], "ki": presets["ki"], "ndiv_preset": RATIO}
    analog_in = {"clk_ref": ["ref"], "rst_n": ["rst_n"], "en": ["en_ctrl"], "tdc_q": bits("q", 16), "clk_div": ["div"]}
    lines, inputs, sampled = [], [], []
    for name, width in INPUTS:
        if name in analog_in:
            nodes = analog_in[name]
            digital = [f"d_{node}" for node in nodes]
            sampled += list(zip(nodes, digital))
            inputs += digital
        else:
            value = constants[name]
            inputs += ["d_one" if value >> index & 1 else "d_zero" for index in reversed(range(width))]
    outputs = [f"d_{node}" for name, width in OUTPUTS for node in bits(name if name != "ndiv" else "n", width)]
    lines.append("a_sample [" + " ".join(node for node, _ in sampled) + "] [" + " ".join(digital for _, digital in sampled) + "] bridge_in")
    lines.append("a_ctrl [" + " ".join(inputs) + "] [" + " ".join(outputs) + "] ctrl")
    lines.append("a_drive [" + " ".join(outputs) + "] [" + " ".join(f"{node}_drv" for node in (o[2:] for o in outputs)) + "] bridge_out")
    lines += ["a_one d_one one", "a_zero d_zero zero"]
    return lines


def hold_lines():
    """A shift register on REF that marks lock held for HOLD cycles, so the run can end there."""
    lines = [f"a_hold{index} d_held{index} d_ref d_zero d_zero d_held{index + 1} d_nheld{index} hold_stage" for index in range(HOLD)]
    lines += ["a_locked_in [locked_drv] [d_held0] bridge_in", f"a_held_out [d_held{HOLD}] [held] bridge_out", "c_held held 0 1f",
              ".model hold_stage d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12"]
    return lines


def deck_body(presets, shift, release, cycles, vdd, stop, until_held=False, vring=None):
    ports = ["vdd", "0", "en", "ref", "hdr0", "hdr1", "hdr2", "c0", "c1", "c2", "c3", *[f"fine{index}" for index in range(7)],
             *[f"n{index}" for index in range(5)], "div_rst", "clk_out", "div", *[f"q{index}" for index in range(16)]]
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vref ref_src 0 pwl({reference_pwl(shift, release, cycles, vdd)})",
        f"rref ref_src ref {SOURCE_OHMS}",
        # a falling edge at the start, because an asynchronous reset held low from time zero never acts
        f"vreset rst_n 0 pwl(0 {{vdd}} 1p {{vdd}} 2p 0 5n 0 {5e-9 + EDGE:.4e} {{vdd}})",
        "ven en 0 {vdd}",
        "ven_ctrl en_ctrl 0 {vdd}",
        "xa " + " ".join(ports) + " larvet_analog",
        "cload clk_out 0 200f",
    ]
    lines += [f"cq{index} q{index} 0 2f" for index in range(16)]
    lines += controller_lines(presets)
    # block ports fed from the controller through a driver's output resistance
    for name in ["hdr0", "hdr1", "hdr2", "c0", "c1", "c2", "c3", *[f"fine{index}" for index in range(7)],
                 *[f"n{index}" for index in range(5)], "div_rst"]:
        lines.append(f"r_{name} {name}_drv {name} 500")
    lines += [f"c_{name} {name}_drv 0 1f" for name in ("bias_en", "locked", "lock_lost", "lock_fail")]
    lines += [
        # equal thresholds, because an edge that passes through x counts twice in Verilog
        ".model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80e-12 t_fall=80e-12",
        ".model one d_pullup(load=1e-15)",
        ".model zero d_pulldown(load=1e-15)",
        '.model ctrl d_cosim simulation="ivlng" sim_args=["larvet_ctrl.vvp"] delay=200p',
        ".options klu",
        ".ic v(xa.osc)=0 v(xa.xbuf.x)=0.25 " + " ".join(f"v({node})={level}" for node, level in preset_levels(presets, vdd))
        + (f" v(xa.vring)={vring:.4f}" if vring else ""),
        *(hold_lines() if until_held else []),
        f".tran 25p {stop:.6e} 0 25p",
        ".save v(ref) v(div) v(locked_drv) v(div_rst_drv) v(xa.vring) v(xa.vbp) " + " ".join(f"v(fine{index})" for index in range(7))
        + (" v(held)" if until_held else ""),
        ".control",
        # trtol back to ngspice's own 7, as in the block benches, since the A devices here carry no analog state
        "set xtrtol=7",
        *([f"stop when v(held) > {vdd / 2:g}"] if until_held else []),
        "run",
        "wrdata loop.txt v(ref) v(div) v(locked_drv) v(div_rst_drv) v(xa.vring) v(xa.vbp) " + " ".join(f"v(fine{index})" for index in range(7)),
        ".endc",
    ]
    return "\n".join(lines)


def preset_levels(presets, vdd):
    """Port levels of the preset codes, which the operating point starts from."""
    levels = [(f"hdr{index}", presets["hdr"] >> index & 1) for index in range(3)]
    levels += [(f"c{index}", presets["c"] >> index & 1) for index in range(4)]
    levels += [(f"fine{index}", presets["fine"] >> index & 1) for index in range(7)]
    levels += [(f"n{index}", RATIO >> index & 1) for index in range(5)] + [("div_rst", 1)]
    return [(node, f"{bit * vdd:g}") for node, bit in levels]


COLUMNS = ["ref", "div", "locked", "div_rst", "vring", "vbp", *[f"fine{index}" for index in range(7)]]


def compile_controller(folder, standins):
    """The controller's RTL, built afresh into the run folder; with a TDC stand-in, inside one top."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise sim.SimError("rtl/ holds no SystemVerilog")
    top = "larvet_ctrl"
    if "tdc" in standins:
        top = "larvet_bringup"
        sources += [str(ROOT / "bench" / "standin" / name) for name in ("larvet_bringup.sv", "standin_tdc.v")]
    command = ["iverilog", "-g2012", f"-P{top}.RELEASE_CYCLES={RELEASE_CYCLES}", "-s", top, "-o", str(folder / "larvet_ctrl.vvp"),
               *sources]
    subprocess.run(command, check=True)


def netlist_lines(standins):
    """The stand-ins come first, because ngspice keeps the first definition of a subcircuit."""
    lines = []
    if standins:
        text = (ROOT / "bench" / "standin" / "standin.spice").read_text()
        names = {"ring": "larvet_ring", "div": "larvet_div", "tdc": "larvet_tdc"}
        chosen = {names[name] for name in standins}
        blocks = [block for block in text.split("\n\n") if not block.startswith(".subckt") and "\n.subckt" not in block
                  or any(f".subckt {name} " in block for name in chosen)]
        (sim.context()[2] / "standin.spice").write_text("\n\n".join(blocks) + "\n")
        lines.append('.include "standin.spice"')
    lines.append(f'.include "{ROOT / "spice" / "larvet_analog.spice"}"')
    return lines


def transient(name, presets, shift, release, cycles, standins, stop, until_held=False, vring=None):
    header, netlist, folder = sim.context()
    text = "\n".join([f"* larvet loop {name}", f'.include "{header}"', *netlist_lines(standins), f'.include "{netlist}"',
                      deck_body(presets, shift, release, cycles, sim.corner()[1], stop, until_held, vring), ".end", ""])
    sim.run(name, text)
    return sim.read_wrdata(folder / "loop.txt", COLUMNS)


def first_edges(table, vdd):
    """The first REF edge after the divider's release, the DIV edge nearest to it, and the release's REF edge."""
    release = sim.crossings(table["time"], table["div_rst"], vdd / 2, rising=False)
    if release.size == 0:
        raise sim.SimError("the controller never released the divider")
    refs = sim.crossings(table["time"], table["ref"], vdd / 2)
    divs = sim.crossings(table["time"], table["div"], vdd / 2)
    refs = refs[refs > release[0]]
    if refs.size == 0 or divs.size == 0:
        raise sim.SimError("no REF or DIV edge after the divider's release")
    return divs[np.argmin(np.abs(divs - refs[0]))], refs[0], int(round((release[0] - FIRST_EDGE) / PERIOD))


def tdc_lsb(rounds=2):
    """TDC LSB from the tdc bench's vernier sweep, bisected a few rounds rather than down to 1 ps."""
    import tdc

    name, vdd, _ = sim.corner()
    delay = tdc.coarse(tdc.SPAN.get(name, max(tdc.SPAN.values())))
    high, _ = tdc.sweep(delay, vdd, "loop_tdc0")
    for round in range(1, rounds + 1):
        lower, upper, _ = tdc.brackets(delay, high)
        extra = np.unique((lower + upper) / 2)
        more, _ = tdc.sweep(extra, vdd, f"loop_tdc{round}")
        delay, high = np.concatenate([delay, extra]), np.concatenate([high, more])
    lower, upper, _ = tdc.brackets(delay, high)
    return tdc.transfer((lower + upper) / 2)["lsb"]


def block_figures(standins):
    """Codes for the mode's target and the local gains, from short block runs at this corner."""
    if "ring" in standins:
        presets = {"hdr": 4, "c": 8, "fine": 64, "f_hz": 800.5e6, "step_hz": 0.0008 * 800.5e6, "range_hz": 127 * 0.0008 * 800.5e6}
    else:
        import tuning
        presets = tuning.search(RATIO * REFERENCE_HZ)
    lsb = 27e-12 if "tdc" in standins else tdc_lsb()
    # the band's mean step, because one code's own step carries the binary groups' mismatch and can be a third of it
    presets["mean_step_hz"] = presets["range_hz"] / 127 if "range_hz" in presets else presets["step_hz"]
    presets["kp"], presets["ki"] = gains(lsb, presets["mean_step_hz"], presets["f_hz"])
    presets["lsb"] = lsb
    return presets


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", default="", help="blocks to replace by behavioural stand-ins while bringing the loop up")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args()
    standins = {name for name in args.standin.split(",") if name}
    if standins - STANDINS:
        raise sim.SimError(f"no stand-in for {', '.join(sorted(standins - STANDINS))}")
    _, vdd, _ = sim.corner()
    folder = sim.context()[2]
    began = time.process_time(), time.time()

    compile_controller(folder, standins)
    presets = block_figures(standins)

    # short run up to the first divided edge, which fixes the REF shift for the wanted initial error
    # the ring's rail while it runs, so that the operating point starts there: a header that starts at its
    # static rail throws charge onto vbp, whose 1.6 us filter then drifts the frequency through the whole run
    table = transient("loop_rail", presets, 0.0, 0, 4, standins, FIRST_EDGE + 2 * PERIOD)
    running = table["time"] > FIRST_EDGE
    vring = float(np.trapezoid(table["vring"][running], table["time"][running]) / (table["time"][-1] - FIRST_EDGE))

    probe_stop = FIRST_EDGE + (RELEASE_CYCLES + 6) * PERIOD + 2e-9
    table = transient("loop_probe", presets, 0.0, 0, RELEASE_CYCLES + 7, standins, probe_stop, vring=vring)
    first_div, first_ref, release = first_edges(table, vdd)
    shift = first_div - STEP - first_ref

    stop = FIRST_EDGE + (release + args.cycles) * PERIOD
    table = transient("loop", presets, shift, release, release + args.cycles + 1, standins, stop, until_held=True, vring=vring)
    _, loop_start, _ = first_edges(table, vdd)
    refs, errors = phase.phase_errors(table["time"], table["div"], table["ref"], vdd / 2, PERIOD, loop_start - PERIOD / 4)
    locked_level = table["locked"][-1] > vdd / 2
    figures = phase.lock_figures(errors, locked_level, HOLD)
    settled = phase.settling_cycle(errors)
    codes = sum((np.interp(refs + PERIOD / 4, table["time"], table[f"fine{index}"]) > vdd / 2).astype(int) << index for index in range(7))
    np.savetxt(folder / "loop_errors.csv", np.column_stack([refs, errors, codes]), delimiter=",",
               header="ref_s,error_s,fine_code", comments="")
    cpu = time.process_time() - began[0]

    print(f"preset_hdr = {presets['hdr']}")
    print(f"preset_c = {presets['c']}")
    print(f"preset_fine = {presets['fine']}")
    print(f"kp_code = {presets['kp']}")
    print(f"ki_code = {presets['ki']}")
    print(f"lsb_ps = {presets['lsb'] * 1e12:.3f}")
    print(f"fine_step_pct = {presets['mean_step_hz'] / presets['f_hz'] * 100:.4f}")
    print(f"fine_step_here_pct = {presets['step_hz'] / presets['f_hz'] * 100:.4f}")
    print(f"vring_start_v = {vring:.4f}")
    print(f"vbp_drift_mv = {(table['vbp'][-1] - table['vbp'][0]) * 1e3:.2f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_cycles = {settled if settled is not None else -1}")
    # a loop that never locked has no static phase error, so its row reads as not measured rather than as a value
    if not figures["locked"]:
        del figures["static_phase_error_ps"]
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)
    print(f"cpu_s = {cpu:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
