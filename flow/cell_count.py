"""Print the flip-flop and cell counts of a Yosys statistics report."""

import re
import sys
from pathlib import Path

text = Path(sys.argv[1]).read_text()
cells = re.search(r"(?m)^\s+(\d+)\s+\S+\s+cells$", text)
if not cells:
    sys.exit(f"{sys.argv[1]}: no cell count")
flops = sum(int(count) for count in re.findall(r"(?m)^\s+(\d+)\s+\S+\s+sky130_fd_sc_hd__df\w+$", text))
print(f"rinsetrim_logic: {flops} flip-flops (at most 40), {int(cells[1])} cells (at most 250)")
