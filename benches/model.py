"""Error and noise model at one corner: block runs for its parameters, then the Monte Carlo."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rinsetrim import model, sequence  # noqa: E402

CELLS = 8
SEGMENTS = 4
REFERENCES = 8
CLOCK = 10e-9
TIMING = sequence.load()
SLOT = TIMING.run_clocks * CLOCK
# SMP falls on the edge after the window's last clock
SAMPLE_END = (TIMING.run_sample_last + 1) * CLOCK
PRESET_END = 1000e-9
HOLD = 2e-6
EDGE = 100e-12


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def pulses(intervals, dvdd):
    """PWL text of a logic signal that is high in each (start, stop) interval, with 100 ps edges."""
    if not intervals:
        return "0"
    points = ["0 0"]
    for start, stop in intervals:
        points += [f"{ns(start)} 0", f"{ns(start + EDGE)} {dvdd}", f"{ns(stop)} {dvdd}", f"{ns(stop + EDGE)} 0"]
    return "pwl(" + " ".join(points) + ")"


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|Timestep too small", done.stdout + done.stderr):
        fail(f"ngspice failed on {name}.sp (exit {done.returncode}); see {folder}/{name}.log")
    return done.stdout


def values(log, names, deck):
    """Scalars that the deck printed as 'name = value'."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            fail(f"{deck} printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            fail(f"{deck} printed {name} = {match[1]!r}, not a number")
        if not np.isfinite(found[name]):
            fail(f"{deck} printed {name} = {match[1]}")
    return found


def supplies(vdd, dvdd):
    return f"""vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 20u
vpd pd 0 0
vpdb pdb 0 {dvdd}
vrange0 range0 0 {dvdd}
vrange1 range1 0 {dvdd}
xbias iref pd pdb 0 range0 range1 vbn vbc vpre vswh vswl avdd dvdd 0 bias_gen
"""


def cell_deck(vdd, dvdd, header, netlist):
    """Eight cells preset, calibrated one slot each as in RUN, then held."""
    slot_start = [PRESET_END + k * SLOT for k in range(CELLS + 1)]
    stop = slot_start[CELLS] + HOLD + 50e-9
    lines = [
        "* one-cell calibrate-and-hold, eight cells in one run",
        f'.include "{header}"',
        f'.include "{netlist}"',
        supplies(vdd, dvdd),
        "* drivers get a short power-down pulse to clear their registers",
        f"vpddrv pddrvi 0 pwl(0 {dvdd} 10n {dvdd} 10.1n 0)",
        "rpddrv pddrvi pddrv 1k",
        f"vpdbdrv pdbdrvi 0 pwl(0 0 10n 0 10.1n {dvdd})",
        "rpdbdrv pdbdrvi pdbdrv 1k",
        "* the bus dump stays on until GC of the first cell is up",
        f"vpre prei 0 pwl(0 {dvdd} {ns(PRESET_END + 5e-9)} {dvdd} {ns(PRESET_END + 5e-9 + EDGE)} 0)",
        "rpre prei pre 1k",
        f"vclkb clkbi 0 {pulses([(20e-9, 25e-9)] + [(t, t + 5e-9) for t in slot_start], dvdd)}",
        "rclkb clkbi clkb 1k",
        "xref vbn vbc pd pdb pre calref avdd 0 cal_ref",
        "vprobe calref cal 0",
        "* bus wire and the CAL pins of the seven cells that a converter has besides these nine",
        "cwire cal 0 126f",
    ]
    for cell in range(CELLS + 1):
        start = slot_start[cell]
        # the ninth cell only keeps the bus loaded after the last slot
        calibrate = (start - 15e-9, slot_start[cell + 1] - 15e-9) if cell < CELLS else (start - 15e-9, stop)
        sample = (start + CLOCK, start + SAMPLE_END)
        lines += [
            f"vd{cell} di{cell} 0 {dvdd if cell < CELLS else 0}",
            f"rd{cell} di{cell} d{cell} 1k",
            f"vc{cell} ci{cell} 0 {pulses([calibrate], dvdd)}",
            f"rc{cell} ci{cell} c{cell} 1k",
            f"vsmp{cell} smpi{cell} 0 {pulses([sample] if cell < CELLS else [], dvdd)}",
            f"rsmp{cell} smpi{cell} smp{cell} 1k",
            f"xdrv{cell} d{cell} c{cell} clkb pddrv pdbdrv vswh vswl gp{cell} gn{cell} gc{cell} dvdd 0 unit_driver",
            f"xcell{cell} gp{cell} gn{cell} gc{cell} smp{cell} pre pd vbn vbc vpre outp{cell} outn cal dvdd 0 msb_cell",
            f"vop{cell} outp{cell} 0 {vdd - 0.25:.3f}",
        ]
    lines += [f"von outn 0 {vdd - 0.25:.3f}", ".options klu", ".control",
              "save cal vprobe#branch " + " ".join(f"vop{cell}#branch" for cell in range(CELLS)),
              f"tran 0.2n {ns(stop)} 0 2n"]
    names = []
    for cell in range(CELLS):
        start, back = slot_start[cell], slot_start[cell + 1]
        lines += [
            f"meas tran raw{cell} avg i(vop{cell}) from={ns(PRESET_END - 40e-9)} to={ns(PRESET_END - 10e-9)}",
            f"meas tran ref{cell} avg i(vprobe) from={ns(start + SAMPLE_END - CLOCK)} to={ns(start + SAMPLE_END)}",
            f"meas tran start{cell} avg i(vop{cell}) from={ns(back + 20e-9)} to={ns(back + 40e-9)}",
            f"meas tran end{cell} avg i(vop{cell}) from={ns(stop - 30e-9)} to={ns(stop - 10e-9)}",
        ]
        names += [f"raw{cell}", f"ref{cell}", f"start{cell}", f"end{cell}"]
    lines += [f"meas tran vbus avg v(cal) from={ns(slot_start[1] - 2 * CLOCK)} to={ns(slot_start[1] - CLOCK)}"]
    names.append("vbus")
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    hold_us = [(stop - 20e-9 - (slot_start[cell + 1] + 30e-9)) * 1e6 for cell in range(CELLS)]
    return "\n".join(lines), names, hold_us


