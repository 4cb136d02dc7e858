import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac  # noqa: E402
from rinsetrim import sequence  # noqa: E402
import range_change  # noqa: E402


def synthetic_run(wake_settled, unit_error_code=None, ready_shift=0.0):
    """An ideal converter output for the bench's schedule, with a wake-up that settles at a known time."""
    codes, hold_clocks, steps, random_start, final_start = dac.schedule()
    lsb = 2e-3
    time = np.arange(0, dac.FIRST_EDGE + len(codes) * dac.PERIOD, 0.05e-9)
    output = np.zeros_like(time)
    for index, code in enumerate(codes):
        # output of clock index's code starts at the next falling edge
        begin = dac.falling_edge(index + 1)
        level = code * lsb + (0.7 * lsb if unit_error_code and code >= unit_error_code else 0)
        output[time >= begin] = level
    # full scale approaches its final level during the wake-up
    waking = time < wake_settled
    output[waking] -= 10 * lsb * (wake_settled - time[waking]) / wake_settled
    ready_time = dac.FIRST_EDGE + (hold_clocks - dac.READY_MARGIN_CLOCKS) * dac.PERIOD + 0.3e-9
    ready = np.where(time > ready_time + ready_shift, 1.8, 0.0)
    vectors = {"outn_minus_outp": output, "ready": ready, "iavdd": np.full_like(time, 1e-3), "idvdd": np.full_like(time, 2e-4),
               "iload": output / 1e3, "iref_bus": np.full_like(time, -16 * lsb / 1e3), "ilsb": np.full_like(time, 15 * lsb / 1e3)}
    for bit in range(4):
        vectors[f"ilsb{bit}"] = np.full_like(time, 2 ** bit * lsb / 1e3)
    # each cell sampled once in its WAKE slot, from clock 1 to the slot's last clock but one
    timing = sequence.load()
    for cell in range(16):
        start = dac.EN_RISE + (timing.first_slot_clock + timing.wake_clocks[3] * cell + 1) * dac.PERIOD
        vectors[f"smp{cell}"] = np.where((time > start) & (time < start + timing.sample_clocks(3) * dac.PERIOD), 1.8, 0.0)
    return time, vectors, codes, hold_clocks, steps, random_start, final_start


def hold_end():
    _, hold_clocks, *_ = dac.schedule()
    return dac.falling_edge(hold_clocks - 1) - 0.2e-9


