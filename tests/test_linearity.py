from pathlib import Path

import numpy as np
import pytest

from rinsetrim import linearity, waveform

CASES = Path(__file__).parent / "cases"


def units_one_high():
    return np.loadtxt(CASES / "units_one_high.txt")


def levels_by_code(levels):
    return dict(enumerate(levels))


def test_known_units_give_expected_inl():
    # one unit 2 high among 32s: INL peaks at 28/15 over 482/240 LSB from code 16 to 31
    levels = linearity.levels_from_units(units_one_high())
    worst, inl = linearity.msb_transition_inl(levels_by_code(levels))
    assert worst == pytest.approx(6720 / 7230, rel=1e-9)
    assert inl[16] == pytest.approx(6720 / 7230, rel=1e-9)
    assert inl[15] == pytest.approx(0, abs=1e-12)
    assert inl[240] == pytest.approx((2 - 2 * 15 / 15) / (482 / 240), abs=1e-12)


def test_known_levels_give_expected_inl_and_dnl():
    inl, dnl = linearity.inl_dnl([0.0, 1.0, 2.0, 3.5, 4.0])
    assert inl == pytest.approx([0, 0, 0, 0.5, 0])
    assert dnl == pytest.approx([0, 0, 0.5, -0.5])


def test_doubled_unit_is_caught():
    units = np.full(15, 32.0)
    units[9] = 64.0
    worst, inl = linearity.msb_transition_inl(levels_by_code(linearity.levels_from_units(units)))
    assert worst > 0.5
    # the tenth unit switches on at code 160: the line bends there
    assert inl[159] < -0.5 and inl[160] > 0
    assert max(inl, key=lambda code: abs(inl[code])) in (144, 159)


def test_reversed_code_order_is_caught():
    levels = linearity.levels_from_units(units_one_high())
    with pytest.raises(linearity.LinearityError, match="reversed"):
        linearity.msb_transition_inl(levels_by_code(levels[::-1]))
    with pytest.raises(linearity.LinearityError, match="reversed"):
        linearity.inl_dnl(levels[::-1])


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_is_largest_magnitude_in_either_order(sign):
    # a high unit early and a low unit late, then the other way round
    units = np.full(15, 32.0)
    units[2], units[12] = 32.0 + sign * 1.0, 32.0 - sign * 3.0
    worst, inl = linearity.msb_transition_inl(levels_by_code(linearity.levels_from_units(units)))
    assert worst == pytest.approx(max(abs(value) for value in inl.values()))
    assert worst > 1.0


def test_missing_code_fails():
    levels = levels_by_code(linearity.levels_from_units(units_one_high()))
    del levels[128]
    with pytest.raises(linearity.LinearityError, match="128"):
        linearity.msb_transition_inl(levels)


def test_staircase_sampled_at_period_ends():
    time, vectors = waveform.read_wrdata(CASES / "staircase.wrdata", ["iout", "clk"])
    instants = waveform.period_ends(-5e-9, 10e-9, 5)
    levels = waveform.sample(time, vectors["iout"], instants)
    assert levels == pytest.approx([1e-3, 2e-3, 3.5e-3, 4e-3, 5e-3])
    inl, _ = linearity.inl_dnl(levels)
    assert inl == pytest.approx([0, 0, 0.5, 0, 0])


def test_sample_outside_record_fails():
    time, vectors = waveform.read_wrdata(CASES / "staircase.wrdata", ["iout", "clk"])
    with pytest.raises(waveform.WaveformError, match="outside"):
        waveform.sample(time, vectors["iout"], [50e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such"):
        waveform.read_wrdata(tmp_path / "absent.wrdata", ["iout"])


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.wrdata"
    empty.write_text("")
    with pytest.raises(waveform.WaveformError, match="too few"):
        waveform.read_wrdata(empty, ["iout"])


def test_garbled_file_fails():
    with pytest.raises(waveform.WaveformError, match="not a row of numbers"):
        waveform.read_wrdata(CASES / "garbled.wrdata", ["iout", "clk"])


def test_truncated_row_fails():
    with pytest.raises(waveform.WaveformError, match="columns"):
        waveform.read_wrdata(CASES / "truncated.wrdata", ["iout", "clk"])
