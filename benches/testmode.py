"""Test-mode bench: 8 DC levels through the plain 9-bit SAR, and their distance from the endpoint line.

TEST is high from reset, so the residue pairs are off, the integrator is held at VCM and every
decision is a fast one. ngspice devices are silent in a transient, so the comparator's noise in
that state is taken from the .noise estimate of benches/noise.sp at the same corner, and every
decision whose input lay within NOISE_SIGMAS of it may go the other way. The figure inl_lsb is the
largest distance from the endpoint line of any code that a level can then give.
"""

import sys

import numpy as np

from . import converter, spice, stimulus

LEVELS = [-0.9 * 1.2 + i * 1.8 * 1.2 / 7 for i in range(8)]
COLUMNS = (["sample", "dvalid", "residue_off", "clk_cmp", "inp", "inn", "top_p", "top_n"]
           + [f"dout_{k}" for k in range(8, -1, -1)])
VECTORS = (["v(sample_bridge)", "v(dvalid_bridge)", "v(residue_off_bridge)", "v(clk_cmp_bridge)", "v(inp_drive)",
            "v(inn_drive)", "v(xadc.top_p)", "v(xadc.top_n)"] + [f"v(dout_{k}_bridge)" for k in range(8, -1, -1)])
HALF_CYCLE = converter.CYCLE / 2
# Two-sided 5 sigma: a decision closer than this to its threshold flips about once in 1.7 million
NOISE_SIGMAS = 5.0
NOISE_DECK = spice.ROOT / "benches" / "noise.sp"


def level_source(name, sign):
    """PWL of one input through its 1 kOhm: each level changes in the guard cycle before its frame."""
    points = [(0.0, 0.6 + sign * LEVELS[0] / 2)]
    for index in range(1, len(LEVELS)):
        time = converter.FRAME_START + index * converter.FRAME - HALF_CYCLE
        points += [(time, 0.6 + sign * LEVELS[index - 1] / 2), (time + 1e-9, 0.6 + sign * LEVELS[index] / 2)]
    pwl = " ".join(f"{time:.7g} {value:.6f}" for time, value in points)
    return f"v_{name} {name}_drive 0 pwl({pwl})\nr_{name} {name}_drive vin{name[-1]} 1k\n"


def conversion_deck(env):
    stop = converter.FRAME_START + len(LEVELS) * converter.FRAME + 2 * converter.CYCLE
    return (spice.preamble("test mode, 8 DC levels", env) + stimulus.supplies(env["vdd"])
            + converter.logic(env["folder"], test=True) + level_source("inp", 1) + level_source("inn", -1)
            + stimulus.adc_instance() + converter.decision_grid(test=True)
            + f".save {' '.join(VECTORS)}\n" + spice.TRANSIENT_OPTIONS
            + f".control\ntran 0.5n {stop:.7g} 0 {spice.TRANSIENT_STEP}\nlinearize\n"
            + f"wrdata testmode.dat {' '.join(VECTORS)}\n.endc\n")


def noise_deck(env):
    """benches/noise.sp with this corner's models and cells in place of its title."""
    body = NOISE_DECK.read_text().split("\n", 1)[1]
    return spice.preamble("comparator noise in the test setting", env) + body


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    time, values = np.asarray(time), np.asarray(values) - level
    above = values > 0
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def at(time, values, when):
    return float(np.interp(when, time, values))


