"""Bench measurements: parsing, decoding, code error and power"""

import math

import numpy as np
import pytest

from benches import characterise, convert, converter, spice

VDD = 1.8


def test_measures_reads_meas_and_print_lines():
    text = "tpd                 =  5.602361e-11 targ=  1.1e-09 trig=  1.05e-09\nv(out) = 1.2\nalpha = 0.97\n"
    assert spice.measures(text) == {"tpd": pytest.approx(5.602361e-11), "alpha": 0.97}


def test_failed_measure_is_seen():
    assert spice.failed_measures("meas tran tpd when v(a)=0.9 failed!\n") == ["tpd"]
    with pytest.raises(spice.SimulationFailed):
        spice.need({"a": 1.0, "b": float("nan")}, "a", "b")
    with pytest.raises(spice.SimulationFailed):
        spice.need({"a": 1.0}, "a", "c")


def test_read_table_rejects_garbled_and_missing(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0 1 0 2\n 1e-9 1.5 1e-9 2.5\n")
    time, columns = spice.read_table(good, ["a", "b"])
    assert time == [0, 1e-9] and columns == {"a": [1, 1.5], "b": [2, 2.5]}
    bad = tmp_path / "bad.dat"
    bad.write_text(" 0 1 0 2\n 1e-9 1.5 1e-9\n")
    with pytest.raises(spice.SimulationFailed):
        spice.read_table(bad, ["a", "b"])
    bad.write_text(" 0 1 0 x\n")
    with pytest.raises(spice.SimulationFailed):
        spice.read_table(bad, ["a", "b"])
    with pytest.raises(FileNotFoundError):
        spice.read_table(tmp_path / "none.dat", ["a"])


def test_decode_reads_bit_order_and_refuses_middle_levels():
    levels = [VDD, 0, 0, 0, 0, 0, 0, 0, VDD]  # dout_0 and dout_8
    assert converter.decode(levels, VDD) == 257
    assert converter.decode(levels[::-1], VDD) == 257
    assert converter.decode([0] * 8 + [VDD], VDD) == 256
    with pytest.raises(spice.SimulationFailed):
        converter.decode([0.9] + [0] * 8, VDD)


def test_rms_code_error():
    assert convert.rms_code_error([0, 0, 0, 4], [0, 0, 0, 0]) == pytest.approx(2.0)
    assert convert.rms_code_error([0, 0, 0, 0], [0, 0, 0, 4]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        convert.rms_code_error([1, 2], [1])


def test_mean_power_counts_delivered_power():
    # A source that delivers 1 mA at 1.8 V for 2 us: ngspice counts the current into its + terminal
    assert convert.mean_power([-2e-9], [1.8], 2e-6) == pytest.approx(1.8e-3)
    assert convert.mean_power([-2e-9, 1e-9], [1.8, 0.6], 2e-6) == pytest.approx(1.8e-3 - 0.3e-3)
    with pytest.raises(ValueError):
        convert.mean_power([1e-9], [1.8], 0)


def test_sine_amplitude_is_one_db_below_full_scale():
    assert convert.sine() == pytest.approx(1.2 * 0.891251, rel=1e-6)
    assert convert.sine(0.6) == pytest.approx(0.6 * 0.891251, rel=1e-6)


def test_tone_sweeps_both_peaks_across_the_frames():
    amplitude = convert.sine()
    start = converter.FRAME_START + convert.SAMPLE_DELAY
    samples = [convert.input_at(start + n * converter.FRAME, amplitude) for n in range(convert.FRAMES)]
    assert samples[0] == pytest.approx(-1.0612, abs=1e-3)
    assert samples[-1] == pytest.approx(1.0668, abs=1e-3)
    assert all(b > a for a, b in zip(samples, samples[1:]))
    # Sample 5 leaves decision 2 near zero after a large decision 1
    assert samples[4] == pytest.approx(-0.6563, abs=1e-3)
    assert convert.input_at(convert.CROSSING, amplitude) == pytest.approx(0.0, abs=1e-12)


def test_deck_sine_phase_matches_the_model_input():
    # ngspice's sin(vo va freq td theta phase) is va sin(2 pi freq t + phase)
    phase = math.radians(convert.phase_degrees())
    for time in (0.0, 1.1e-6, 13.7e-6, convert.CROSSING, 31.9e-6):
        deck = math.sin(2 * math.pi * convert.TONE_HZ * time + phase)
        assert deck == pytest.approx(convert.input_at(time, 1.0), abs=1e-9)


def test_step_ratio_error_finds_the_worst_neighbours():
    from benches import array
    binary = 0.6 / 2 ** np.arange(9)
    assert array.ratio_error(binary) == pytest.approx(0.0, abs=1e-9)
    # One step 1 % short spoils both of its ratios; the worse one counts
    short = binary.copy()
    short[4] *= 0.99
    assert array.ratio_error(short) == pytest.approx(100 * (1 / 0.99 - 1), rel=1e-6)
    # A capacitor of 3 units where 4 belong, and the same error at the other end of the array
    miscount = binary.copy()
    miscount[2] *= 0.75
    assert array.ratio_error(miscount) == pytest.approx(100 * (1 / 0.75 - 1), rel=1e-6)
    # Two errors of different size: the larger counts, whichever end it sits at
    two = binary.copy()
    two[1] *= 0.98
    two[6] *= 0.95
    other = binary.copy()
    other[1] *= 0.95
    other[6] *= 0.98
    assert array.ratio_error(two) == pytest.approx(100 * (1 / 0.95 - 1), rel=1e-6)
    assert array.ratio_error(other) == pytest.approx(100 * (1 / 0.95 - 1), rel=1e-6)
    flipped = binary.copy()
    flipped[7] *= 1.5
    assert array.ratio_error(flipped) == pytest.approx(50.0, rel=1e-6)
    with pytest.raises(ValueError):
        array.ratio_error(binary[:8])
    with pytest.raises(ValueError):
        array.ratio_error(np.where(np.arange(9) == 3, np.nan, binary))
    with pytest.raises(ValueError):
        array.ratio_error(-binary)
