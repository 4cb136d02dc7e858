import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rinsetrim_pkg", "rinsetrim_reset_sync", "rinsetrim_input_reg", "rinsetrim_sequencer",
           "rinsetrim_decode", "rinsetrim_logic"]
BENCH = ROOT / "tests/logic/tb_rinsetrim_logic.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic cannot be checked")
    return path


def synthesise(folder):
    environment = dict(os.environ, SYNTH_OUT=str(folder), TMPDIR="/tmp")
    subprocess.run([tool("yosys"), "-q", "-c", "flow/synth.tcl"], cwd=ROOT, env=environment, check=True,
                   capture_output=True, text=True, timeout=300)
    return folder / "rinsetrim_logic.v"


def run_bench(folder, files, options=()):
    image = folder / "bench.vvp"
    subprocess.run([tool("iverilog"), "-g2012", *options, "-o", image, *files], check=True, capture_output=True,
                   text=True)
    run = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    summary = re.search(r"(?m)^(\d+) checks, (\d+) errors$", run.stdout)
    assert summary, "the bench printed no summary"
    assert int(summary[1]) > 1000
    assert int(summary[2]) == 0, "\n".join(line for line in run.stdout.splitlines() if line.startswith("FAIL"))[:2000]
    assert run.stdout.count("PASS wake-up") == 4


def with_delays(netlist, seed):
    """The gate netlist with a transport delay drawn for every cell output."""
    draw = random.Random(seed)
    wires, delays = [], []

    def instance(match):
        flop = match[1].startswith("sky130_fd_sc_hd__df")

        def connection(pin):
            if pin[1] not in OUTPUT_PINS:
                return pin[0]
            wire = f"_undelayed_{len(wires)}_"
            delay = draw.uniform(0.15, 0.45) if flop else draw.uniform(0.02, 0.15)
            wires.append(f"  wire {wire};\n")
            delays.append(f"  gate_delay #(.DELAY({delay:.3f})) {wire}d (.a({wire}), .y({pin[2]}));\n")
            return f".{pin[1]}({wire})"

        return re.sub(r"\.(\w+)\(([^()]*)\)", connection, match[0])

    text = re.sub(r"(?s)(sky130_fd_sc_hd__\w+) \S+ \(.*?\);", instance, netlist)
    first = text.index("  sky130_fd_sc_hd__")
    return text[:first] + "".join(wires) + text[first:].replace("endmodule", "".join(delays) + "endmodule")


def test_sequencer_bench_in_icarus(tmp_path):
    run_bench(tmp_path, [ROOT / "rtl" / f"{name}.sv" for name in SOURCES] + [BENCH])


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    return synthesise(tmp_path_factory.mktemp("synthesis")).read_text()


# Each seed draws other delays. Two of these eight skew the state flip-flops enough to pulse a READY
# decoded from two state bits.
@pytest.mark.parametrize("seed", range(1, 9))
def test_gate_netlist_with_delays(tmp_path, gates, seed):
    if not CELL_MODELS.is_dir():
        pytest.fail("the sky130_fd_sc_hd Verilog models are missing, so the gate netlist cannot be run")
    netlist = tmp_path / "delayed.v"
    netlist.write_text(with_delays(gates, seed))
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    run_bench(tmp_path, [*models, ROOT / "rtl/rinsetrim_pkg.sv", netlist, ROOT / "tests/logic/gate_delay.sv", BENCH],
              ["-DFUNCTIONAL", "-DUNIT_DELAY="])


# Yosys may re-encode a state register that drives no port, so the netlist is checked as well as the RTL
@pytest.mark.parametrize("output", ["ready", "pre", "boost", "rsel[0]", "rsel[1]"])
def test_output_straight_from_flip_flop(gates, output):
    flops = re.findall(r"(?s)sky130_fd_sc_hd__df\w+ \S+ \((.*?)\);", gates)
    assert any(re.search(rf"\.Q\({re.escape(output)}\)", pins) for pins in flops), f"{output} is not a flip-flop output"


def test_synthesised_size(tmp_path):
    synthesise(tmp_path)
    stat = (tmp_path / "rinsetrim_logic.stat").read_text()
    cells = int(re.search(r"(?m)^\s+(\d+)\s+\S+\s+cells$", stat)[1])
    flops = sum(int(count) for count, name in re.findall(r"(?m)^\s+(\d+)\s+\S+\s+(sky130_fd_sc_hd__df\w+)$", stat))
    print(f"{flops} flip-flops, {cells} cells")
    assert 0 < flops <= 40
    assert cells <= 250


@pytest.mark.parametrize("bench, figure", [("seq_bench", "failures"), ("seq_reset", "unknown_outputs")])
def test_sign_off_bench(tmp_path, bench, figure):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run(["python3", f"benches/{bench}.py"], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    assert re.search(rf"(?m)^{figure} = 0$", done.stdout), done.stdout + done.stderr[-2000:]
