"""Convert bench: the whole converter against the noiseless model at one corner.

Characterises the loop at the corner, converts 16 samples of a slow sine from reset, runs the
model on the same samples from the same state, and prints code_error_lsb and power_uw.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import array, loop, statefit

from . import characterise, converter, spice, stimulus

FRAMES = 16
TONE_DBFS = -1.0
SUPPLIES = {"vvdda": "vdda", "vvref": "vref", "vvcm": "vcm"}
FULL_SCALE = 1.2

# Sweep the 16 samples across both peaks of the tone: half a period of 15.625 kHz spans 16
# frames, and the tone crosses zero 0.27 us (1.5 degrees) before the midpoint of samples 8 and 9,
# so the first and last samples read -1.061 and +1.067 V. Sample 5 reads -0.656 V, which leaves
# about -17 mV after capacitor 8, so that decision 2 follows a large decision 1 near zero.
TONE_HZ = 500e3 / 32
SAMPLE_DELAY = 2.5 * converter.CYCLE
CROSSING = converter.FRAME_START + SAMPLE_DELAY + (FRAMES - 1) / 2 * converter.FRAME - 0.27e-6

def sine(full_scale=FULL_SCALE):
    """Amplitude (V, differential) of the -1 dBFS tone on the specified full scale of 1.2 V."""
    return full_scale * 10 ** (TONE_DBFS / 20)


def input_at(time, amplitude):
    return amplitude * math.sin(2 * math.pi * TONE_HZ * (time - CROSSING))


def phase_degrees():
    """Phase of the deck's sine sources at time 0, for input_at's zero crossing."""
    return math.degrees(-2 * math.pi * TONE_HZ * CROSSING)


def rms_code_error(measured, modelled):
    """Root-mean-square difference of two code sequences, in LSB."""
    measured, modelled = np.asarray(measured, dtype=float), np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size == 0:
        raise ValueError("the code sequences differ in length or are empty")
    return float(np.sqrt(np.mean((measured - modelled) ** 2)))


def mean_power(charges, volts, seconds):
    """Mean power delivered by sources whose charges (C, into the + terminal as ngspice counts them) are given."""
    if seconds <= 0:
        raise ValueError("the window has no length")
    return -sum(charge * volt for charge, volt in zip(charges, volts)) / seconds


def print_weights(model, gains):
    """Both settings' weights, offsets and first-stage gains, and the ratios of their weights."""
    for name, weights in (("fast", model.fast), ("low_noise", model.low_noise)):
        print(f"a_{name} = {weights.a:.5f}\nb_{name} = {weights.b:.5f}\noffset_{name}_mv = {weights.offset * 1e3:.5f}")
        print(f"first_stage_gain_{name} = {abs(gains[name]):.5f}")
    print(f"a_ratio = {model.fast.a / model.low_noise.a:.5f}\nb_ratio = {model.fast.b / model.low_noise.b:.5f}")


def converter_deck(env, amplitude, stop):
    vdd = env["vdd"]
    lines = [spice.preamble("whole converter, slow sine", env), stimulus.supplies(vdd), converter.logic(env["folder"])]
    # Sine input through 1 kOhm each side
    tone = f"{TONE_HZ:.9g} 0 0 {phase_degrees():.9g}"
    lines.append(f"v_inp inp_drive 0 sin(0.6 {amplitude / 2:.9g} {tone})\nr_inp inp_drive vinp 1k\n"
                 f"v_inn inn_drive 0 sin(0.6 {-amplitude / 2:.9g} {tone})\nr_inn inn_drive vinn 1k\n")
    lines.append(stimulus.adc_instance())
    measures = converter.frame_measures(FRAMES, vdd)
    measures.append(f"let window_start = sample_rise1")
    measures.append(f"let window_stop = sample_rise{FRAMES} + {converter.FRAME:.6g}")
    for source in SUPPLIES:
        measures.append(f"meas tran charge_{source} integ i({source}) from=$&window_start to=$&window_stop")
    saves = ["v(sample_bridge)", "v(dvalid_bridge)", *[f"v(dout_{k}_bridge)" for k in range(9)], *[f"i({s})" for s in SUPPLIES]]
    body = "".join(lines) + f".save {' '.join(saves)}\n" + spice.TRANSIENT_OPTIONS
    body += f".control\ntran {spice.TRANSIENT_STEP} {stop:.6g}\n" + "\n".join(measures) + "\n.endc\n"
    return body


def main():
    env = spice.environment()
    print(f"convert bench at {env['corner'] or 'an unnamed corner'}", flush=True)
    amplitude = sine()
    stop = converter.RESET_RELEASE + 4 * converter.CYCLE + (FRAMES + 1) * converter.FRAME

    # Characterise while the converter runs: neither run reads the other
    with ThreadPoolExecutor(max_workers=1) as pool:
        characterised = pool.submit(characterise.parameters, env)
        text = spice.run(converter_deck(env, amplitude, stop), env["folder"], "converter", minutes=90)
        model, constant, gains = characterised.result()
    alpha = model.steps[0] / (1.2 * array.IDEAL_WEIGHTS[0] / array.IDEAL_TOTAL)
    low, high, imag = statefit.zeros(model.matrix)
    print(f"alpha = {alpha:.6f}")
    print(f"p1 = {model.matrix[0, 0]:.6f}")
    print(f"p2 = {model.matrix[1, 1]:.6f}")
    print(f"zero_low = {low:.6f}\nzero_high = {high:.6f}")
    print_weights(model, gains)
    print(f"sample_gain = {model.sample_gain:.6f}")
    print(f"span_v = {loop.span(model.steps, model.sample_gain):.5f}", flush=True)

    values = spice.measures(text)
    converter.check_frame_start(values)
    codes, instants = converter.codes(values, FRAMES, env["vdd"])

    # Model on the same samples from the reset state
    samples = [input_at(time, amplitude) for time in instants]
    modelled, _, _ = loop.convert(model, samples)
    error = rms_code_error(codes, modelled)
    start, stop = spice.need(values, "sample_rise1")[0], spice.need(values, f"sample_rise{FRAMES}")[0] + converter.FRAME
    charges = spice.need(values, *[f"charge_{source}" for source in SUPPLIES])
    power = mean_power(charges, [env["vdd"], 1.2, 0.6], stop - start)
    print("frame  input_mv  code  model")
    for n, (x, code, other) in enumerate(zip(samples, codes, modelled), 1):
        print(f"{n:5d} {x * 1e3:9.2f} {code:5d} {other:6d}")
    print(f"code_error_lsb = {error:.4f}")
    print(f"power_uw = {power * 1e6:.4f}")
    for source, charge, volt in zip(SUPPLIES, charges, [env["vdd"], 1.2, 0.6]):
        print(f"power_{SUPPLIES[source]}_uw = {-charge * volt / (stop - start) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError) as failure:
        print(f"convert bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
