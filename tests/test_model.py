import json
import math

import numpy as np
import pytest

from rinsetrim import model

LSB = 2e-6
UNIT = 16 * LSB


def ideal(converters=1):
    return np.full((converters, model.CELLS), UNIT), np.tile(LSB * np.array([1.0, 2.0, 4.0, 8.0]), (converters, 1))


def parameters(**changes):
    values = dict(bits_a=(LSB, 2 * LSB, 4 * LSB, 8 * LSB), lsb_sigma=0.012, reference_a=UNIT, reference_sigma=0.0028, injection_a=0.03 * LSB,
                  injection_sigma_a=0.013 * LSB, droop_a_per_us=0.001 * LSB, noise_sigma_a=0.012 * LSB,
                  raw_a=UNIT, raw_sigma_a=0.3 * LSB)
    values.update(changes)
    return model.Parameters(**values)


# known currents

def test_one_line_half_an_lsb_high():
    lines = np.full(15, UNIT)
    lines[0] += LSB / 2
    inl, dnl = model.endpoint_linearity(model.levels(lines, model.bit_currents(np.full(15, LSB))))
    # full scale 511 uA, so the endpoint LSB is 511/255 uA
    assert inl[16] == pytest.approx(239 / 511, abs=1e-9)
    assert dnl[15] == pytest.approx(3 * 255 / 511 - 1, abs=1e-9)
    assert inl[15] == pytest.approx((30 - 15 * 511 / 255) / (511 / 255), abs=1e-9)


def test_one_line_low_gives_the_opposite_sign():
    lines = np.full(15, UNIT)
    lines[0] -= LSB / 2
    inl, dnl = model.endpoint_linearity(model.levels(lines, model.bit_currents(np.full(15, LSB))))
    # full scale 509 uA
    assert inl[16] == pytest.approx(-239 / 509, abs=1e-9)
    assert dnl[15] == pytest.approx(-254 / 509, abs=1e-9)


def test_worst_over_the_rotation():
    cells, bits = ideal()
    cells[0, 5] += LSB / 2
    inl, dnl = model.static_linearity(cells, bits)
    assert inl[0] == pytest.approx(239 / 511, abs=1e-9)
    assert dnl[0] == pytest.approx(3 * 255 / 511 - 1, abs=1e-9)
    cells[0, 5] += LSB / 2
    inl, dnl = model.static_linearity(cells, bits)
    assert inl[0] == pytest.approx(478 / 512, abs=1e-9)
    assert dnl[0] == pytest.approx(508 / 512, abs=1e-9)


def test_binary_bits_from_units():
    units = np.arange(1.0, 16.0)
    assert model.bit_currents(units).tolist() == [1.0, 5.0, 22.0, 92.0]
    with pytest.raises(ValueError):
        model.bit_currents(np.ones(14))


def test_ideal_converter_is_linear():
    cells, bits = ideal(3)
    inl, dnl = model.static_linearity(cells, bits)
    assert np.abs(inl).max() < 1e-9 and np.abs(dnl).max() < 1e-9


def test_rotation_map():
    # cell c is on the bus; line k is served by cell c + k
    assert model.serving_cells(0).tolist() == list(range(1, 16))
    assert model.serving_cells(15).tolist() == list(range(0, 15))
    assert 7 not in model.serving_cells(7)


# running output