def segment_units(netlist):
    """(bit, unit) of every unit source that lsb_segment holds, read from the netlist."""
    text = Path(netlist).read_text()
    block = re.search(r"(?ims)^\.subckt\s+lsb_segment\b(.*?)^\.ends", text)
    if not block:
        fail(f"{netlist} holds no lsb_segment")
    units = [(int(bit), int(unit)) for bit, unit in re.findall(r"(?im)^xs(\d+)_(\d+)\s", block[1])]
    if not units:
        fail("lsb_segment has no unit sources named xs<bit>_<unit>")
    return units


def unit_deck(vdd, dvdd, vbus, header, netlist, units):
    """LSB units and reference sources at their operating point, each a separate draw."""
    lines = ["* lsb units and cal_ref references", f'.include "{header}"', f'.include "{netlist}"',
             supplies(vdd, dvdd), "vpre pre 0 0"]
    saves = []
    for segment in range(SEGMENTS):
        lines += [f"xlsb{segment} vswh vswh vswh vswh vswl vswl vswl vswl vbn vbc outp{segment} outn{segment} 0 lsb_segment",
                  f"vop{segment} outp{segment} 0 {vdd - 0.25:.3f}", f"von{segment} outn{segment} 0 {vdd - 0.25:.3f}"]
        saves += [f"@m.xlsb{segment}.xs{bit}_{unit}.msky130_fd_pr__nfet_01v8[id]" for bit, unit in units]
        saves += [f"@m.xlsb{segment}.xp{bit}.msky130_fd_pr__nfet_01v8[id]" for bit in range(4)]
    for reference in range(REFERENCES):
        lines += [f"xref{reference} vbn vbc pd pdb pre cal{reference} avdd 0 cal_ref", f"vcal{reference} cal{reference} 0 {vbus:.4f}"]
        saves.append(f"vcal{reference}#branch")
    lines += [".options klu", ".control", "save " + " ".join(saves), "op"]
    names = []
    for index, vector in enumerate(saves):
        lines.append(f"let q{index} = {vector}")
        names.append(f"q{index}")
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def noise_deck(vdd, dvdd, header, netlist):
    """One cell in sample mode: hold-node noise and the loop's transconductance."""
    lines = ["* sampled noise of one cell", f'.include "{header}"', f'.include "{netlist}"', supplies(vdd, dvdd),
             "vpre pre 0 0",
             "xref vbn vbc pd pdb pre cal avdd 0 cal_ref",
             f"vsmp smp 0 {dvdd}",
             "xcell vswl vswl vswh smp pre pd vbn vbc vpre outp outn cal dvdd 0 msb_cell",
             f"vop outp 0 {vdd - 0.25:.3f}", f"von outn 0 {vdd - 0.25:.3f}",
             "cwire cal 0 126f",
             "* small-signal test current into the bus",
             "iac 0 cal dc 0 ac 1",
             "* noise runs without klu",
             ".control", "op", "let hold_v = v(xcell.hold)", "print hold_v",
             "ac lin 1 1k 1k", "let zhold = mag(v(xcell.hold))", "print zhold",
             "noise v(xcell.hold) iac dec 20 1k 100g",
             "setplot noise2", "let hold_noise_v = onoise_total", "print hold_noise_v", ".endc", ".end", ""]
    return "\n".join(lines), ["hold_v", "zhold", "hold_noise_v"]