def test_wakeup_and_inl_of_a_known_output():
    settled = 1.4e-6
    figures, levels = dac.measure(*synthetic_run(settled), 1.8, 1.8)
    # within half an LSB once the 10-LSB ramp has 1/20 of its time left
    expected = settled - settled / 20 - dac.EN_RISE
    assert figures["wakeup_us"] == pytest.approx(expected * 1e6, abs=0.011)
    assert figures["msb_inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["lsb_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["analog_avdd_mw"] == pytest.approx(1.8, rel=1e-6)


def test_step_error_is_found_on_its_side_of_the_transition():
    figures, levels = dac.measure(*synthetic_run(1.4e-6, unit_error_code=128), 1.8, 1.8)
    # 0.7 LSB added from code 128 on: the endpoint line takes 128/255 of it, in its own slightly larger LSB
    assert figures["msb_inl_lsb"] == pytest.approx(0.7 * (127 / 255) / (1 + 0.7 / 255), rel=1e-9)
    assert levels[128] - levels[127] == pytest.approx(1.7 * 2e-3, rel=1e-9)


def test_missing_ready_fails():
    time, vectors, *rest = synthetic_run(1.4e-6)
    vectors["ready"] = np.zeros_like(time)
    with pytest.raises(SystemExit, match="READY"):
        dac.measure(time, vectors, *rest, 1.8, 1.8)


def test_wakeup_late_in_the_hold_is_measured():
    settled = hold_end() - 0.1e-6
    figures, _ = dac.measure(*synthetic_run(settled), 1.8, 1.8)
    assert figures["wake_in_band"] == 1
    assert figures["wakeup_us"] == pytest.approx((settled - settled / 20 - dac.EN_RISE) * 1e6, abs=0.011)


def test_output_outside_its_band_at_the_end_of_the_hold_reads_above_the_limit():
    # in the band two clocks after the hold ends, well inside the 3 us limit
    figures, _ = dac.measure(*synthetic_run((hold_end() + 2 * dac.PERIOD) * 20 / 19), 1.8, 1.8)
    assert figures["wake_in_band"] == 0
    assert figures["wakeup_us"] > 3.0


def test_output_never_in_its_band_reads_above_the_limit():
    time, vectors, *rest = synthetic_run(1.4e-6)
    hold = time < hold_end() + dac.PERIOD
    vectors["outn_minus_outp"][hold] *= 0.98
    figures, _ = dac.measure(time, vectors, *rest, 1.8, 1.8)
    assert figures["wake_in_band"] == 0
    assert figures["wakeup_us"] > 3.0


def test_ready_off_its_clock_fails():
    for shift in (-2 * dac.PERIOD, 2 * dac.PERIOD):
        with pytest.raises(SystemExit, match="constants"):
            dac.measure(*synthetic_run(1.4e-6, ready_shift=shift), 1.8, 1.8)


def test_output_still_moving_at_the_end_fails():
    time, vectors, *rest, final_start = synthetic_run(1.4e-6)
    end = dac.falling_edge(final_start + dac.FINAL_LEVEL_CLOCKS + 2)
    window = dac.FINAL_LEVEL_CLOCKS * dac.PERIOD
    drifting = (time > end - window) & (time < end)
    # two LSB across the final clocks, so the ends lie one LSB from the mean
    vectors["outn_minus_outp"][drifting] += 4e-3 * (time[drifting] - (end - window)) / window
    with pytest.raises(SystemExit, match="still moving"):
        dac.measure(time, vectors, *rest, final_start, 1.8, 1.8)


def test_hold_follows_the_sequence_constants(monkeypatch):
    monkeypatch.setattr(dac.sequence, "load", lambda: sequence.Timing(30, 25, 22, (11, 10, 9, 8)))
    _, hold_clocks, steps, *_ = dac.schedule(3)
    ready_edge = dac.first_clock_after(dac.EN_RISE) + 3 + 30 + 16 * 8 - 1
    assert hold_clocks == ready_edge + dac.READY_MARGIN_CLOCKS
    assert steps[0][0] == hold_clocks
    _, hold_clocks, *_ = dac.schedule(0)
    assert hold_clocks == ready_edge + 16 * 3 + dac.READY_MARGIN_CLOCKS


def test_unreadable_sequence_constants_fail(monkeypatch):
    def garbled():
        raise sequence.SequenceError("wake_clocks: no case statement")
    monkeypatch.setattr(dac.sequence, "load", garbled)
    with pytest.raises(SystemExit, match="sequence constants"):
        dac.schedule()


def test_calibrated_full_scale_meets_its_anchor():
    figures, _ = dac.measure(*synthetic_run(1.4e-6), 1.8, 1.8)
    assert figures["anchor_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["cells_sampled_in_wake"] == 16
    assert figures["wake_peak_ratio"] == pytest.approx(1, abs=1e-9)
    dac.check_calibration(figures)


def test_full_scale_two_lsb_off_its_anchor_fails():
    time, vectors, *rest = synthetic_run(1.4e-6)
    vectors["iref_bus"] = vectors["iref_bus"] * (1 + 2 / 240)
    figures, _ = dac.measure(time, vectors, *rest, 1.8, 1.8)
    assert figures["anchor_lsb"] == pytest.approx(-2, rel=1e-3)
    with pytest.raises(SystemExit, match="CAL bus"):
        dac.check_calibration(figures)


def test_cell_never_sampled_fails():
    time, vectors, *rest = synthetic_run(1.4e-6)
    vectors["smp7"] = np.zeros_like(time)
    figures, _ = dac.measure(time, vectors, *rest, 1.8, 1.8)
    assert figures["cells_sampled_in_wake"] == 15
    with pytest.raises(SystemExit, match="15 of 16"):
        dac.check_calibration(figures)


def test_wake_overshoot_is_reported():
    time, vectors, *rest = synthetic_run(1.4e-6)
    bump = (time > 0.3e-6) & (time < 0.4e-6)
    vectors["outn_minus_outp"][bump] = 1.7 * 255 * 2e-3
    figures, _ = dac.measure(time, vectors, *rest, 1.8, 1.8)
    assert figures["wake_peak_ratio"] == pytest.approx(1.7, rel=1e-9)
    with pytest.raises(SystemExit, match="1.7 times"):
        dac.check_wake_peak(figures)


def test_wake_within_the_overshoot_limit_passes():
    time, vectors, *rest = synthetic_run(1.4e-6)
    bump = (time > 0.3e-6) & (time < 0.4e-6)
    vectors["outn_minus_outp"][bump] = 1.05 * 255 * 2e-3
    figures, _ = dac.measure(time, vectors, *rest, 1.8, 1.8)
    assert figures["wake_peak_ratio"] == pytest.approx(1.05, rel=1e-9)
    dac.check_wake_peak(figures)


def test_model_of_ideal_blocks_against_a_step_error():
    figures, _ = dac.measure(*synthetic_run(1.4e-6, unit_error_code=128), 1.8, 1.8)
    assert figures["model_msb_inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["agree_lsb"] == pytest.approx(figures["msb_inl_lsb"], rel=1e-9)


def test_model_follows_a_heavy_bit_3():
    time, vectors, *rest = synthetic_run(1.4e-6)
    # bit 3 one LSB heavy: code 16 k - 1 carries 1 LSB more against a line of 16
    vectors["ilsb3"] = vectors["ilsb3"] * 9 / 8
    figures, _ = dac.measure(time, vectors, *rest, 1.8, 1.8)
    full_scale = 15 * 16 + 16
    lsb = full_scale / 255
    expected = max(abs(16 * k - 1 + 1 - (16 * k - 1) * lsb) / lsb for k in range(1, 16))
    expected = max(expected, max(abs(16 * k - 16 * k * lsb) / lsb for k in range(1, 16)))
    assert figures["model_msb_inl_lsb"] == pytest.approx(expected, rel=1e-9)
    assert figures["agree_lsb"] == pytest.approx(expected, rel=1e-6)


def range_run(ready_fall, leave, level=0.51):
    """Code 255 in RUN, READY falling and the output moving away at known times after a RANGE change."""
    change = dac.FIRST_EDGE + 300 * dac.PERIOD + 3e-9
    time = np.arange(0, change + 60 * dac.PERIOD, 0.05e-9)
    output = np.full_like(time, level)
    moving = time > change + leave
    output[moving] -= 0.2 * level * (1 - np.exp(-(time[moving] - change - leave) / 20e-9))
    ready = np.where((time > 1.6e-6) & ((ready_fall is None) | (time < change + (ready_fall or 0))), 1.8, 0.0)
    return time, {"outn_minus_outp": output, "ready": ready}, change


def test_ready_falling_ahead_of_the_output_is_found():
    time, vectors, change = range_run(ready_fall=7e-9, leave=12e-9)
    figures = range_change.measure(time, vectors, change, 1.8)
    assert figures["ready_first"] == 1
    assert figures["ready_fall_ns"] == pytest.approx(7, abs=0.1)
    # half an LSB of a 20 % move with a 20 ns time constant
    assert figures["leave_ns"] == pytest.approx(12 - 20 * np.log(1 - 0.5 / 255 / 0.2), abs=0.1)
    assert figures["ready_lead_ns"] == pytest.approx(figures["leave_ns"] - 7, abs=1e-9)


def test_exchange_glitch_ahead_of_ready_is_not_a_departure():
    time, vectors, change = range_run(ready_fall=7e-9, leave=25e-9)
    glitch = (time > change + 2.5e-9) & (time < change + 3.5e-9)
    vectors["outn_minus_outp"][glitch] -= 1.0 * 0.51 / 255
    figures = range_change.measure(time, vectors, change, 1.8)
    assert figures["ready_first"] == 1
    assert figures["leave_ns"] > 25


def test_output_leaving_ahead_of_ready_fails():
    time, vectors, change = range_run(ready_fall=30e-9, leave=5e-9)
    figures = range_change.measure(time, vectors, change, 1.8)
    assert figures["ready_first"] == 0
    assert figures["ready_lead_ns"] < 0


def test_output_leaving_with_ready_high_fails():
    time, vectors, change = range_run(ready_fall=None, leave=5e-9)
    figures = range_change.measure(time, vectors, change, 1.8)
    assert figures["ready_fell"] == 0
    assert figures["ready_first"] == 0


def test_ready_low_before_the_change_fails():
    time, vectors, change = range_run(ready_fall=7e-9, leave=12e-9)
    vectors["ready"][(time > change - 5e-9) & (time < change)] = 0
    with pytest.raises(SystemExit, match="READY"):
        range_change.measure(time, vectors, change, 1.8)


def test_ready_one_clock_late_is_accepted():
    figures, _ = dac.measure(*synthetic_run(1.4e-6, ready_shift=dac.PERIOD), 1.8, 1.8)
    assert figures["ready_us"] == pytest.approx((dac.FIRST_EDGE + (dac.schedule()[1] - dac.READY_MARGIN_CLOCKS + 1) * dac.PERIOD - dac.EN_RISE) * 1e6, abs=1e-3)
    with pytest.raises(SystemExit, match="constants"):
        dac.measure(*synthetic_run(1.4e-6, ready_shift=-dac.PERIOD), 1.8, 1.8)
