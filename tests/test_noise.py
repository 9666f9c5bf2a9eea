"""Noise and offset measurements: stage edges, paired gains, windowed and regeneration noise, reset noise, weight fit"""

import math

import numpy as np
import pytest

from benches import noise, spice
from model import weights

VDD = 1.8


def test_first_crossing_interpolates_and_tells_directions_apart():
    time = np.arange(6) * 1e-9
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert noise.first_crossing(time, values, 0.5, 0.0) == pytest.approx(1.5e-9)
    assert noise.first_crossing(time, values, 0.5, 0.0, rising=False) == pytest.approx(3.5e-9)
    assert noise.first_crossing(time, values, 0.25, 2e-9) is None
    assert noise.first_crossing(time, values, 2.0, 0.0) is None


def decision_waves(d_start=7e-9, e_start=9e-9, out_start=10e-9, late_at=6e-9, dt=0.01e-9):
    """One decision after clk_cmp rises at 1 ns: x from 2 ns, late at late_at, and d, e and out
    after it. d is lifted 50 mV before late and e and out start above vdda, as coupling leaves them."""
    time = np.arange(0, 14e-9, dt)
    ramp = lambda start, rate: np.clip((time - start) * rate, 0, None)
    lift = np.where(time > 3e-9, 0.05, 0.0)
    waves = {"x_p": ramp(2e-9, 5e7), "x_n": ramp(2e-9, 5e7) * 1.001,
             "d_p": lift + ramp(d_start, 2e8), "d_n": lift + ramp(d_start, 2e8) * 0.999,
             "e_p": VDD + 0.02 - ramp(e_start, 4e8), "e_n": VDD + 0.02 - ramp(e_start, 3.9e8),
             "out_p": VDD + 0.2 - ramp(out_start, 1e9), "out_n": np.full_like(time, VDD + 0.2),
             "late": np.where(time > late_at, VDD, 0.0)}
    return time, waves


def test_stage_marks_take_each_stage_from_its_edge():
    time, waves = decision_waves()
    marks = noise.stage_marks(time, waves, VDD, 1e-9)
    step = noise.START * VDD
    assert marks["start"] == 1e-9
    assert marks["late"] == pytest.approx(6e-9, abs=0.01e-9)
    assert marks["x"] == pytest.approx(2e-9 + step / 5e7 / 1.0005, rel=1e-3)
    # d's lift before late does not count, so d starts from its own ramp
    assert marks["d"] == pytest.approx(7e-9 + step / 2e8 / 0.9995, rel=1e-3)
    assert marks["e"] == pytest.approx(9e-9 + step / 3.95e8, rel=1e-3)
    assert marks["handover"] == pytest.approx(10e-9 + 2 * noise.HANDOVER * VDD / 1e9, rel=1e-3)


def test_stage_marks_start_e_no_earlier_than_d():
    # e falling before d moves, then after it
    time, waves = decision_waves(d_start=8e-9, e_start=7e-9)
    marks = noise.stage_marks(time, waves, VDD, 1e-9)
    assert marks["e"] == marks["d"]
    time, waves = decision_waves(d_start=7e-9, e_start=8e-9)
    marks = noise.stage_marks(time, waves, VDD, 1e-9)
    assert marks["e"] > marks["d"]


def test_stage_marks_fail_without_late_or_decision_or_in_wrong_order():
    time, waves = decision_waves()
    waves["late"] = np.zeros_like(time)
    with pytest.raises(spice.SimulationFailed):
        noise.stage_marks(time, waves, VDD, 1e-9)
    time, waves = decision_waves()
    waves["out_p"] = np.full_like(time, VDD + 0.2)
    with pytest.raises(spice.SimulationFailed):
        noise.stage_marks(time, waves, VDD, 1e-9)
    # The latch takes over before late
    time, waves = decision_waves(late_at=11e-9, d_start=11.5e-9, e_start=12e-9, out_start=12.5e-9)
    waves["out_p"] = VDD + 0.2 - np.clip((time - 4e-9) * 1e9, 0, None)
    with pytest.raises(spice.SimulationFailed):
        noise.stage_marks(time, waves, VDD, 1e-9)


