"""Merge the parallel fingers of an extracted netlist and drop the shorted dummies.

Fingers that share their gate, body and the pair of source and drain nets, with the same model, width and
length, become one instance with m, and each copy keeps the mean junction area and perimeter of the fingers on
each side. A transistor whose four terminals sit on one net is a dummy and is left out. Every other line, the
wiring capacitors among them, is kept as it is.
"""

import sys
from pathlib import Path


def fields(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def merge(lines):
    kept, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or "fet" not in words[5]:
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        sizes = fields(words[6:])
        if drain == gate == source == body:
            continue
        first, second = sorted((drain, source))
        key = (model, gate, body, first, second, sizes["w"], sizes["l"])
        group = groups.setdefault(key, {"name": words[0], "count": 0, "area": [[0.0, 0.0], [0.0, 0.0]]})
        copies = float(sizes.get("m", 1))
        group["count"] += copies
        # the first net's junction is the drain's unless this finger is drawn the other way round
        sides = (("ad", "pd"), ("as", "ps")) if drain == first else (("as", "ps"), ("ad", "pd"))
        for side, (area, perimeter) in zip(group["area"], sides):
            side[0] += copies * float(sizes.get(area, 0))
            side[1] += copies * float(sizes.get(perimeter, 0))

    merged = []
    for (model, gate, body, first, second, width, length), group in groups.items():
        count = group["count"]
        drain_area, drain_perimeter = (value / count for value in group["area"][0])
        source_area, source_perimeter = (value / count for value in group["area"][1])
        merged.append(f"{group['name']} {first} {gate} {second} {body} {model} w={width} l={length} m={count:g}"
                      f" ad={drain_area:.6g} pd={drain_perimeter:.6g} as={source_area:.6g} ps={source_perimeter:.6g}\n")

    ends = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:ends] + merged + kept[ends:], len(merged)


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise SystemExit(f"merge_fingers: {source} is missing; run signoff extract first")
    lines = source.read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".ends") for line in lines):
        raise SystemExit(f"merge_fingers: {source} has no .ends line")
    merged, count = merge(lines)
    target.write_text(f"* {target.name}: written by layout/merge_fingers.py from {source}\n" + "".join(merged))
    print(f"merge_fingers: {count} transistors from {sum(1 for line in lines if 'fet' in line and line[:1] in 'xX')} fingers and dummies")


if __name__ == "__main__":
    main()
