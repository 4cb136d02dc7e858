#!/usr/bin/env python3
"""Power-down current of the analog core and of the logic, simulated as the kit's standard cells."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
POWER = {"VPWR": "VDDL", "VPB": "VDDL", "VGND": "VSS", "VNB": "VSS"}
CORE_PINS = """AVDD DVDD VSS IREF CLK EN RSEL0 RSEL1 BST IOUTP IOUTN
DAT0..15 CAL0..15 SMP0..15 LSB0..3 PRE VDDL RESETN"""
LOGIC_OUTPUTS = "DAT0..15 CAL0..15 SMP0..15 LSB0..3 PRE BOOST RSEL0 RSEL1"

# EN is high for a short while first, so the core enters power-down from operation
EN_HIGH = (20e-9, 220e-9)
STOP = 3e-6
WINDOW = (2e-6, 3e-6)


def fail(message):
    print(f"pd: {message}", file=sys.stderr)
    sys.exit(1)


def expand(text):
    names = []
    for word in text.split():
        if match := re.fullmatch(r"(\w+?)(\d+)\.\.(\d+)", word):
            names += [f"{match[1]}{k}" for k in range(int(match[2]), int(match[3]) + 1)]
        else:
            names.append(word)
    return names


def synthesised(folder):
    """The synthesised logic, made here when the build has not made it."""
    netlist = ROOT / "build/logic/rinsetrim_logic.v"
    if netlist.exists():
        return netlist
    environment = os.environ | {"SYNTH_OUT": str(folder), "TMPDIR": "/tmp"}
    done = subprocess.run(["yosys", "-q", "-c", "flow/synth.tcl"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode:
        fail(f"synthesis failed: {done.stderr.strip()[-400:]}")
    return folder / "rinsetrim_logic.v"


def kit_subcircuits():
    """{cell: (pins, text)} of the kit's SPICE library."""
    text = re.sub(r"\n\+", " ", (CELLS / "spice/sky130_fd_sc_hd.spice").read_text())
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text):
        found[match[1]] = (match[2].split(), match[0])
    return found


def logic_subcircuit(netlist, folder):
    """The gate netlist as one SPICE subcircuit of kit cells, its rails on VDDL and VSS."""
    design = folder / "logic.json"
    script = (f"read_verilog -lib {CELLS}/verilog/sky130_fd_sc_hd__blackbox.v; "
              f"read_verilog {netlist}; hierarchy -top rinsetrim_logic; write_json {design}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if done.returncode:
        fail(f"yosys could not read {netlist}: {done.stderr.strip()[-400:]}")
    module = json.loads(design.read_text())["modules"]["rinsetrim_logic"]

    # port bits are named after their pin, every other bit after its number
    names, pins, ties = {"0": "VSS", "1": "VDDL"}, [], []
    for port, data in module["ports"].items():
        bits = data["bits"]
        for k, bit in enumerate(bits):
            pin = port.upper() if len(bits) == 1 else f"{port.upper()}{k}"
            pins.append(pin)
            if bit in names:
                # a port on a constant or on another port's net
                ties.append(f"v{pin.lower()} {pin} {names[bit]} 0")
            else:
                names[bit] = pin

    library = kit_subcircuits()
    used, lines = {}, []
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in library:
            fail(f"cell {kind} of {instance} is not in the kit's SPICE library")
        used[kind] = library[kind][1]
        nodes, label = [], re.sub(r"\W", "", instance)
        for pin in library[kind][0]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin)
            nodes.append(names.get(bits[0], f"n{bits[0]}") if bits else f"open_{label}_{pin}")
        lines.append(f"x{label} {' '.join(nodes)} {kind}")

    if missing := set(expand(LOGIC_OUTPUTS)) - set(pins):
        fail(f"the logic has no output {', '.join(sorted(missing))} for the core")
    # the kit's cell netlists carry no junction areas, so the cells' diode leakage is absent;
    # with the header off in power-down that leaves out little
    text = [*used.values(), f".subckt rinsetrim_logic {' '.join(pins)} VDDL VSS", *lines, *ties, ".ends rinsetrim_logic"]
    (folder / "logic.spice").write_text("\n".join(text) + "\n")
    return pins


def deck(folder, pins):
    core = expand(CORE_PINS)
    logic = {"CLK": "clk", "RESETN": "resetn", "RANGE_SEL0": "range0", "RANGE_SEL1": "range1", "READY": "ready",
             "BOOST": "bst", **{f"D{k}": "0" for k in range(8)}}
    logic_nodes = [logic.get(pin, pin.lower()) for pin in pins]
    core_nodes = [pin.lower() if pin not in ("VSS", "VDDL") else {"VSS": "0", "VDDL": "vddl"}[pin] for pin in core]
    start, end = EN_HIGH
    return f"""pd, whole core in power-down, CLK stopped
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/cells/rinsetrim_core.spice
.include {folder}/logic.spice

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
vrefsup refsup 0 {{vdd}}
iref refsup iref 20u

* system pins, low in power-down
ven eni 0 pwl(0 0 {start} 0 {start + 100e-12} {{dvdd}} {end} {{dvdd}} {end + 100e-12} 0)
ren eni en 1k
vclk clki 0 0
rclk clki clk 1k
vrange0 range0 0 0
vrange1 range1 0 0

xcore {' '.join(core_nodes)} rinsetrim_core
* the logic's rail current, read between the header and the cells
vlogic vddl vddl_cells 0
xlogic {' '.join(logic_nodes)} vddl_cells 0 rinsetrim_logic
* tile input on each output
ctilep ioutp 0 0.5p
ctilen ioutn 0 0.5p

* gear, because trapezoidal integration rings on the capacitor currents after EN falls
.options klu method=gear
.control
save vavdd#branch vdvdd#branch vlogic#branch
tran 1n {STOP} 0 10n
meas tran iavdd avg vavdd#branch from={WINDOW[0]} to={WINDOW[1]}
meas tran idvdd avg vdvdd#branch from={WINDOW[0]} to={WINDOW[1]}
meas tran ilogic avg vlogic#branch from={WINDOW[0]} to={WINDOW[1]}
let analog_ua = -iavdd*1e6
let dvdd_ua = -idvdd*1e6
let logic_ua = ilogic*1e6
let drivers_ua = dvdd_ua - logic_ua
let current_ua = analog_ua + dvdd_ua
print current_ua analog_ua dvdd_ua logic_ua drivers_ua
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    pins = logic_subcircuit(synthesised(folder), folder)
    (folder / "pd.sp").write_text(deck(folder, pins))
    done = subprocess.run(["ngspice", "-b", "pd.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "pd.log").write_text(done.stdout + done.stderr)
    figures = dict(re.findall(r"(?m)^(current_ua|analog_ua|dvdd_ua|logic_ua|drivers_ua) = (\S+)", done.stdout))
    if done.returncode or len(figures) != 5 or re.search(r"(?m)^\s*Error", done.stdout + done.stderr):
        fail(f"the simulation failed, see {folder}/pd.log")
    for name in ("current_ua", "analog_ua", "dvdd_ua", "logic_ua", "drivers_ua"):
        print(f"{name} = {float(figures[name]):.4g}")


if __name__ == "__main__":
    main()