def test_agreed_marks_average_and_refuse_runs_apart():
    first = {"start": 0.0, "x": 1e-9, "late": 5e-9, "d": 6e-9, "e": 8e-9, "handover": 10e-9}
    second = dict(first, late=5.2e-9)
    assert noise.agreed_marks(first, second)["late"] == pytest.approx(5.1e-9)
    # 1 ns apart on a 10 ns decision, in both orders
    far = dict(first, e=9e-9)
    for pair in ((first, far), (far, first)):
        with pytest.raises(spice.SimulationFailed):
            noise.agreed_marks(*pair)


def paired_runs(gain=2.5, vin=noise.VIN):
    """Runs at +vin and -vin of a stage with gain on its difference and an imbalance of its own."""
    time = np.linspace(0, 10e-9, 1001)
    imbalance = 3e-3 * time / 10e-9
    run = lambda sign: (time, {"d_p": 0.5 + imbalance + sign * gain * vin / 2, "d_n": np.full_like(time, 0.5 - sign * gain * vin / 2)})
    return run(1), run(-1)


def test_paired_gain_cancels_the_imbalance():
    plus, minus = paired_runs()
    assert noise.paired_gain(plus, minus, "d", 2e-9, 8e-9) == pytest.approx(2.5, rel=1e-9)
    assert noise.paired_gain(plus, minus, "d", 5e-9, 5e-9) == pytest.approx(2.5, rel=1e-9)
    # Swapped runs give the opposite sign
    assert noise.paired_gain(minus, plus, "d", 2e-9, 8e-9) == pytest.approx(-2.5, rel=1e-9)
    # The one-sided reading that it replaces is far off
    time, waves = plus
    one_sided = (np.interp(5e-9, time, waves["d_p"]) - np.interp(5e-9, time, waves["d_n"])) / noise.VIN
    assert one_sided == pytest.approx(5.5, rel=1e-6)


def test_paired_gain_averages_a_growing_difference():
    time = np.linspace(0, 10e-9, 1001)
    rate = 1e8
    run = lambda sign: (time, {"x_p": sign * rate * time * noise.VIN, "x_n": np.zeros_like(time)})
    # Gain rate t, averaged from 2 to 6 ns: 0.4
    assert noise.paired_gain(run(1), run(-1), "x", 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-6)


def test_paired_gain_refuses_garbled_runs():
    plus, minus = paired_runs()
    with pytest.raises(ValueError):
        noise.paired_gain(plus, minus, "d", 6e-9, 2e-9)
    with pytest.raises(ValueError):
        noise.paired_gain(plus, minus, "d", 2e-9, 12e-9)
    broken = (plus[0], dict(plus[1], d_p=np.full_like(plus[0], np.nan)))
    with pytest.raises(ValueError):
        noise.paired_gain(broken, minus, "d", 2e-9, 8e-9)
    with pytest.raises(KeyError):
        noise.paired_gain(plus, minus, "e", 2e-9, 8e-9)


def test_gain_window_of_a_stage_that_starts_late():
    # Gain rising from 3 ns at 0.1 per ns, read at 8 ns: a 5 ns window, whatever the sign
    time = np.linspace(0, 10e-9, 1001)
    gain = 1e8 * np.clip(time - 3e-9, 0, None)
    for sign in (1, -1):
        run = lambda polarity: (time, {"x_p": polarity * sign * gain * noise.VIN, "x_n": np.zeros_like(time)})
        assert noise.gain_window(run(1), run(-1), "x", 5.5e-9, 8e-9) == pytest.approx(5e-9, rel=1e-6)
    # A middle before the stage starts, or no growth, fails
    run = lambda polarity: (time, {"x_p": polarity * gain * noise.VIN, "x_n": np.zeros_like(time)})
    with pytest.raises(ValueError):
        noise.gain_window(run(1), run(-1), "x", 1e-9, 8e-9)
    flat = lambda polarity: (time, {"x_p": np.full_like(time, polarity * 1e-4), "x_n": np.zeros_like(time)})
    with pytest.raises(ValueError):
        noise.gain_window(flat(1), flat(-1), "x", 5e-9, 8e-9)


