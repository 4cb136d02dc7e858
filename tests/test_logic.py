import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rinsetrim_pkg", "rinsetrim_reset_sync", "rinsetrim_input_reg", "rinsetrim_sequencer",
           "rinsetrim_decode", "rinsetrim_logic"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic cannot be checked")
    return path


def test_sequencer_bench_in_icarus(tmp_path):
    image = tmp_path / "bench.vvp"
    files = [ROOT / "rtl" / f"{name}.sv" for name in SOURCES] + [ROOT / "tests/logic/tb_rinsetrim_logic.sv"]
    subprocess.run([tool("iverilog"), "-g2012", "-o", image, *files], check=True, capture_output=True, text=True)
    run = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    summary = re.search(r"(?m)^(\d+) checks, (\d+) errors$", run.stdout)
    assert summary, "the bench printed no summary"
    assert int(summary[1]) > 1000
    assert int(summary[2]) == 0, "\n".join(line for line in run.stdout.splitlines() if line.startswith("FAIL"))[:2000]
    assert run.stdout.count("PASS wake-up") == 4


def test_synthesised_size(tmp_path):
    environment = dict(os.environ, SYNTH_OUT=str(tmp_path), TMPDIR="/tmp")
    subprocess.run([tool("yosys"), "-q", "-c", "flow/synth.tcl"], cwd=ROOT, env=environment, check=True,
                   capture_output=True, text=True, timeout=300)
    stat = (tmp_path / "rinsetrim_logic.stat").read_text()
    cells = int(re.search(r"(?m)^\s+(\d+)\s+\S+\s+cells$", stat)[1])
    flops = sum(int(count) for count, name in re.findall(r"(?m)^\s+(\d+)\s+\S+\s+(sky130_fd_sc_hd__df\w+)$", stat))
    print(f"{flops} flip-flops, {cells} cells")
    assert 0 < flops <= 40
    assert cells <= 250
