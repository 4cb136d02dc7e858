"""Whole-converter bench: wake-up, MSB-transition INL and power of one mismatch sample."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rinsetrim import linearity, model, sequence, waveform  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 20e-9
EN_RISE = 43e-9
READY_MARGIN_CLOCKS = 2
FINAL_LEVEL_CLOCKS = 6
# the enable_glitch bench sizes its own hold and final level with these two
FINAL_CLOCKS = 25
HOLD_MARGIN_CLOCKS = 5
WAKEUP_LIMIT = 3e-6
SETTLE_FRACTION = 0.5
LOAD_PF = 0.5
RANDOM_CODES = 8
STEP_CLOCKS = 1
ZERO_CLOCKS = 2
SEED = 11

ANCHOR_LIMIT_LSB = 1.0
WAKE_PEAK_LIMIT = 1.1

SAVED = (["outn_minus_outp", "ready", "iavdd", "idvdd", "iload", "iref_bus", "ilsb"] + [f"ilsb{bit}" for bit in range(4)]
         + [f"smp{j}" for j in range(16)])

# probes in blocks that are never drawn, so their names hold on an extracted msb_array
LOAD_RESISTORS = {"p": ["xrp1", "xrp2"], "n": ["xrn1", "xrn2"]}
REFERENCE_OUTPUT = "@m.xcore.xref.xmcb.msky130_fd_pr__pfet_01v8_lvt[id]"
LSB_SWITCHES = [f"@m.xcore.xlsb.x{side}{bit}.msky130_fd_pr__nfet_01v8[id]" for side in "pn" for bit in range(4)]


def ready_clocks(range_code):
    """Rising clock edges from EN to READY, from the logic's own sequence constants."""
    try:
        return sequence.load().ready_clock(range_code)
    except (OSError, sequence.SequenceError) as error:
        raise SystemExit(f"dac: cannot read the logic's sequence constants: {error}") from None


def first_clock_after(when):
    return math.floor((when - FIRST_EDGE) / PERIOD) + 1


def msb_codes():
    codes = [0]
    for k in range(1, 16):
        codes += [16 * k - 1, 16 * k]
    return codes + [255]


def schedule(range_code=3, random_codes=RANDOM_CODES):
    """Code of every clock, from the first edge on."""
    ready_clock = first_clock_after(EN_RISE) + ready_clocks(range_code) - 1
    hold_clocks = ready_clock + READY_MARGIN_CLOCKS
    codes = [255] * hold_clocks
    steps = []
    # ascending, so every step but the first is 15 LSB or less; code 0 follows the full-scale
    # hold and gets clocks of its own
    for code in msb_codes():
        clocks = ZERO_CLOCKS if code == 0 else STEP_CLOCKS
        steps.append((len(codes), code, clocks))
        codes += [code] * clocks
    random_start = len(codes)
    codes += list(np.random.default_rng(SEED).integers(0, 256, random_codes))
    # full scale again for the final level, two clocks to settle and the output's own delay
    final_start = len(codes) + 2
    codes += [255] * (FINAL_LEVEL_CLOCKS + 4)
    return codes, hold_clocks, steps, random_start, final_start


def picoseconds(time):
    """A time on the whole-picosecond grid, so that sources changing together share one breakpoint."""
    return f"{round(time * 1e12)}p"