def test_regeneration_reads_the_time_constant_and_extrapolates_the_gain():
    time = np.linspace(0, 5e-9, 5001)
    tau = 0.3e-9
    # Growth from 2 at 1 ns, and its mirror image, since out falls on the positive side
    for sign in (1, -1):
        gain = sign * 2.0 * np.exp((time - 1e-9) / tau)
        constant, start = noise.regeneration(time, gain, 1e-9)
        assert constant == pytest.approx(tau, rel=1e-3)
        assert start == pytest.approx(2.0, rel=1e-3)
    # The latch still takes in its input for 0.2 ns: the extrapolated gain is larger than the one read
    gain = np.where(time < 1.2e-9, 2.0 + 4.0 * np.clip(time - 1e-9, 0, None) / 0.2e-9, 6.0 * np.exp((time - 1.2e-9) / tau))
    constant, start = noise.regeneration(time, gain, 1e-9)
    assert constant == pytest.approx(tau, rel=1e-3)
    assert start == pytest.approx(6.0 * math.exp(-0.2e-9 / tau), rel=1e-3)
    assert start > 3.0


def test_regeneration_fails_without_growth_or_with_garbled_input():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(spice.SimulationFailed):
        noise.regeneration(time, np.full_like(time, 2.0), 1e-9)
    with pytest.raises(ValueError):
        noise.regeneration(time, np.zeros_like(time), 1e-9)
    with pytest.raises(ValueError):
        noise.regeneration(time, np.exp(time / 1e-9)[:-1], 1e-9)
    with pytest.raises(ValueError):
        noise.regeneration(time[::-1], np.exp(time / 1e-9), 1e-9)


def test_first_stage_window_grows_only_with_the_gain_after_late():
    assert noise.first_stage_window(4e-9, 0.1, 0.15) == pytest.approx(6e-9)
    assert noise.first_stage_window(4e-9, 0.15, 0.1) == pytest.approx(4e-9)
    for bad in ((0.0, 0.1, 0.1), (4e-9, -0.1, 0.1), (4e-9, 0.1, math.nan)):
        with pytest.raises(ValueError):
            noise.first_stage_window(*bad)


def test_effective_window_weights_the_next_stage():
    assert noise.effective_window(4e-9, 0.0) == pytest.approx(4e-9)
    assert noise.effective_window(0.0, 4e-9) == pytest.approx(3e-9)
    # Unequal windows in both orders give different results
    assert noise.effective_window(6e-9, 2e-9) == pytest.approx(49e-18 / (6e-9 + 2e-9 / 3))
    assert noise.effective_window(2e-9, 6e-9) == pytest.approx(25e-18 / 4e-9)
    with pytest.raises(ValueError):
        noise.effective_window(-1e-9, 1e-9)


def test_windowed_rms_of_white_noise():
    # White density n over a wide band, seen by an integration of T: n / sqrt(2 T)
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 1e-8)
    window = 10e-9
    assert noise.windowed_rms(frequency, density, window) == pytest.approx(1e-8 / math.sqrt(2 * window), rel=0.01)
    # Twice the window, a factor of sqrt(2) less
    assert noise.windowed_rms(frequency, density, 2 * window) == pytest.approx(1e-8 / math.sqrt(4 * window), rel=0.01)


def test_windowed_rms_refuses_garbled_spectra():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(ValueError):
        noise.windowed_rms(frequency[::-1], np.ones(100), 1e-9)
    with pytest.raises(ValueError):
        noise.windowed_rms(frequency, np.full(100, np.nan), 1e-9)
    with pytest.raises(ValueError):
        noise.windowed_rms(frequency, np.ones(99), 1e-9)
    with pytest.raises(ValueError):
        noise.windowed_rms(frequency, np.ones(100), 0.0)


