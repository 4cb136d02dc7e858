"""MSB cells calibrated in WAKE, then again in a RUN rotation while the cells in use switch pseudo-random codes."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rinsetrim import sequence, waveform  # noqa: E402

PERIOD = 10e-9
EDGE = 100e-12
EN_RISE = 5e-9
STEP = 20e-9
CELLS = 16
SEED = 23
CALIBRATED_LSB = 1.0

# four driver loads spread over BIAS, the logic at RANGE 3, and a trace to the end of a RUN rotation
TIMING = sequence.load()
BIAS_LOADS = [1 + k * ((TIMING.first_slot_clock - 2) // 3) for k in range(4)]
RUN_SLOT_CLOCKS = TIMING.run_clocks
TRACE_EDGES = TIMING.ready_clock(3) + CELLS * RUN_SLOT_CLOCKS + 20

LOGIC = ["rinsetrim_pkg", "rinsetrim_reset_sync", "rinsetrim_input_reg", "rinsetrim_sequencer", "rinsetrim_decode",
         "rinsetrim_logic"]
SAVED = ["ioutp", "ical"]

TESTBENCH = """`timescale 1ns / 1ps
module cal_run_trace;
    logic clk = 1'b0;
    logic resetn = 1'bx;
    logic [7:0] d = 8'd0;
    logic [7:0] codes [{count}];
    logic [15:0] dat, cal, smp;
    logic [3:0] lsb;
    logic pre, ready, boost;
    logic [1:0] rsel;
    int used = 0;

    rinsetrim_logic dut (.clk(clk), .resetn(resetn), .range_sel(2'd3), .d(d), .dat(dat), .cal(cal), .smp(smp),
                         .lsb(lsb), .pre(pre), .ready(ready), .boost(boost), .rsel(rsel));

    initial begin
        resetn = 1'b0;
        $readmemh("codes.hex", codes);
        #1 $display("0 %h %h %h %h %b %b %b %h", dat, cal, smp, lsb, pre, ready, boost, rsel);
        #4 resetn = 1'b1;
        for (int edge_index = 1; edge_index <= {edges}; edge_index++) begin
            #5 clk = 1'b1;
            #1 $display("%0d %h %h %h %h %b %b %b %h", edge_index, dat, cal, smp, lsb, pre, ready, boost, rsel);
            #4 clk = 1'b0;
            if (ready && used < {count}) begin
                d = codes[used];
                used = used + 1;
            end else begin
                d = 8'd0;
            end
        end
        $finish;
    end
endmodule
"""


def picoseconds(time):
    return f"{round(time * 1e12)}p"


def logic_trace(folder, codes, edges):
    """Outputs of the logic after each rising edge, from Icarus, with codes fed from the first clock of READY."""
    (folder / "codes.hex").write_text("\n".join(f"{code:02x}" for code in codes) + "\n")
    (folder / "trace.sv").write_text(TESTBENCH.replace("{count}", str(len(codes))).replace("{edges}", str(edges)))
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in LOGIC]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "trace.vvp", "trace.sv"] + sources, cwd=folder,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"cal_run: iverilog failed\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", "trace.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "trace.log").write_text(run.stdout + run.stderr)
    trace = []
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) != 9 or not words[0].isdigit():
            continue
        if "x" in "".join(words[1:]).lower():
            raise SystemExit(f"cal_run: the logic has an unknown output after edge {words[0]}")
        trace.append({
            "dat": int(words[1], 16), "cal": int(words[2], 16), "smp": int(words[3], 16), "lsb": int(words[4], 16),
            "pre": int(words[5]), "ready": int(words[6]), "boost": int(words[7]), "rsel": int(words[8], 16),
        })
        # the deck ties bias_gen's range inputs to RANGE 3
        if trace[-1]["rsel"] != 3:
            raise SystemExit(f"cal_run: the logic works at range {trace[-1]['rsel']} after edge {words[0]}")
    if len(trace) != edges + 1:
        raise SystemExit(f"cal_run: the logic trace holds {len(trace)} of {edges + 1} edges; see trace.log")
    return trace


class Schedule:
    """Times of the logic's edges, with every cell measured at the end of WAKE and after a RUN rotation."""

    def __init__(self, trace):
        self.run_edge = next((index for index, outputs in enumerate(trace) if outputs["ready"]), None)
        if self.run_edge is None:
            raise SystemExit("cal_run: READY never rose in the logic trace")
        last_cell = 1 << (CELLS - 1)
        self.last_slot_edge = next((index for index, outputs in enumerate(trace) if outputs["cal"] == last_cell), None)
        if self.last_slot_edge is None or self.last_slot_edge >= self.run_edge:
            raise SystemExit(f"cal_run: cell {CELLS - 1} has no slot before READY")
        self.last_edge = self.run_edge + CELLS * RUN_SLOT_CLOCKS
        if self.last_edge >= len(trace):
            raise SystemExit("cal_run: the logic trace ends before the RUN rotation does")
        self.first_measure = self.run_edge * PERIOD
        self.replay_start = self.first_measure + (CELLS + 1) * STEP
        self.run_start = self.replay_start + (self.run_edge - self.last_slot_edge) * PERIOD
        self.second_measure = self.time_of(self.last_edge)
        self.stop = self.second_measure + (CELLS + 1) * STEP + PERIOD

    def time_of(self, edge_index):
        if edge_index < self.run_edge:
            return EN_RISE if edge_index == 0 else edge_index * PERIOD
        return self.run_start + (edge_index - self.run_edge) * PERIOD


def measurement_steps(start):
    """All cells on OUTN, then each cell alone on OUTP."""
    idle = {"cal": 0, "smp": 0, "lsb": 0, "pre": 0, "boost": 0}
    return [(start + step * STEP, {"dat": (1 << (step - 1)) if step else 0, **idle}, True) for step in range(CELLS + 1)]


def events(trace, plan):
    """Every change of the logic outputs as (time, outputs, clock cycle at that time)."""
    names = ("dat", "cal", "smp", "lsb", "pre", "boost")
    wake = [(plan.time_of(index), {name: trace[index][name] for name in names}) for index in range(plan.run_edge)]
    # the first reading leaves the CAL bus without a cell, and the last WAKE slot is played again before RUN
    # to give cell 0 the bus that cell 15 leaves, as in the converter
    replay = [(plan.replay_start + (index - plan.last_slot_edge) * PERIOD, {name: trace[index][name] for name in names})
              for index in range(plan.last_slot_edge, plan.run_edge)]
    run = [(plan.time_of(index), {name: trace[index][name] for name in names})
           for index in range(plan.run_edge, plan.last_edge)]

    # CLK idles low up to RUN and runs one cycle wherever a driver must retime DAT, CAL or LSB, as in the
    # cal testbench. The drivers have no reset, and the cycles of BIAS_LOADS clear them during BIAS.
    sequence = []
    previous = None
    for index, (when, outputs) in enumerate(wake):
        driven = previous is not None and any(outputs[name] != previous[name] for name in ("dat", "cal", "lsb"))
        sequence.append((when, outputs, index > 0 and (driven or index in BIAS_LOADS)))
        previous = outputs
    sequence += measurement_steps(plan.first_measure)
    previous = sequence[-1][1]
    for when, outputs in replay:
        sequence.append((when, outputs, any(outputs[name] != previous[name] for name in ("dat", "cal", "lsb"))))
        previous = outputs
    sequence += [(when, outputs, True) for when, outputs in run]
    sequence += measurement_steps(plan.second_measure)
    return sequence


def bit_pwl(sequence, name, bit, dvdd):
    points = [(0.0, 0)]
    for when, outputs, _ in sequence:
        level = (outputs[name] >> bit) & 1
        if level != points[-1][1]:
            points += [(when, points[-1][1]), (when + EDGE, level)]
    return " ".join(f"{picoseconds(time)} {level * dvdd:g}" for time, level in points)


def clock_pwl(sequence, dvdd):
    points = [(0.0, 0.0)]
    for rise in [when for when, _, clocked in sequence if clocked]:
        points += [(rise, 0.0), (rise + EDGE, dvdd), (rise + PERIOD / 2, dvdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    return " ".join(f"{picoseconds(time)} {level:g}" for time, level in points)


def deck(sequence, stop, vdd, dvdd, header, netlist):
    numbers = range(CELLS)
    lines = [
        "* rinsetrim-dac calibration in a RUN rotation",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"vavdd avdd 0 {vdd}",
        f"vdvdd dvdd 0 {dvdd}",
        f"vrefsup refsup 0 {vdd}",
        "iref refsup iref 20u",
        f"vrange range 0 {dvdd}",
        "",
        f"ven eni 0 pwl(0 0 {picoseconds(EN_RISE)} 0 {picoseconds(EN_RISE + EDGE)} {dvdd})",
        "ren eni en 1k",
        f"vclk clki 0 pwl({clock_pwl(sequence, dvdd)})",
        "rclk clki clk 1k",
        "",
        "* logic outputs, 1 kohm each",
        f"vpre prei 0 pwl({bit_pwl(sequence, 'pre', 0, dvdd)})",
        "rpre prei pre 1k",
        f"vbst bsti 0 pwl({bit_pwl(sequence, 'boost', 0, dvdd)})",
        "rbst bsti bst 1k",
    ]
    for name in ("cal", "smp", "dat"):
        for cell in numbers:
            lines += [f"v{name}{cell} {name}i{cell} 0 pwl({bit_pwl(sequence, name, cell, dvdd)})",
                      f"r{name}{cell} {name}i{cell} {name}{cell} 1k"]
    for bit in range(4):
        lines += [f"vlsb{bit} lsbi{bit} 0 pwl({bit_pwl(sequence, 'lsb', bit, dvdd)})", f"rlsb{bit} lsbi{bit} lsb{bit} 1k"]
    lines += [
        "",
        "xpower clk en clkb pd pdb vddl resetn dvdd 0 power_ctl",
        "xbias iref pd pdb bst range range vbn vbc vpre vswh vswl avdd dvdd 0 bias_gen",
        "xref vbn vbc pd pdb pre calref avdd 0 cal_ref",
        "vcalm calref cal 0",
        "",
        "xarray " + " ".join([f"gp{cell}" for cell in numbers] + [f"gn{cell}" for cell in numbers]
                             + [f"gc{cell}" for cell in numbers] + [f"smp{cell}" for cell in numbers])
        + " pre pd vbn vbc vpre outp outn cal dvdd 0 msb_array",
    ]
    lines += [f"xdrv{cell} dat{cell} cal{cell} clkb pd pdb vswh vswl gp{cell} gn{cell} gc{cell} dvdd 0 unit_driver"
              for cell in numbers]
    lines += [
        "xlsb lgp0 lgp1 lgp2 lgp3 lgn0 lgn1 lgn2 lgn3 vbn vbc outp outn 0 lsb_segment",
    ]
    lines += [f"xldrv{bit} lsb{bit} clkb vswh vswl lgp{bit} lgn{bit} dvdd 0 lsb_driver" for bit in range(4)]
    lines += [
        "",
        "* outputs held near their loaded level",
        "vop outp 0 1.3",
        "von outn 0 1.3",
        "",
        "* wire",
        "cwclk clkb 0 90f",
        "cwpd pd 0 100f",
        "cwpdb pdb 0 100f",
        "cwswh vswh 0 80f",
        "cwswl vswl 0 80f",
        "cwvbn vbn 0 80f",
        "cwvbc vbc 0 80f",
        "",
        "* gear, because the trapezoidal rule leaves the switch currents ringing by a few uA from step to step",
        "* after every edge, which moves a 10 ns average of a cell alone by up to 0.2 LSB",
        ".options klu method=gear",
        ".control",
        "save i(vop) i(vcalm)",
        f"tran 0.1n {stop:.5e} 0 2.5n",
        "let ioutp = -i(vop)",
        "let ical = i(vcalm)",
        "set wr_singlescale=false",
        "wrdata cal_run.wrdata ioutp ical",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def average(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise SystemExit(f"cal_run: window {start:.4g} to {stop:.4g} s lies outside the record")
    grid = np.linspace(start, stop, 201)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def sample_ends(trace, time_of, first_edge, last_edge):
    """End of every cell's sample window between two edges, cell by cell."""
    ends = {}
    for edge_index in range(max(first_edge, 1), last_edge):
        falling = trace[edge_index - 1]["smp"] & ~trace[edge_index]["smp"]
        for cell in range(CELLS):
            if falling >> cell & 1:
                if cell in ends:
                    raise SystemExit(f"cal_run: cell {cell} was sampled twice in one rotation")
                ends[cell] = time_of(edge_index)
    if sorted(ends) != list(range(CELLS)):
        missing = sorted(set(range(CELLS)) - set(ends))
        raise SystemExit(f"cal_run: cells {missing} have no sample window in the rotation")
    return ends


def cell_currents(time, current, measure):
    """Each cell's current alone on OUTP, less the leakage of the other fifteen from the step with all on OUTN."""
    base = average(time, current, measure + STEP - PERIOD, measure + STEP)
    alone = [average(time, current, measure + (cell + 2) * STEP - PERIOD, measure + (cell + 2) * STEP)
             for cell in range(CELLS)]
    return np.array(alone) - base * (CELLS - 1) / CELLS


def measure(time, vectors, trace, plan):
    wake_ends = sample_ends(trace, plan.time_of, 0, plan.run_edge)
    run_ends = sample_ends(trace, plan.time_of, plan.run_edge + 1, plan.last_edge + 1)
    wake_reference = np.array([average(time, vectors["ical"], wake_ends[cell] - PERIOD, wake_ends[cell])
                               for cell in range(CELLS)])
    run_reference = np.array([average(time, vectors["ical"], run_ends[cell] - PERIOD, run_ends[cell])
                              for cell in range(CELLS)])

    # the reading in the last slot of WAKE is the reference and sets the LSB, as in the cal bench
    reference = wake_reference[-1]
    if not reference > 0:
        raise SystemExit(f"cal_run: the CAL reference reads {reference:.4g} A")
    lsb = reference / CELLS

    wake = cell_currents(time, vectors["ioutp"], plan.first_measure)
    run = cell_currents(time, vectors["ioutp"], plan.second_measure)
    change = (run - wake) / lsb

    # the fifteen cells in use leave out the one being refreshed, whichever it is
    in_use = [np.delete(change, cell) for cell in range(CELLS)]
    sums = np.array([part.sum() for part in in_use])
    worst_sum = int(np.argmax(np.abs(sums)))
    worst_cell = int(np.argmax(np.abs(change)))
    wake_ref_drift = (wake_reference - reference) / lsb
    run_ref_drift = (run_reference - reference) / lsb
    figures = {
        "change_max_lsb": abs(change[worst_cell]),
        "change_sum_lsb": abs(sums[worst_sum]),
        "change_abs_sum_lsb": max(np.abs(part).sum() for part in in_use),
        "change_worst_signed_lsb": change[worst_cell],
        "change_worst_cell": worst_cell,
        "change_sum_signed_lsb": sums[worst_sum],
        "change_mean_lsb": change.mean(),
        "wake_error_lsb": np.max(np.abs(wake - reference)) / lsb,
        "run_error_lsb": np.max(np.abs(run - run_reference[-1])) / lsb,
        "ref_drift_lsb": run_ref_drift[np.argmax(np.abs(run_ref_drift))],
        "ref_end_drift_lsb": run_ref_drift[-1],
        "wake_ref_drift_lsb": wake_ref_drift[np.argmax(np.abs(wake_ref_drift))],
        "iref_ua": reference * 1e6,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"cal_run: {name} is not finite")
    return figures, change


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ.get("SIGNOFF_DVDD", vdd))

    codes = [int(code) for code in np.random.default_rng(SEED).integers(0, 256, CELLS * RUN_SLOT_CLOCKS)]
    trace = logic_trace(folder, codes, TRACE_EDGES)
    plan = Schedule(trace)
    (folder / "cal_run.sp").write_text(deck(events(trace, plan), plan.stop, vdd, dvdd, os.environ["SIGNOFF_HEADER"],
                                            os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", "cal_run.sp"], cwd=folder, capture_output=True, text=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout:
        raise SystemExit(f"cal_run: ngspice failed (exit {run.returncode}); see {folder}/ngspice.log")

    time, vectors = waveform.read_wrdata(folder / "cal_run.wrdata", SAVED)
    figures, change = measure(time, vectors, trace, plan)
    figures["ngspice_cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("change_lsb by cell: " + " ".join(f"{value:.4f}" for value in change))

    # cells that never calibrated keep their preset current in both readings and would show no change
    for name in ("wake_error_lsb", "run_error_lsb"):
        if figures[name] > CALIBRATED_LSB:
            raise SystemExit(f"cal_run: a cell lies {figures[name]:.3g} LSB from the reference after its calibration")


if __name__ == "__main__":
    main()
