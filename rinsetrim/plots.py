"""PNG plots of the datasheet: a dac bench run, the model's linearity and its spectrum."""

import sys
from pathlib import Path

import numpy as np

from rinsetrim import linearity, model, waveform

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac  # noqa: E402


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def dac_wrdata(run_folder):
    files = sorted(Path(run_folder).rglob("dac.wrdata"))
    if not files:
        raise SystemExit(f"no dac.wrdata below {run_folder}")
    return files[0]


def dac_run(run_folder, picture):
    path = dac_wrdata(run_folder)
    time, vectors = waveform.read_wrdata(path, dac.SAVED)
    plot = pyplot()
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(time * 1e6, vectors["outn_minus_outp"], linewidth=0.6)
    top.set_ylabel("V(IOUTN) - V(IOUTP) (V)")
    bottom.plot(time * 1e6, vectors["ready"], linewidth=0.6)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"dac bench, {path.parent.name}, schematic with msb_array extracted")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def transistor_transitions(run_folder):
    """Endpoint INL at the MSB transitions of a dac bench run."""
    time, vectors = waveform.read_wrdata(dac_wrdata(run_folder), dac.SAVED)
    codes, hold_clocks, steps, random_start, final_start = dac.schedule()
    output = vectors["outn_minus_outp"]
    levels = {code: float(waveform.sample(time, output, dac.falling_edge(start + clocks + 1) - 0.2e-9)[0])
              for start, code, clocks in steps}
    _, inl = linearity.msb_transition_inl(levels)
    return inl


def model_linearity(parameter_file, run_folder, picture, converters=2000, seed=7):
    """99.7th percentile of |INL| and |DNL| at every code over the model's converters."""
    parameters = model.load_parameters(parameter_file)
    rng = np.random.default_rng(seed)
    cells, bits = model.draw(parameters, converters, rng)
    held = cells + parameters.droop_a_per_us * model.ages_us(0)
    inl, dnl = model.endpoint_linearity(model.levels(held[:, model.serving_cells(0)], bits))
    inl_bound = np.percentile(np.abs(inl), model.PERCENTILE, axis=0)
    dnl_bound = np.percentile(np.abs(dnl), model.PERCENTILE, axis=0)
    measured = transistor_transitions(run_folder)

    plot = pyplot()
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(np.arange(model.CODES), inl_bound, linewidth=0.8, label="model, 99.7 % of |INL|")
    top.plot(list(measured), [abs(value) for value in measured.values()], "o", markersize=3,
             label="transistors, |INL| at the MSB transitions")
    top.axhline(0.5, color="grey", linewidth=0.6)
    top.set_ylabel("|INL| (LSB)")
    top.legend(fontsize=8)
    bottom.plot(np.arange(1, model.CODES), dnl_bound, linewidth=0.8)
    bottom.axhline(0.35, color="grey", linewidth=0.6)
    bottom.set_ylabel("99.7 % of |DNL| (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"calibrated linearity, model of {converters} converters, one rotation state")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def model_spectrum(parameter_file, picture, seed=7):
    """Spectrum of one model converter on a coherent sine near fs/8 through the rotation and droop."""
    parameters = model.load_parameters(parameter_file)
    rng = np.random.default_rng(seed)
    cells, bits = model.draw(parameters, 1, rng)
    codes = model.sine_codes()
    output = model.running_output(cells, bits, codes, parameters.droop_a_per_us, parameters.noise_sigma_a, rng)[0]
    power = np.abs(np.fft.rfft(output - output.mean())) ** 2
    frequency = np.arange(power.size) / codes.size * 100
    decibels = 10 * np.log10(power / power.max() + 1e-30)

    plot = pyplot()
    figure, axes = plot.subplots(figsize=(8, 3.5))
    axes.plot(frequency, decibels, linewidth=0.6)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz), fs = 100 MHz")
    axes.set_ylabel("dB below the tone")
    axes.set_title(f"model, 4096 samples, 511 cycles; SFDR {model.sfdr_db(output):.1f} dB")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def settle_run(run_folder, picture):
    """Both outputs through the full-scale steps of a settle bench run."""
    files = sorted(Path(run_folder).rglob("settle.wrdata"))
    if not files:
        raise SystemExit(f"no settle.wrdata below {run_folder}")
    time, vectors = waveform.read_wrdata(files[0], ["ioutp", "ioutn"])
    plot = pyplot()
    figure, axes = plot.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for side, (start, title) in zip(axes, ((860e-9, "code 0 to 255"), (980e-9, "code 255 to 0"))):
        inside = (time >= start) & (time <= start + 20e-9)
        edge = start + 5e-9
        for name in ("ioutp", "ioutn"):
            side.plot((time[inside] - edge) * 1e9, vectors[name][inside], linewidth=0.8, label=name.upper())
        side.axvline(8, color="grey", linewidth=0.6)
        side.set_title(title, fontsize=9)
        side.set_xlabel("time from the falling clock edge (ns)")
    axes[0].set_ylabel("output (V)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"settle bench, {files[0].parent.name}, msb_array extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    kind, arguments = sys.argv[1], sys.argv[2:]
    if kind == "dac":
        dac_run(*arguments)
    elif kind == "linearity":
        model_linearity(*arguments)
    elif kind == "spectrum":
        model_spectrum(*arguments)
    elif kind == "settle":
        settle_run(*arguments)
    else:
        raise SystemExit(f"unknown plot {kind!r}: dac, linearity, spectrum or settle")