def frames(time, columns, vdd):
    """(input, code, margins) of every frame: margins are the differential top plate before each decision."""
    half = vdd / 2
    falls = crossings(time, columns["sample"], half, rising=False)
    rises = crossings(time, columns["sample"], half, rising=True)
    valid = crossings(time, columns["dvalid"], half, rising=True)
    evaluations = crossings(time, columns["clk_cmp"], half, rising=True)
    if min(len(falls), len(rises), len(valid)) < len(LEVELS) or len(evaluations) < 9 * len(LEVELS):
        raise spice.SimulationFailed(f"found {len(falls)} samples, {len(valid)} codes and {len(evaluations)} decisions")
    top = np.subtract(columns["top_p"], columns["top_n"])
    found = []
    for n in range(len(LEVELS)):
        if not rises[n] < falls[n] < valid[n]:
            raise spice.SimulationFailed(f"frame {n + 1}: sample and dvalid are out of order")
        start, end = (at(time, np.subtract(columns["inp"], columns["inn"]), t) for t in (rises[n], falls[n]))
        if abs(end - start) > 1e-6:
            raise spice.SimulationFailed(f"frame {n + 1}: the input moved while it was sampled")
        if at(time, columns["residue_off"], falls[n]) < half:
            raise spice.SimulationFailed(f"frame {n + 1}: residue_off was low, so test mode did not hold")
        decisions = [t for t in evaluations if falls[n] < t < valid[n]]
        if len(decisions) != 9:
            raise spice.SimulationFailed(f"frame {n + 1} has {len(decisions)} decisions, not 9")
        margins = [at(time, top, t - 1e-9) for t in decisions]
        code = converter.decode([at(time, columns[f"dout_{k}"], valid[n] + HALF_CYCLE) for k in range(9)], vdd)
        found.append((end, code, margins))
    return found


def flipped(code, decision):
    """Code when decision (1 to 9) goes the other way: the later decisions all take its old value."""
    bit = 9 - decision
    old = code >> bit & 1
    high = code >> (bit + 1) << (bit + 1)
    return high | (1 - old) << bit | (((1 << bit) - 1) if old else 0)


def reachable(code, margins, spread):
    """The code and every code that one decision within spread of its threshold can give instead."""
    codes = [code]
    for decision, margin in enumerate(margins, 1):
        bit = code >> (9 - decision) & 1
        if abs(margin) > 2e-3 and (margin > 0) != bool(bit):
            raise spice.SimulationFailed(f"decision {decision} went against an input of {margin * 1e3:.2f} mV")
        if abs(margin) < spread:
            codes.append(flipped(code, decision))
    return codes


def endpoint_distance(inputs, codes):
    """Distance of each code from the straight line through the first and last (input, code)."""
    inputs, codes = np.asarray(inputs, dtype=float), np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise ValueError("needs at least 3 levels, as many codes as inputs")
    if inputs[-1] == inputs[0] or codes[-1] == codes[0]:
        raise ValueError("the end levels give no line")
    line = codes[0] + (codes[-1] - codes[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return codes - line


def worst_distance(found, sigma):
    """Largest distance from the endpoint line, noiseless and with every noise-reachable code."""
    inputs = [x for x, _, _ in found]
    codes = [code for _, code, _ in found]
    distance = endpoint_distance(inputs, codes)
    line = np.asarray(codes) - distance
    noisy = max(abs(other - value) for (_, code, margins), value in zip(found, line)
                for other in reachable(code, margins, NOISE_SIGMAS * sigma))
    return float(np.max(np.abs(distance))), float(noisy)


def main():
    env = spice.environment()
    print(f"testmode bench at {env['corner']}", flush=True)
    text = spice.run(noise_deck(env), env["folder"], "noise_test")
    (sigma_uv,) = spice.need(spice.measures(text), "noise_test_uv")
    spice.run(conversion_deck(env), env["folder"], "testmode", minutes=50)
    time, columns = spice.read_table(env["folder"] / "testmode.dat", COLUMNS)
    found = frames(time, columns, env["vdd"])
    noiseless, noisy = worst_distance(found, sigma_uv * 1e-6)
    print("level  input_mv  code  smallest_margin_mv")
    for n, (x, code, margins) in enumerate(found, 1):
        print(f"{n:5d} {x * 1e3:9.2f} {code:5d} {min(map(abs, margins)) * 1e3:10.3f}")
    print(f"noise_test_uv = {sigma_uv:.2f}")
    print(f"inl_noiseless_lsb = {noiseless:.4f}")
    print(f"inl_lsb = {noisy:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError, KeyError) as failure:
        print(f"testmode bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
