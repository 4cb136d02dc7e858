"""Sequencer timing read from the logic's package, for the benches and decks."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl/rinsetrim_pkg.sv"
DECK_PARAMS = ROOT / "build/sequence/timing.spice"

CELLS = 16
RANGES = 4
# two synchroniser stages and the step out of OFF
SYNC_CLOCKS = 3


class SequenceError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    bias_clocks: int
    run_clocks: int
    run_sample_last: int
    wake_clocks: tuple

    @property
    def first_slot_clock(self):
        """Clock after EN on which BIAS ends and cell 0 gets the CAL bus."""
        return SYNC_CLOCKS + self.bias_clocks

    def sample_clocks(self, range_code):
        """Clocks of SMP high in a WAKE slot, from clock 1 to the last but one."""
        return self.wake_clocks[range_code] - 2

    def ready_clock(self, range_code):
        """Clock after EN on which READY rises, counting the first edge after EN as 1."""
        return self.first_slot_clock + CELLS * self.wake_clocks[range_code]


def _integer(text, name):
    found = re.findall(rf"(?m)^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise SequenceError(f"{name}: {len(found)} definitions as a plain integer localparam")
    return int(found[0])


def _wake_table(text):
    body = re.search(r"(?s)function\s+automatic\s+logic\s*\[\d+:0\]\s+wake_clocks\s*\(.*?\);(.*?)endfunction", text)
    if body is None:
        raise SequenceError("wake_clocks: no function of that name")
    cases = re.search(r"(?s)\bcase\s*\(\s*\w+\s*\)(.*?)\bendcase\b", body[1])
    if cases is None:
        raise SequenceError("wake_clocks: no case statement")
    table, default = {}, None
    for line in cases[1].strip().splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        entry = re.fullmatch(r"(?:2'd([0-3])|(default))\s*:\s*return\s+(?:\d+'d)?(\d+)\s*;", line)
        if entry is None:
            raise SequenceError(f"wake_clocks: cannot read {line!r}")
        if entry[2]:
            default = int(entry[3])
        elif int(entry[1]) in table:
            raise SequenceError(f"wake_clocks: RANGE {entry[1]} given twice")
        else:
            table[int(entry[1])] = int(entry[3])
    lengths = []
    for range_code in range(RANGES):
        value = table.get(range_code, default)
        if value is None:
            raise SequenceError(f"wake_clocks: no length for RANGE {range_code}")
        lengths.append(value)
    return tuple(lengths)


def parse(text):
    text = re.sub(r"(?s)/\*.*?\*/", "", text)
    timing = Timing(_integer(text, "BIAS_CLOCKS"), _integer(text, "RUN_CLOCKS"), _integer(text, "RUN_SAMPLE_LAST"),
                    _wake_table(text))

    # the count register is 6 bits, and a window must open and close inside its slot
    for name, value in (("BIAS_CLOCKS", timing.bias_clocks), ("RUN_CLOCKS", timing.run_clocks)):
        if not 1 <= value <= 64:
            raise SequenceError(f"{name} = {value} does not fit the 6-bit slot counter")
    for range_code, value in enumerate(timing.wake_clocks):
        if not 3 <= value <= 63:
            raise SequenceError(f"wake_clocks({range_code}) = {value} leaves no sample window or overflows")
    if not 1 <= timing.run_sample_last < timing.run_clocks - 1:
        raise SequenceError(f"RUN_SAMPLE_LAST = {timing.run_sample_last} lies outside the RUN slot")
    return timing


def load(package=PACKAGE):
    return parse(Path(package).read_text())


def deck_params(timing):
    lines = [
        f".param bias_clocks={timing.bias_clocks}",
        f".param first_slot_clock={timing.first_slot_clock}",
        f".param run_clocks={timing.run_clocks}",
        f".param run_sample_last={timing.run_sample_last}",
    ]
    for range_code in range(RANGES):
        lines += [
            f".param wake_clocks{range_code}={timing.wake_clocks[range_code]}",
            f".param wake_sample_clocks{range_code}={timing.sample_clocks(range_code)}",
            f".param ready_clock{range_code}={timing.ready_clock(range_code)}",
        ]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m rinsetrim.sequence")
    parser.add_argument("--package", type=Path, default=PACKAGE)
    parser.add_argument("--out", type=Path, default=DECK_PARAMS)
    options = parser.parse_args(arguments)
    try:
        timing = load(options.package)
    except (OSError, SequenceError) as error:
        print(f"sequence: {options.package}: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(deck_params(timing))
    for range_code in range(RANGES):
        print(f"RANGE {range_code}: {timing.wake_clocks[range_code]}-clock WAKE slots, "
              f"READY on clock {timing.ready_clock(range_code)} after EN")
    return 0


if __name__ == "__main__":
    sys.exit(main())