def parameters(cells, units, noise, hold_us, members):
    raw = -np.array([cells[f"raw{k}"] for k in range(CELLS)])
    reference = np.array([cells[f"ref{k}"] for k in range(CELLS)])
    start = -np.array([cells[f"start{k}"] for k in range(CELLS)])
    end = -np.array([cells[f"end{k}"] for k in range(CELLS)])
    error = start - reference
    droop = (end - start) / np.array(hold_us)

    per_segment = len(members) + 4
    unit_currents, bit_currents = [], []
    for segment in range(SEGMENTS):
        block = [units[f"q{segment * per_segment + k}"] for k in range(per_segment)]
        unit_currents += block[:len(members)]
        bit_currents.append(block[len(members):])
    unit_currents = np.abs(unit_currents)
    bits = np.abs(np.array(bit_currents)).mean(axis=0)
    offset = SEGMENTS * per_segment
    references = np.abs([units[f"q{offset + k}"] for k in range(REFERENCES)])

    # each unit against the mean of its own bit, so the bits' ratios do not count as mismatch
    relative = []
    for bit in range(4):
        same = [unit_currents[s * len(members) + k] for s in range(SEGMENTS) for k, (b, _) in enumerate(members) if b == bit]
        relative += list(np.array(same) / np.mean(same) - 1)

    zhold, noise_v = noise["zhold"], noise["hold_noise_v"]
    if not zhold > 0:
        fail("the bus-to-hold transimpedance is not positive, so the cell is not in sample mode")
    return {
        "bits_a": [float(value) for value in bits],
        "lsb_sigma": float(np.std(relative, ddof=1)),
        "reference_a": float(references.mean()),
        "reference_sigma": float(np.std(references, ddof=1) / references.mean()),
        "injection_a": float(error.mean()),
        "injection_sigma_a": float(np.std(error, ddof=1)),
        "droop_a_per_us": float(droop.mean()),
        "noise_sigma_a": float(noise_v / zhold),
        "raw_a": float(raw.mean()),
        "raw_sigma_a": float(np.std(raw, ddof=1)),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ.get("SIGNOFF_DVDD", vdd))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    text, names, hold_us = cell_deck(vdd, dvdd, header, netlist)
    cells = values(run_ngspice(folder, "cells", text), names, "cells.sp")
    members = segment_units(netlist)
    text, names = unit_deck(vdd, dvdd, cells["vbus"], header, netlist, members)
    units = values(run_ngspice(folder, "units", text), names, "units.sp")
    text, names = noise_deck(vdd, dvdd, header, netlist)
    noise = values(run_ngspice(folder, "noise", text), names, "noise.sp")

    path = folder / "model.json"
    path.write_text(json.dumps(parameters(cells, units, noise, hold_us, members), indent=1) + "\n")
    found = model.load_parameters(path)
    figures = model.run(found)

    lsb = model.lsb_a(found)
    figures |= {
        "lsb_ua": lsb * 1e6,
        "lsb_sigma_pct": found.lsb_sigma * 100,
        "reference_lsb": found.reference_a / lsb,
        "reference_sigma_pct": found.reference_sigma * 100,
        "injection_lsb": found.injection_a / lsb,
        "injection_sigma_lsb": found.injection_sigma_a / lsb,
        "droop_lsb_per_us": found.droop_a_per_us / lsb,
        "raw_sigma_lsb": found.raw_sigma_a / lsb,
        "bus_v": cells["vbus"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
