"""Whole converter woken, then EN low for 50 ns with CLK stopped, then woken again."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dac  # noqa: E402
from rinsetrim import sequence, waveform  # noqa: E402

PERIOD = dac.PERIOD
FIRST_EDGE = dac.FIRST_EDGE
EN_LOW = 50e-9

# CLK stops 17 clocks after READY at RANGE 3 and EN falls 20 ns after its last falling edge
READY_INDEX = round((dac.EN_RISE - FIRST_EDGE) / PERIOD) + sequence.load().ready_clock(3)
STOP_AFTER = READY_INDEX + 17
RESTART_AT = STOP_AFTER + 10
EN_FALL = FIRST_EDGE + STOP_AFTER * PERIOD + PERIOD / 2 + 20e-9
SAVED = ["outn_minus_outp", "ready"]


def clock_pwl(clocks, dvdd):
    """CLK with 100 ps edges, held low from the falling edge of clock STOP_AFTER to the rising edge of clock RESTART_AT."""
    points = [(0.0, 0.0)]
    for index in range(clocks):
        if STOP_AFTER < index < RESTART_AT:
            continue
        rise = FIRST_EDGE + index * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise - 50e-12, 0.0), (rise + 50e-12, dvdd), (fall - 50e-12, dvdd), (fall + 50e-12, 0.0)]
    return " ".join(f"{dac.picoseconds(time)} {level:g}" for time, level in points)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ.get("SIGNOFF_DVDD", vdd))
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/cosim/rinsetrim_cosim.vvp")

    en_rise = EN_FALL + EN_LOW
    clocks = round((en_rise + dac.WAKEUP_LIMIT) / PERIOD) + dac.HOLD_MARGIN_CLOCKS + dac.FINAL_CLOCKS
    stop = FIRST_EDGE + clocks * PERIOD
    text = dac.deck([255] * clocks, stop, "glitch.wrdata", vdd, dvdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("vclk "):
            lines[number] = f"vclk clkpin 0 pwl({clock_pwl(clocks, dvdd)})"
        elif line.startswith("ven "):
            points = [(0, 0), (dac.EN_RISE - 50e-12, 0), (dac.EN_RISE + 50e-12, dvdd), (EN_FALL - 50e-12, dvdd),
                      (EN_FALL + 50e-12, 0), (en_rise - 50e-12, 0), (en_rise + 50e-12, dvdd)]
            lines[number] = "ven enpin 0 pwl(" + " ".join(f"{dac.picoseconds(time)} {level:g}" for time, level in points) + ")"
        elif line.startswith("wrdata "):
            lines[number] = "wrdata glitch.wrdata " + " ".join(SAVED)
        elif (line.startswith("save ") and "@" in line) or line.startswith(("let iload", "let iref_bus", "let ilsb")):
            lines[number] = "* " + line
    (folder / "glitch.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "glitch.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout:
        raise SystemExit(f"enable_glitch: ngspice failed (exit {run.returncode}); see {folder}/ngspice.log")

    time, vectors = waveform.read_wrdata(folder / "glitch.wrdata", SAVED)
    output, ready = vectors["outn_minus_outp"], vectors["ready"] > dvdd / 2

    # READY must be high before EN falls, fall with EN, and rise again only after a whole wake-up
    before = (time > EN_FALL - 20e-9) & (time < EN_FALL)
    during = (time > EN_FALL) & (time < en_rise + 100e-9)
    ready_fell = int(ready[before].all() and not ready[during].all())
    again = np.flatnonzero(ready & (time > en_rise))
    if again.size == 0:
        raise SystemExit("enable_glitch: READY never rose again")

    # second wake-up against the level of the last 25 clocks
    ends = np.array([dac.falling_edge(index) - 0.2e-9 for index in range(RESTART_AT + 1, clocks)])
    samples = waveform.sample(time, output, ends)
    final = samples[-dac.FINAL_CLOCKS:].mean()
    band = dac.SETTLE_FRACTION * final / 255
    if np.any(np.abs(samples[-dac.FINAL_CLOCKS:] - final) > band):
        raise SystemExit("enable_glitch: the full-scale output is still moving in the final slot")
    outside = np.flatnonzero(np.abs(samples - final) > band)
    settled_at = ends[outside[-1] + 1] if outside.size else ends[0]
    figures = {
        "ready_fell": ready_fell,
        "ready_again_us": (time[again[0]] - en_rise) * 1e6,
        "wakeup_again_us": (settled_at - en_rise) * 1e6,
        "final_fs_v": final,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
