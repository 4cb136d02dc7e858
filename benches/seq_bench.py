"""The sequencer RTL in Icarus against the reference model of its testbench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rinsetrim_pkg", "rinsetrim_reset_sync", "rinsetrim_input_reg", "rinsetrim_sequencer",
           "rinsetrim_decode", "rinsetrim_logic"]
BENCH = ROOT / "tests/logic/tb_seq_bench.sv"


def fail(message):
    print(f"seq_bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]} could not run: {error}")
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "seq_bench.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / "rtl" / f"{name}.sv") for name in SOURCES), str(BENCH)],
        work / "iverilog.log")
    output = run(["vvp", "-n", str(image)], work / "vvp.log")

    figures = {}
    for name in ("clocks", "checks", "failures"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", output)
        if len(found) != 1:
            fail(f"the simulation printed {len(found)} lines of {name}; see {work}/vvp.log")
        figures[name] = int(found[0])
    if figures["checks"] < 1000:
        fail(f"only {figures['checks']} checks ran; see {work}/vvp.log")

    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
