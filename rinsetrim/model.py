"""Error and noise model of the calibrated converter.

Every thermometer line is served by a memory cell that was calibrated against the
CAL bus, so line k carries

    I_line = I_ref + e_inj + e_noise + droop_rate * age

where I_ref is the reference (cal_ref's 16 units through its mirror), e_inj the
charge injection that the dummy leaves, e_noise the sampled noise of the refresh
and age the time since the serving cell was last refreshed. The binary segment
adds its own units, 2**b of them for bit b, each with its own mismatch. Before
calibration a cell carries its coarse and memory currents instead.

The cell that serves line k under calibration of cell c is (c + k) mod 16, and
cell c itself sits on the CAL bus, as in the rotation of the logic.
"""

import json
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

CELLS = 16
LINES = 15
BITS = 4
CODES = 256
SLOT_CLOCKS = 25
CLOCK_US = 0.01
PERCENTILE = 99.7


class ParameterError(ValueError):
    """A parameter file that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, currents in amperes."""

    bits_a: tuple
    lsb_sigma: float
    reference_a: float
    reference_sigma: float
    injection_a: float
    injection_sigma_a: float
    droop_a_per_us: float
    noise_sigma_a: float
    raw_a: float
    raw_sigma_a: float


def load_parameters(path):
    """Parameters from a JSON file written by the model bench."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected an object of named parameters")
    values = {}
    for field in fields(Parameters):
        if field.name not in data:
            raise ParameterError(f"{path}: {field.name} is missing")
        value = data[field.name]
        if field.name == "bits_a":
            if not isinstance(value, list) or len(value) != BITS:
                raise ParameterError(f"{path}: bits_a must list the currents of the {BITS} binary bits")
            values[field.name] = tuple(number(path, field.name, item) for item in value)
            if min(values[field.name]) <= 0:
                raise ParameterError(f"{path}: bits_a must be positive")
        else:
            values[field.name] = number(path, field.name, value)
    for name in ("reference_a", "raw_a"):
        if values[name] <= 0:
            raise ParameterError(f"{path}: {name} must be positive")
    for name in ("lsb_sigma", "reference_sigma", "injection_sigma_a", "noise_sigma_a", "raw_sigma_a"):
        if values[name] < 0:
            raise ParameterError(f"{path}: {name} is a spread and cannot be negative")
    return Parameters(**values)


def number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ParameterError(f"{path}: {name} is not a finite number ({value!r})")
    return float(value)


# levels and linearity

def serving_cells(calibrating):
    """Cell on each thermometer line 1..15 while cell `calibrating` is refreshed."""
    return (calibrating + np.arange(1, LINES + 1)) % CELLS


def bit_currents(unit_currents):
    """Currents of binary bits 1, 2, 4 and 8 from the segment's 15 units, in that order."""
    units = np.asarray(unit_currents, dtype=float)
    if units.shape[-1] != 2 ** BITS - 1:
        raise ValueError(f"{units.shape[-1]} LSB units, expected {2 ** BITS - 1}")
    bounds = np.cumsum([0] + [2 ** b for b in range(BITS)])
    return np.stack([units[..., bounds[b]:bounds[b + 1]].sum(axis=-1) for b in range(BITS)], axis=-1)


def levels(line_currents, bits):
    """Output current of every code from the 15 line currents and the four bit currents.

    Both arguments may carry leading axes (converters, rotation states).
    """
    line_currents = np.asarray(line_currents, dtype=float)
    bits = np.asarray(bits, dtype=float)
    codes = np.arange(CODES)
    msb = np.concatenate([np.zeros(line_currents.shape[:-1] + (1,)), np.cumsum(line_currents, axis=-1)], axis=-1)
    mask = (codes[:, None] >> np.arange(BITS)) & 1
    binary = (mask @ bits[..., :, None])[..., 0]
    return msb[..., codes >> BITS] + binary


def endpoint_linearity(code_levels):
    """Endpoint INL and DNL in LSB along the last axis."""
    code_levels = np.asarray(code_levels, dtype=float)
    lsb = (code_levels[..., -1] - code_levels[..., 0]) / (CODES - 1)
    if np.any(lsb <= 0):
        raise ValueError("full scale is not above zero scale")
    ideal = code_levels[..., :1] + lsb[..., None] * np.arange(CODES)
    inl = (code_levels - ideal) / lsb[..., None]
    dnl = np.diff(code_levels, axis=-1) / lsb[..., None] - 1
    return inl, dnl


# monte carlo

def lsb_a(parameters):
    """Mean LSB unit of the binary segment."""
    return sum(parameters.bits_a) / (2 ** BITS - 1)


def draw(parameters, converters, rng, calibrated=True):
    """Cell and bit currents of a population of converters.

    Returns the static current of each cell (converters x 16) and of each binary
    bit (converters x 4). Bit b holds 2**b units, each with its own mismatch.
    """
    p = parameters
    spread = p.lsb_sigma / np.sqrt(2.0 ** np.arange(BITS))
    bits = np.asarray(p.bits_a) * (1 + spread * rng.standard_normal((converters, BITS)))
    if calibrated:
        reference = p.reference_a * (1 + p.reference_sigma * rng.standard_normal((converters, 1)))
        residual = p.injection_a + p.injection_sigma_a * rng.standard_normal((converters, CELLS))
        noise = p.noise_sigma_a * rng.standard_normal((converters, CELLS))
        cells = reference + residual + noise
    else:
        cells = p.raw_a + p.raw_sigma_a * rng.standard_normal((converters, CELLS))
    return cells, bits


