"""Whole converter with RANGE changed in RUN: READY must fall before the output leaves its band."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dac  # noqa: E402
from rinsetrim import waveform  # noqa: E402

START_RANGE = 3
NEW_RANGE = 2
RUN_CLOCKS_BEFORE = 20
LEVEL_CLOCKS = 10
WATCH_CLOCKS = 40
PULSE = 5e-9
PULSE_LEAD = 2e-9
STEP_OFFSET = 3e-9


def changes(case, change_clock):
    """RANGE pin changes as (time, code): a step after a rising edge, or a pulse across one."""
    edge = dac.FIRST_EDGE + change_clock * dac.PERIOD
    if case == "step":
        return [(edge + STEP_OFFSET, NEW_RANGE)]
    if case == "pulse":
        return [(edge - PULSE_LEAD, NEW_RANGE), (edge - PULSE_LEAD + PULSE, START_RANGE)]
    raise SystemExit(f"range_change: unknown case {case!r}: step or pulse")


def measure(time, vectors, change_time, dvdd):
    output, ready = vectors["outn_minus_outp"], vectors["ready"] > dvdd / 2

    # level and band from the end-of-period samples just before the change
    last = dac.first_clock_after(change_time - dac.PERIOD / 2 + 0.2e-9) - 1
    ends = np.array([dac.falling_edge(index) - 0.2e-9 for index in range(last - LEVEL_CLOCKS + 1, last + 1)])
    samples = waveform.sample(time, output, ends)
    level = samples.mean()
    band = dac.SETTLE_FRACTION * level / 255
    if np.any(np.abs(samples - level) > band):
        raise SystemExit("range_change: the full-scale output is still moving before the change")
    before = (time > ends[0]) & (time < change_time)
    if not ready[before].all():
        raise SystemExit("range_change: READY is not high before the change")
    if time[-1] < change_time + WATCH_CLOCKS * dac.PERIOD:
        raise SystemExit("range_change: the record ends before the watch window")

    # the cell exchange at a RUN slot boundary takes the output out of its band for about a
    # nanosecond, so the output has left only when a period ends outside; it left at the last
    # crossing before that sample
    fell = np.flatnonzero((time > change_time) & ~ready)
    ready_fall = time[fell[0]] if fell.size else None
    first = dac.first_clock_after(change_time - dac.PERIOD / 2 + 0.2e-9)
    ends = np.array([dac.falling_edge(index) - 0.2e-9 for index in range(first, first + WATCH_CLOCKS)])
    outside = np.flatnonzero(np.abs(waveform.sample(time, output, ends) - level) > band)
    leave = None
    if outside.size:
        start = ends[outside[0] - 1] if outside[0] else change_time
        window = np.flatnonzero((time > start) & (time <= ends[outside[0]]))
        inside = window[np.abs(output[window] - level) <= band]
        leave = time[inside[-1] + 1] if inside.size else time[window[0]]

    figures = {"level_v": level, "ready_fell": int(ready_fall is not None), "output_left": int(leave is not None)}
    if ready_fall is not None:
        figures["ready_fall_ns"] = (ready_fall - change_time) * 1e9
    if leave is not None:
        figures["leave_ns"] = (leave - change_time) * 1e9
    if ready_fall is not None and leave is not None:
        figures["ready_lead_ns"] = (leave - ready_fall) * 1e9
    # an output that never leaves its band needs no READY
    figures["ready_first"] = int(leave is None or (ready_fall is not None and ready_fall < leave))
    return figures


def main():
    case = sys.argv[1] if len(sys.argv) > 1 else ""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ.get("SIGNOFF_DVDD", vdd))
    image = dac.ROOT / "build/cosim/rinsetrim_cosim.vvp"
    if not image.is_file():
        raise SystemExit(f"range_change: {image} is missing; run make first")
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    ready_clock = dac.first_clock_after(dac.EN_RISE) + dac.ready_clocks(START_RANGE) - 1
    change_clock = ready_clock + RUN_CLOCKS_BEFORE
    range_changes = changes(case, change_clock)
    change_time = range_changes[0][0]
    clocks = change_clock + WATCH_CLOCKS + 2
    stop = dac.FIRST_EDGE + clocks * dac.PERIOD
    (folder / "range.sp").write_text(dac.deck([255] * clocks, stop, "range.wrdata", vdd, dvdd, os.environ["SIGNOFF_HEADER"],
                                              os.environ["SIGNOFF_NETLIST"], START_RANGE, range_changes))
    run = subprocess.run(["ngspice", "-b", "range.sp"], cwd=folder, capture_output=True, text=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout:
        raise SystemExit(f"range_change: ngspice failed (exit {run.returncode}); see {folder}/ngspice.log")

    time, vectors = waveform.read_wrdata(folder / "range.wrdata", dac.SAVED)
    figures = measure(time, vectors, change_time, dvdd)
    figures["ngspice_cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