def test_regeneration_rms_of_white_current():
    # White current n into C, amplified with tau = C / G: n sqrt(tau) / (2 C)
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 1e-11)
    capacitance, conductance = 10e-15, 100e-6
    tau = capacitance / conductance
    expected = 1e-11 * math.sqrt(tau) / (2 * capacitance)
    assert noise.regeneration_rms(frequency, density, capacitance, conductance) == pytest.approx(expected, rel=0.01)
    # Half the conductance, twice the time constant: sqrt(2) more
    assert noise.regeneration_rms(frequency, density, capacitance, conductance / 2) == pytest.approx(
        expected * math.sqrt(2), rel=0.01)


def test_regeneration_rms_refuses_a_latch_that_does_not_regenerate():
    frequency = np.logspace(3, 13, 100)
    density = np.full(100, 1e-11)
    for conductance in (0.0, -1e-4, math.nan):
        with pytest.raises(ValueError):
            noise.regeneration_rms(frequency, density, 10e-15, conductance)
    with pytest.raises(ValueError):
        noise.regeneration_rms(frequency, density, 0.0, 1e-4)
    with pytest.raises(ValueError):
        noise.regeneration_rms(frequency[::-1], density, 10e-15, 1e-4)
    with pytest.raises(ValueError):
        noise.regeneration_rms(frequency, np.full(100, -1.0), 10e-15, 1e-4)


def test_reset_noise_is_kt_over_c():
    kt = noise.BOLTZMANN * 300.15
    assert noise.reset_noise([1e-12, 1e-12], 27) == pytest.approx(math.sqrt(2 * kt / 1e-12))
    # Unequal sides, both orders
    expected = math.sqrt(kt / 1e-12 + kt / 4e-12)
    assert noise.reset_noise([1e-12, 4e-12], 27) == pytest.approx(expected)
    assert noise.reset_noise([4e-12, 1e-12], 27) == pytest.approx(expected)
    with pytest.raises(ValueError):
        noise.reset_noise([1e-12, -1e-12], 27)
    with pytest.raises(ValueError):
        noise.reset_noise([1e-12], 27)


def synthetic_decisions(a=2.8, b=11.5, offset=0.4e-3, gain=-0.3, count=40, seed=3):
    rng = np.random.default_rng(seed)
    top, v1, v2 = rng.uniform(-3e-3, 3e-3, (3, count))
    return np.column_stack([top, v1, v2, gain * (top + a * v1 + b * v2 + offset)])


def test_weight_fit_recovers_weights_offset_and_gain():
    fitted, gain = weights.fit(synthetic_decisions())
    assert fitted.a == pytest.approx(2.8)
    assert fitted.b == pytest.approx(11.5)
    assert fitted.offset == pytest.approx(0.4e-3)
    assert gain == pytest.approx(-0.3)
    # The sign of the gain does not enter the weights or the offset
    fitted, gain = weights.fit(synthetic_decisions(gain=0.3, offset=-0.4e-3))
    assert (fitted.a, fitted.b, fitted.offset, gain) == pytest.approx((2.8, 11.5, -0.4e-3, 0.3))


def test_weight_fit_keeps_the_two_residue_inputs_apart():
    rows = synthetic_decisions(a=12.0, b=3.0)
    fitted, _ = weights.fit(rows)
    assert (fitted.a, fitted.b) == pytest.approx((12.0, 3.0))


def test_weight_fit_refuses_garbled_or_poor_input():
    rows = synthetic_decisions()
    with pytest.raises(ValueError):
        weights.fit(rows[:5])
    bad = rows.copy()
    bad[3, 2] = np.inf
    with pytest.raises(ValueError):
        weights.fit(bad)
    same = rows.copy()
    same[:, 2] = same[:, 1]
    with pytest.raises(ValueError):
        weights.fit(same)
    with pytest.raises(ValueError):
        weights.fit(rows[:, :3])
