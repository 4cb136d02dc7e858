"""SMP pulses of the routed sequencer in Icarus, with the delays of the slow and fast corners."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
FIGURES = ["pulses", "short_pulses", "boundary_pulses", "unknown_clocks", "shortest_pulse_ns", "closest_edges_ns",
           "latest_dat_ns"]


def fail(message):
    print(f"review-r7: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, **options):
    done = subprocess.run(command, capture_output=True, text=True, timeout=1800, **options)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def plain(name):
    return re.sub(r"\W", "_", name)


def write_sdf(results, work):
    lines = ["define_corners " + " ".join(CORNERS)]
    lines += [f"read_liberty -corner {corner} {KIT / 'lib' / library}" for corner, library in CORNERS.items()]
    lines += [f"read_db {results}/6_final.odb"]
    lines += [f"read_spef -corner {corner} {results}/6_final.spef" for corner in CORNERS]
    lines += [f"read_sdc {ROOT}/flow/seq_flow/constraint.sdc", "set_propagated_clock [all_clocks]"]
    lines += [f"write_sdf -scene {corner} -divider / -include_typ -no_timestamp {work}/{corner}_raw.sdf" for corner in CORNERS]
    script = work / "sdf.tcl"
    script.write_text("\n".join(lines) + "\nexit\n")
    run(["openroad", "-no_init", "-exit", str(script)], work / "sdf.log")


def main():
    if len(sys.argv) != 3:
        fail("usage: review_r7.py FLOW_RESULTS OUT")
    results, work = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    write_sdf(results, work)

    # Icarus reads neither escaped names in an SDF nor the bleeder's timing model, so the names
    # are made plain in both files and the bleeder's path to a supply is dropped.
    netlist = re.sub(r"\\(\S+)", lambda match: plain(match[1]), (results / "6_final.v").read_text())
    (work / "routed.v").write_text(netlist)
    for corner in CORNERS:
        text = (work / f"{corner}_raw.sdf").read_text()
        text = re.sub(r"(?<=[\s(])((?:[^\s()\\/]|\\.)*\\.(?:[^\s()\\/]|\\.)*)",
                      lambda match: plain(match[1].replace("\\", "")), text)
        text = re.sub(r"(-?[\d.]+)::(-?[\d.]+)", r"\1:\1:\2", text)
        (work / f"{corner}.sdf").write_text(text)
    models = (KIT / "verilog/sky130_fd_sc_hd.v").read_text()
    (work / "cells.v").write_text("\n".join(line for line in models.splitlines() if "(SHORT => VPWR)" not in line))

    image = work / "routed.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(image), str(KIT / "verilog/primitives.v"), str(work / "cells.v"),
         str(ROOT / "rtl/rinsetrim_pkg.sv"), str(work / "routed.v"), str(ROOT / "tests/logic/tb_smp_pulses.sv")],
        work / "iverilog.log")

    status = 0
    for corner in CORNERS:
        output = run(["vvp", "-n", str(image), f"+sdf={work / corner}.sdf"], work / f"{corner}.log", cwd=work)
        errors = len(re.findall(r"(?m)^SDF ERROR", output))
        figures = {}
        for name in FIGURES:
            found = re.findall(rf"(?m)^{name} = (\S+)$", output)
            if len(found) != 1:
                fail(f"the {corner} run printed no {name}; see {work}/{corner}.log")
            figures[name] = found[0]
        print(f"{corner}: " + ", ".join(f"{name} = {value}" for name, value in figures.items()) + f", sdf_errors = {errors}")
        if errors or any(int(figures[name]) for name in ("short_pulses", "boundary_pulses", "unknown_clocks")):
            status = 1
    sys.exit(status)


if __name__ == "__main__":
    main()
