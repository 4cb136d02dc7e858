"""Outputs of the sequencer left unknown after reset, in the RTL and in the synthesised netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rinsetrim_pkg", "rinsetrim_reset_sync", "rinsetrim_input_reg", "rinsetrim_sequencer",
           "rinsetrim_decode", "rinsetrim_logic"]
BENCH = ROOT / "tests/logic/tb_seq_reset.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def fail(message):
    print(f"seq_reset: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, **options):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600, **options)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]} could not run: {error}")
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def unknown_outputs(work, name, files, options=()):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, files), str(BENCH)], work / f"{name}_iverilog.log")
    output = run(["vvp", "-n", str(image)], work / f"{name}_vvp.log")
    for line in output.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"{name}: {line}", file=sys.stderr)
    checks = re.findall(r"(?m)^checks = (\d+)$", output)
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", output)
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) < 1000:
        fail(f"the {name} run printed no count; see {work}/{name}_vvp.log")
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl = unknown_outputs(work, "rtl", [ROOT / "rtl" / f"{name}.sv" for name in SOURCES])

    # synthesised here rather than taken from the build, which may be older than the RTL
    if not CELL_MODELS.is_dir():
        fail(f"the cell models are missing from {CELL_MODELS}")
    run(["yosys", "-q", "-c", "flow/synth.tcl"], work / "synth.log", cwd=ROOT,
        env=os.environ | {"SYNTH_OUT": str(work), "TMPDIR": "/tmp"})
    # the testbench takes its lengths from the package
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", ROOT / "rtl/rinsetrim_pkg.sv",
              work / "rinsetrim_logic.v"]
    netlist = unknown_outputs(work, "netlist", models, ["-DFUNCTIONAL", "-DUNIT_DELAY="])

    print(f"unknown_outputs = {rtl + netlist}")
    print(f"unknown_outputs_rtl = {rtl}")
    print(f"unknown_outputs_netlist = {netlist}")


if __name__ == "__main__":
    main()