def test_running_output_follows_the_rotation():
    rng = np.random.default_rng(3)
    cells = UNIT + LSB * 0.3 * rng.standard_normal((2, model.CELLS))
    bits = model.bit_currents(LSB + LSB * 0.02 * rng.standard_normal((2, 15)))
    codes = rng.integers(0, 256, 200)
    output = model.running_output(cells, bits, codes)
    for converter in range(2):
        for n in (0, 24, 25, 60, 199):
            calibrating = (n // 25) % 16
            expected = model.levels(cells[converter, model.serving_cells(calibrating)], bits[converter])
            assert output[converter, n] == pytest.approx(expected[codes[n]], rel=1e-12)


def test_droop_grows_from_each_refresh():
    cells, bits = ideal()
    rate = 1e-6
    codes = np.full(100, 255)
    output = model.running_output(cells, bits, codes, droop_a_per_us=rate)
    base = 15 * UNIT + 15 * LSB
    # at clock 0 of a slot the cells on the lines were refreshed 0 to 14 slots ago
    assert output[0, 50] - base == pytest.approx(rate * 105 * 25 * 0.01, rel=1e-9)
    assert output[0, 60] - output[0, 50] == pytest.approx(rate * 15 * 10 * 0.01, rel=1e-9)


# spectrum

def test_sfdr_of_a_known_harmonic():
    n = np.arange(4096)
    tone = np.sin(2 * np.pi * 511 * n / 4096)
    assert model.sfdr_db(tone + 1e-3 * np.sin(2 * np.pi * 2 * 511 * n / 4096)) == pytest.approx(60.0, abs=1e-6)
    assert model.sfdr_db(tone + 2e-3 * np.sin(2 * np.pi * 3 * 511 * n / 4096)) == pytest.approx(20 * math.log10(500), abs=1e-6)


def test_sfdr_of_the_ideal_converter_is_quantisation():
    cells, bits = ideal()
    codes = model.sine_codes()
    output = model.running_output(cells, bits, codes)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    expected = 10 * np.log10(spectrum[511] / np.delete(spectrum, [0, 511]).max())
    assert model.sfdr_db(output)[0] == pytest.approx(expected, abs=1e-9)
    assert 60 < expected < 75


def test_a_missing_unit_of_bit_3():
    cells, bits = ideal()
    bits[0, 3] -= LSB
    inl, dnl = model.static_linearity(cells, bits)
    # full scale 508 uA; code 16 steps up by 4 uA from the 28 uA of code 15, and code 8 by nothing
    code_levels = model.levels(cells[0, model.serving_cells(0)], bits[0])
    _, steps = model.endpoint_linearity(code_levels)
    assert steps[7] == pytest.approx(-1, abs=1e-9)
    assert dnl[0] == pytest.approx(4 * 255 / 508 - 1, abs=1e-9)


def test_a_worse_cell_lowers_the_sfdr():
    cells, bits = ideal()
    codes = model.sine_codes()
    clean = model.sfdr_db(model.running_output(cells, bits, codes))[0]
    cells[0, 3] += 2 * LSB
    assert model.sfdr_db(model.running_output(cells, bits, codes))[0] < clean - 3


# monte carlo

def test_budget_of_the_design_review():
    # LSB units at 1.5 %, a 0.3 % mirror and a same-sign cell error of 0.115 LSB; the review's
    # own Monte Carlo of this budget gave a DNL of 0.36 to 0.39 LSB
    p = parameters(lsb_sigma=0.015, reference_sigma=math.hypot(0.015 / 4, 0.003), injection_a=0.115 * LSB,
                   injection_sigma_a=0, droop_a_per_us=0, noise_sigma_a=0)
    figures = model.run(p, spectrum_converters=20)
    assert 0.33 < figures["dnl_lsb"] < 0.42


def test_run_is_repeatable_and_tracks_mismatch():
    p = parameters()
    first = model.run(p, converters=500, spectrum_converters=10)
    assert model.run(p, converters=500, spectrum_converters=10) == first
    worse = model.run(parameters(lsb_sigma=0.024), converters=500, spectrum_converters=10)
    assert worse["dnl_lsb"] > 1.3 * first["dnl_lsb"]
    assert first["raw_inl_lsb"] > first["inl_lsb"]
    assert first["noise_lsb"] == pytest.approx(0.036)


# parameter files

def test_parameter_file_round_trip(tmp_path):
    p = parameters()
    path = tmp_path / "model.json"
    path.write_text(json.dumps(p.__dict__ | {"bits_a": list(p.bits_a)}))
    assert model.load_parameters(path) == p


@pytest.mark.parametrize("text, message", [
    ("{", "not JSON"),
    ("[1, 2]", "object"),
    ('{"lsb_sigma": 0.01}', "missing"),
])
def test_garbled_parameter_file(tmp_path, text, message):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError, match=message):
        model.load_parameters(path)


@pytest.mark.parametrize("name, value, message", [
    ("droop_a_per_us", "fast", "finite number"),
    ("noise_sigma_a", float("nan"), "finite number"),
    ("lsb_sigma", -0.01, "negative"),
    ("reference_a", 0.0, "positive"),
    ("bits_a", [2e-6, 4e-6, 8e-6], "binary bits"),
    ("bits_a", [2e-6, 4e-6, -8e-6, 16e-6], "positive"),
])
def test_bad_parameter_value(tmp_path, name, value, message):
    values = dict(parameters().__dict__) | {"bits_a": list(parameters().bits_a)}
    values[name] = value
    path = tmp_path / "model.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError, match=message):
        model.load_parameters(path)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError, match="no such parameter file"):
        model.load_parameters(tmp_path / "absent.json")