def digital_pwl(bits, change_offset, vdd):
    """PWL of a bit sequence, one value a clock, changing change_offset after each rising edge."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = FIRST_EDGE + index * PERIOD + change_offset
            points += [(when - 50e-12, bits[index - 1]), (when + 50e-12, bits[index])]
    return " ".join(f"{picoseconds(time)} {level * vdd:g}" for time, level in points)


def range_pwl(bit, range_code, changes, dvdd):
    """PWL of one RANGE pin from its starting code through (time, code) changes, 100 ps edges."""
    level = (range_code >> bit) & 1
    points = [(0.0, level)]
    for when, code in changes:
        new_level = (code >> bit) & 1
        if new_level != level:
            points += [(when - 50e-12, level), (when + 50e-12, new_level)]
            level = new_level
    return " ".join(f"{picoseconds(time)} {value * dvdd:g}" for time, value in points)


def deck(codes, stop, wrdata, vdd, dvdd, header, netlist, range_code=3, range_changes=()):
    lines = [
        "* rinsetrim-dac whole-converter bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/rinsetrim_core.spice"',
        "",
        f"vavdd avdd 0 {vdd}",
        f"vdvdd dvdd 0 {dvdd}",
        "* reference from a supply of its own, so supply currents exclude it",
        f"vrefsup refsup 0 {vdd}",
        "iiref refsup iref 20u",
        "",
        "* pins through real source impedances with 100 ps edges",
        f"vclk clkpin 0 pulse(0 {dvdd} {picoseconds(FIRST_EDGE - 50e-12)} 100p 100p {picoseconds(PERIOD / 2 - 100e-12)} {picoseconds(PERIOD)})",
        "rclk clkpin clk 100",
        f"ven enpin 0 pwl(0 0 {picoseconds(EN_RISE - 50e-12)} 0 {picoseconds(EN_RISE + 50e-12)} {dvdd})",
        "ren enpin en 1k",
    ]
    for bit in range(2):
        if range_changes:
            lines.append(f"vrange{bit} rangepin{bit} 0 pwl({range_pwl(bit, range_code, range_changes, dvdd)})")
        else:
            lines.append(f"vrange{bit} rangepin{bit} 0 {dvdd if (range_code >> bit) & 1 else 0}")
        lines.append(f"rrange{bit} rangepin{bit} range{bit} 1k")
    for bit in range(8):
        bits = [(int(code) >> bit) & 1 for code in codes]
        lines.append(f"vd{bit} d{bit} 0 pwl({digital_pwl(bits, PERIOD / 2, dvdd)})")
    pins = " ".join([f"d{bit}" for bit in range(7, -1, -1)] + ["range1", "range0", "resetn", "clk"])
    digital_pins = " ".join(f"q{name}" for name in pins.split())
    outputs = (["ready", "pre", "bst", "rsel1", "rsel0"] + [f"lsb{k}" for k in range(3, -1, -1)] + [f"smp{j}" for j in range(15, -1, -1)]
               + [f"cal{j}" for j in range(15, -1, -1)] + [f"dat{j}" for j in range(15, -1, -1)])
    lines += [
        "",
        "* logic in Icarus, behind bridges with 100 ps edges and 1 kOhm outputs",
        f".model tologic adc_bridge(in_low={dvdd / 2:g} in_high={dvdd / 2:g} rise_delay=1p fall_delay=1p)",
        f".model fromlogic dac_bridge(out_low=0 out_high={dvdd:g} out_undef={dvdd / 2:g} t_rise=100p t_fall=100p)",
        '.model rinsetrim d_cosim simulation="ivlng" sim_args=["logic.vvp"]',
        f"ain [{pins}] [{digital_pins}] tologic",
        f"alogic [{digital_pins}] [{' '.join('l' + name for name in outputs)}] rinsetrim",
        f"aout [{' '.join('l' + name for name in outputs)}] [{' '.join('b' + name for name in outputs)}] fromlogic",
    ]
    lines += [f"rb{name} b{name} {name} 1k" for name in outputs]
    core = (["avdd", "dvdd", "0", "iref", "clk", "en", "rsel0", "rsel1", "bst", "ioutp", "ioutn"]
            + [f"dat{j}" for j in range(16)] + [f"cal{j}" for j in range(16)] + [f"smp{j}" for j in range(16)]
            + [f"lsb{k}" for k in range(4)] + ["pre", "vddl", "resetn"])
    lines += [
        "",
        f"xcore {' '.join(core)} rinsetrim_core",
        "* the logic's own rail load and the tile inputs",
        "cvddl vddl 0 2p",
        f"ctilep ioutp 0 {LOAD_PF}p",
        f"ctilen ioutn 0 {LOAD_PF}p",
        "",
        "* ngspice cuts trtol to 1 for the XSPICE devices, and xtrtol keeps the default of 7, which takes",
        "* a third off the run and was checked against trtol 1 on the same mismatch samples",
        ".options klu xtrtol=7",
        ".control",
        "save v(ioutp) v(ioutn) v(ready) i(vavdd) i(vdvdd) " + " ".join(f"v(smp{j})" for j in range(16)),
        "save " + " ".join(f"@r.xcore.xload.{name}.rbody[i]" for names in LOAD_RESISTORS.values() for name in names),
        f"save {REFERENCE_OUTPUT} " + " ".join(LSB_SWITCHES),
        f"tran 0.1n {stop:.4e} 0 2.5n",
        "rusage traniter tranpoints rejected trantime",
        "let outn_minus_outp = v(ioutn) - v(ioutp)",
        "let iavdd = -i(vavdd)",
        "let idvdd = -i(vdvdd)",
        "* the differential load current, which the cells and the lsb segment deliver at code 255",
        "let iload = " + " + ".join(f"@r.xcore.xload.{name}.rbody[i]" for name in LOAD_RESISTORS["p"])
        + " - " + " - ".join(f"@r.xcore.xload.{name}.rbody[i]" for name in LOAD_RESISTORS["n"]),
        f"let iref_bus = {REFERENCE_OUTPUT}",
        "let ilsb = " + " + ".join(LSB_SWITCHES),
    ] + [f"let ilsb{bit} = {LSB_SWITCHES[bit]} + {LSB_SWITCHES[4 + bit]}" for bit in range(4)] + [
        "set wr_singlescale=false",
        f"wrdata {wrdata} {' '.join(name if not name.startswith('smp') else f'v({name})' for name in SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def average(time, values, inside):
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def falling_edge(clock_index):
    return FIRST_EDGE + clock_index * PERIOD + PERIOD / 2


def measure(time, vectors, codes, hold_clocks, steps, random_start, final_start, vdd, dvdd):
    output = vectors["outn_minus_outp"]

    # a code applied in clock n reaches the output at the falling edge of clock n + 1,
    # so the last of its output periods ends at the falling edge of clock n + clocks + 1
    levels = {}
    for start, code, clocks in steps:
        at = falling_edge(start + clocks + 1) - 0.2e-9
        levels[code] = float(waveform.sample(time, output, at)[0])
    msb_inl, _ = linearity.msb_transition_inl(levels)
    lsb_volts = (levels[255] - levels[0]) / 255

    # final full scale: 25 clocks at code 255 after the steps and the random codes, averaged
    ready_index = np.flatnonzero(vectors["ready"] > dvdd / 2)
    if ready_index.size == 0:
        raise SystemExit("dac: READY never rose")
    ready_time = time[ready_index[0]]
    ready_edge = FIRST_EDGE + (hold_clocks - READY_MARGIN_CLOCKS) * PERIOD
    # power_ctl releases the logic's reset asynchronously to CLK, and at ss, 85 C and 1.62 V the release
    # misses the first clock edge after EN, so READY may also rise one clock late
    if not ready_edge < ready_time < ready_edge + 2 * PERIOD:
        raise SystemExit(f"dac: READY rose {(ready_time - EN_RISE) * 1e6:.4g} us after EN, and the logic's constants "
                         f"give the edge at {(ready_edge - EN_RISE) * 1e6:.4g} us")
    final_ends = np.array([falling_edge(final_start + index + 2) - 0.2e-9 for index in range(FINAL_LEVEL_CLOCKS)])
    if final_ends[0] < falling_edge(hold_clocks + 1):
        raise SystemExit("dac: the final level is taken inside the full-scale hold")
    final_samples = waveform.sample(time, output, final_ends)
    final = final_samples.mean()
    if np.any(np.abs(final_samples - final) > SETTLE_FRACTION * lsb_volts):
        raise SystemExit("dac: the full-scale output is still moving in the final clocks")

    # wake-up: the first clock after which every end-of-period sample of the hold stays within
    # half an LSB of the final level. The hold ends a few clocks after READY, so an output still
    # outside the band at its end has an unknown wake-up and reads one clock past the limit.
    ends = np.array([falling_edge(index) - 0.2e-9 for index in range(1, hold_clocks)])
    samples = waveform.sample(time, output, ends)
    outside = np.flatnonzero(np.abs(samples - final) > SETTLE_FRACTION * lsb_volts)
    in_band = not (outside.size and outside[-1] == len(samples) - 1)
    if not in_band:
        wakeup = max(WAKEUP_LIMIT, ends[-1] - EN_RISE) + PERIOD
    else:
        wakeup = (ends[outside[-1] + 1] if outside.size else ends[0]) - EN_RISE

    # peak of the output during the wake-up against its final level
    waking = (time >= EN_RISE) & (time <= ends[-1])
    wake_peak_ratio = output[waking].max() / final

    # the final level against the reference it was calibrated to: 15 cells at the CAL bus
    # current and the lsb segment's 15 units, all averaged over the same final clocks
    last = (time >= final_ends[0] - PERIOD) & (time <= final_ends[-1])
    full_scale = abs(average(time, vectors["iload"], last))
    expected = 15 * abs(average(time, vectors["iref_bus"], last)) + abs(average(time, vectors["ilsb"], last))
    anchor_lsb = (full_scale - expected) / (full_scale / 255)

    # the model's prediction from this sample's own blocks: every line at the CAL bus reference
    # and the lsb bits as they stand, both from the same final clocks
    reference = abs(average(time, vectors["iref_bus"], last))
    bits = [abs(average(time, vectors[f"ilsb{bit}"], last)) for bit in range(4)]
    model_inl = model.msb_transition_inl(np.full(model.CELLS, reference), bits, 0)

    # cells whose SMP was high for at least one clock between EN and READY
    sampled = 0
    before_ready = (time >= EN_RISE) & (time <= ready_time)
    for cell in range(16):
        high = vectors[f"smp{cell}"][before_ready] > dvdd / 2
        if np.trapezoid(high.astype(float), time[before_ready]) >= PERIOD:
            sampled += 1

    # supply power over the random codes, whole clocks
    random_codes = final_start - 2 - random_start
    start, stop = falling_edge(random_start), falling_edge(random_start + random_codes)
    inside = (time >= start) & (time <= stop)
    avdd_power = np.trapezoid(vectors["iavdd"][inside] * vdd, time[inside]) / (time[inside][-1] - time[inside][0])
    dvdd_power = np.trapezoid(vectors["idvdd"][inside] * dvdd, time[inside]) / (time[inside][-1] - time[inside][0])
    toggles = sum(bin(int(a) ^ int(b)).count("1") for a, b in zip(codes[random_start:random_start + random_codes], codes[random_start + 1:random_start + random_codes + 1]))
    return {
        "wakeup_us": wakeup * 1e6,
        "wake_in_band": int(in_band),
        "wake_peak_ratio": wake_peak_ratio,
        "anchor_lsb": anchor_lsb,
        "full_scale_ua": full_scale * 1e6,
        "cells_sampled_in_wake": sampled,
        "ready_us": (ready_time - EN_RISE) * 1e6,
        "msb_inl_lsb": msb_inl,
        "model_msb_inl_lsb": model_inl,
        "agree_lsb": abs(model_inl - msb_inl),
        "final_fs_v": final,
        "lsb_mv": lsb_volts * 1e3,
        "analog_avdd_mw": avdd_power * 1e3,
        "analog_dvdd_mw": dvdd_power * 1e3,
        "random_codes": random_codes,
        "input_density": toggles / (8 * random_codes),
    }, levels


def check_calibration(figures):
    """A converter whose cells were never calibrated can still settle to a level of its own."""
    if abs(figures["anchor_lsb"]) > ANCHOR_LIMIT_LSB:
        raise SystemExit(f"dac: the final full scale is {figures['anchor_lsb']:.3g} LSB from 15 CAL bus references and the lsb segment")
    if figures["cells_sampled_in_wake"] < 16:
        raise SystemExit(f"dac: only {figures['cells_sampled_in_wake']} of 16 cells were sampled during WAKE")


def check_wake_peak(figures):
    """A tile sees the output's overshoot during the wake-up as an input far above full scale."""
    if figures["wake_peak_ratio"] > WAKE_PEAK_LIMIT:
        raise SystemExit(f"dac: the output rose to {figures['wake_peak_ratio']:.3g} times its final full scale during the wake-up")


