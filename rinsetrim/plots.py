"""PNG of a dac bench run: the wake-up at full scale and the code steps after it."""

import sys
from pathlib import Path

from rinsetrim import waveform

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dac import SAVED  # noqa: E402


def dac_run(run_folder, picture):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    files = sorted(Path(run_folder).rglob("dac.wrdata"))
    if not files:
        raise SystemExit(f"no dac.wrdata below {run_folder}")
    time, vectors = waveform.read_wrdata(files[0], SAVED)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(time * 1e6, vectors["outn_minus_outp"], linewidth=0.6)
    top.set_ylabel("V(IOUTN) - V(IOUTP) (V)")
    bottom.plot(time * 1e6, vectors["ready"], linewidth=0.6)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"dac bench, {files[0].parent.name}, schematic with msb_array extracted")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    dac_run(sys.argv[1], sys.argv[2])
