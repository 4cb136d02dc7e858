"""The sequencer through the kit's stock OpenROAD flow: violations and worst slacks of the routed logic."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "rinsetrim_logic"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def fail(message):
    print(f"seq_flow: {message}", file=sys.stderr)
    sys.exit(1)


def flow(work, target):
    environment = os.environ | {"RINSETRIM_ROOT": str(ROOT)}
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"FLOW_HOME={os.environ['FLOW_HOME']}",
               f"DESIGN_CONFIG={ROOT}/flow/seq_flow/config.mk", f"WORK_HOME={work}", "NUM_CORES=1", target]
    log = work / f"make_{target}.log"
    with log.open("w") as out:
        done = subprocess.run(command, cwd=work, env=environment, stdout=out, stderr=subprocess.STDOUT, timeout=3600)
    if done.returncode:
        fail(f"the flow stopped in make {target} (exit {done.returncode}); see {log}")


def last_count(path, pattern):
    if not path.is_file():
        fail(f"{path} is missing")
    counts = re.findall(pattern, path.read_text())
    if not counts:
        fail(f"{path} holds no line matching {pattern!r}")
    return int(counts[-1])


def slacks(work, results):
    script = work / "slack.tcl"
    lines = [f"define_corners {' '.join(CORNERS)}"]
    lines += [f"read_liberty -corner {corner} {LIBRARY / name}" for corner, name in CORNERS.items()]
    lines += [f"read_db {results}/6_final.odb"]
    lines += [f"read_spef -corner {corner} {results}/6_final.spef" for corner in CORNERS]
    lines += [f"read_sdc {ROOT}/flow/seq_flow/constraint.sdc", "set_propagated_clock [all_clocks]"]
    for corner in CORNERS:
        for kind in ("max", "min"):
            lines += [f'puts "== {corner} {kind}"', f"report_checks -path_delay {kind} -scenes {corner} -format slack_only -digits 4"]
        lines.append(f"report_checks -path_delay min_max -scenes {corner} -format full_clock_expanded")
    script.write_text("\n".join(lines) + "\nexit\n")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "slack.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"OpenSTA stopped (exit {done.returncode}); see {work}/slack.log")

    # the slack of every path group below each heading, the worst of them kept
    found = {}
    for corner, kind, table in re.findall(r"(?ms)^== (\w+) (max|min)\n(.*?)(?=^== |^Startpoint|\Z)", done.stdout):
        check = "setup" if kind == "max" else "hold"
        values = re.findall(r"(?m)^\S+\s+(-?\d+\.\d+)\s*$", table)
        if not values:
            fail(f"OpenSTA printed no {check} slack at {corner}; see {work}/slack.log")
        found[(check, corner)] = min(float(value) for value in values)
    if len(found) != 2 * len(CORNERS):
        fail(f"OpenSTA printed {len(found)} of {2 * len(CORNERS)} slacks; see {work}/slack.log")
    return found


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    flow(work, "finish")
    flow(work, "drc")

    logs = work / "logs/sky130hd" / DESIGN / "base"
    reports = work / "reports/sky130hd" / DESIGN / "base"
    results = work / "results/sky130hd" / DESIGN / "base"
    routing = last_count(logs / "5_2_route.log", r"Number of violations = (\d+)")
    antenna = sum(last_count(logs / "5_2_route.log", rf"Found (\d+) {kind} violations") for kind in ("net", "pin"))
    drc = last_count(reports / "6_drc_count.rpt", r"(?m)^(\d+)\s*$")
    found = slacks(work, results)

    figures = {
        "routing_violations": routing,
        "antenna_violations": antenna,
        "drc_violations": drc,
        "violations": routing + antenna + drc,
    }
    for (check, corner), value in sorted(found.items()):
        figures[f"{check}_slack_{corner}_ns"] = value
    figures["setup_slack_ns"] = min(value for (check, _), value in found.items() if check == "setup")
    figures["hold_slack_ns"] = min(value for (check, _), value in found.items() if check == "hold")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