def ages_us(calibrating, clock_in_slot=SLOT_CLOCKS):
    """Time since each cell's refresh, in us, at a clock of the slot that refreshes `calibrating`."""
    slots = (calibrating - np.arange(CELLS)) % CELLS
    return ((slots - 1) * SLOT_CLOCKS + clock_in_slot) * CLOCK_US


def static_linearity(cells, bits, droop_a_per_us=0.0):
    """Worst |INL| and |DNL| of each converter over the 16 rotation states, at the end of a slot."""
    worst_inl = np.zeros(cells.shape[0])
    worst_dnl = np.zeros(cells.shape[0])
    for calibrating in range(CELLS):
        held = cells + droop_a_per_us * ages_us(calibrating)
        inl, dnl = endpoint_linearity(levels(held[:, serving_cells(calibrating)], bits))
        worst_inl = np.maximum(worst_inl, np.abs(inl).max(axis=-1))
        worst_dnl = np.maximum(worst_dnl, np.abs(dnl).max(axis=-1))
    return worst_inl, worst_dnl


# spectrum

def sine_codes(samples=4096, cycles=511):
    """Full-scale coherent sine codes; 511 of 4096 puts the tone just below fs/8."""
    n = np.arange(samples)
    return np.clip(np.round(127.5 + 127.5 * np.sin(2 * np.pi * cycles * n / samples)), 0, CODES - 1).astype(int)


def running_output(cells, bits, codes, droop_a_per_us=0.0, noise_sigma_a=0.0, rng=None):
    """Output current of each converter for a code sequence at 100 MS/s in RUN.

    The cell under refresh changes every 25 clocks. Each refresh takes a fresh draw
    of the sampled noise, and every cell droops from its own refresh on.
    """
    converters = cells.shape[0]
    n = np.arange(len(codes))
    slot = n // SLOT_CLOCKS
    calibrating = slot % CELLS
    # slot of each cell's latest refresh before the current slot
    last = slot[:, None] - 1 - ((slot[:, None] - 1 - np.arange(CELLS)) % CELLS)
    age = ((slot[:, None] - 1 - last) * SLOT_CLOCKS + n[:, None] % SLOT_CLOCKS) * CLOCK_US
    held = cells[:, None, :] + droop_a_per_us * age[None]
    if noise_sigma_a > 0:
        refreshes = last - last.min()
        draws = noise_sigma_a * rng.standard_normal((converters, refreshes.max() + 1, CELLS))
        held = held + np.take_along_axis(draws, refreshes[None].repeat(converters, 0), axis=1)
    serving = (calibrating[:, None] + np.arange(1, LINES + 1)) % CELLS
    lines = np.take_along_axis(held, serving[None].repeat(converters, 0), axis=2)
    on = np.arange(1, LINES + 1)[None] <= (codes[:, None] >> BITS)
    binary = ((codes[:, None] >> np.arange(BITS)) & 1) @ bits.T
    return (lines * on[None]).sum(axis=2) + binary.T


def sfdr_db(output, cycles=511):
    """Spurious-free dynamic range of a coherent record, fundamental against the largest other bin."""
    output = np.asarray(output, dtype=float)
    spectrum = np.abs(np.fft.rfft(output - output.mean(axis=-1, keepdims=True), axis=-1)) ** 2
    fundamental = spectrum[..., cycles]
    spurs = spectrum.copy()
    spurs[..., [0, cycles]] = 0
    return 10 * np.log10(fundamental / spurs.max(axis=-1))


# figures

def run(parameters, converters=2000, seed=7, spectrum_converters=200, chunk=50):
    """Model figures at one corner, in LSB of the mean LSB unit and dB."""
    rng = np.random.default_rng(seed)
    p = parameters
    cells, bits = draw(p, converters, rng)
    inl, dnl = static_linearity(cells, bits, p.droop_a_per_us)
    raw_cells, raw_bits = draw(p, converters, rng, calibrated=False)
    raw_inl, _ = static_linearity(raw_cells, raw_bits)

    codes = sine_codes()
    sfdr = []
    for start in range(0, spectrum_converters, chunk):
        stop = min(start + chunk, spectrum_converters)
        output = running_output(cells[start:stop], bits[start:stop], codes, p.droop_a_per_us, p.noise_sigma_a, rng)
        sfdr.append(sfdr_db(output))
    sfdr = np.concatenate(sfdr)

    return {
        "inl_lsb": float(np.percentile(inl, PERCENTILE)),
        "dnl_lsb": float(np.percentile(dnl, PERCENTILE)),
        "raw_inl_lsb": float(np.percentile(raw_inl, PERCENTILE)),
        # the worst 0.3 % of converters
        "sfdr_db": float(np.percentile(sfdr, 100 - PERCENTILE)),
        "noise_lsb": 3 * p.noise_sigma_a / lsb_a(p),
        "converters": converters,
        "spectrum_converters": spectrum_converters,
    }


def msb_transition_inl(cells, bits, calibrating):
    """Largest endpoint |INL| at codes 16 k - 1 and 16 k of one converter in one rotation state."""
    code_levels = levels(np.asarray(cells)[serving_cells(calibrating)], bits)
    inl, _ = endpoint_linearity(code_levels)
    codes = [c for k in range(1, 16) for c in (16 * k - 1, 16 * k) if c < CODES - 1]
    return float(np.abs(inl[codes]).max())