def logic_power_mw(density, folder, corner_lib):
    """Power of the synthesised logic from OpenSTA at the run's input activity."""
    netlist = ROOT / "build/logic/rinsetrim_logic.v"
    if not netlist.is_file():
        raise SystemExit(f"dac: {netlist} is missing; run make first")
    script = folder / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {corner_lib}",
        f"read_verilog {netlist}",
        "link_design rinsetrim_logic",
        f"create_clock -name clk -period {PERIOD * 1e9:g} [get_ports clk]",
        "set_power_activity -input -activity 0.1",
        "set_load 0.006 [all_outputs]",
        f"set_power_activity -input_ports [get_ports {{d[*]}}] -density {density / PERIOD * 1e-9:g}",
        "set_power_activity -input_ports [get_ports {resetn range_sel*}] -density 0",
        "report_power",
        "exit",
    ]) + "\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    (folder / "power.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["Total"] and len(words) >= 5:
            return float(words[4]) * 1e3
    raise SystemExit("dac: OpenSTA printed no total power; see power.log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ.get("SIGNOFF_DVDD", vdd))
    image = ROOT / "build/cosim/rinsetrim_cosim.vvp"
    if not image.is_file():
        raise SystemExit(f"dac: {image} is missing; run make first")
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    # the rows are at RANGE 3; the other ranges are run for the datasheet
    given = os.environ.get("SIGNOFF_RANGE", "3")
    try:
        range_code = float(given)
    except ValueError:
        raise SystemExit(f"dac: RANGE {given!r} is not a number") from None
    if range_code not in (0, 1, 2, 3):
        raise SystemExit(f"dac: RANGE {given!r} is not 0 to 3")

    codes, hold_clocks, steps, random_start, final_start = schedule(int(range_code))
    stop = FIRST_EDGE + len(codes) * PERIOD
    (folder / "dac.sp").write_text(deck(codes, stop, "dac.wrdata", vdd, dvdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                        int(range_code)))
    run = subprocess.run(["ngspice", "-b", "dac.sp"], cwd=folder, capture_output=True, text=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout:
        raise SystemExit(f"dac: ngspice failed (exit {run.returncode}); see {folder}/ngspice.log")

    time, vectors = waveform.read_wrdata(folder / "dac.wrdata", SAVED)
    figures, levels = measure(time, vectors, codes, hold_clocks, steps, random_start, final_start, vdd, dvdd)
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    lib = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v60", "ff": "ff_n40C_1v95"}.get(process, "tt_025C_1v80")
    figures["logic_mw"] = logic_power_mw(figures["input_density"], folder,
                                         f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{lib}.lib")
    figures["power_mw"] = figures["analog_avdd_mw"] + figures["analog_dvdd_mw"] + figures["logic_mw"]
    figures["ngspice_cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    figures["range"] = int(range_code)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not figures["wake_in_band"]:
        print(f"dac: the output at code 255 is outside its band at the end of the hold, {READY_MARGIN_CLOCKS} clocks "
              "after READY, so wakeup_us reads one clock past the limit", file=sys.stderr)

    check_calibration(figures)
    check_wake_peak(figures)


if __name__ == "__main__":
    main()
