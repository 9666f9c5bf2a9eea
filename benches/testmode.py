"""Test-mode linearity bench"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

from . import characterise, converter, noise, spice, stimulus
from .convert import FULL_SCALE

LEVELS = [FULL_SCALE * (-0.9 + 1.8 * i / 7) for i in range(8)]
COLUMNS = (["sample", "dvalid", "residue_off", "clk_cmp", "inp", "inn", "top_p", "top_n"]
           + [f"dout_{k}" for k in range(8, -1, -1)])
VECTORS = (["v(sample_bridge)", "v(dvalid_bridge)", "v(residue_off_bridge)", "v(clk_cmp_bridge)", "v(inp_drive)",
            "v(inn_drive)", "v(xadc.top_p)", "v(xadc.top_n)"] + [f"v(dout_{k}_bridge)" for k in range(8, -1, -1)])
HALF_CYCLE = converter.CYCLE / 2
# Two-sided 5 sigma: a decision closer than this to its threshold flips about once in 1.7 million
NOISE_SIGMAS = 5.0

# Transitions at the two ends of the line: code 0 to 1 and code 510 to 511
FIRST, LAST = 1, 511
# A decision that went wrong by more than this is a fault of the bench, not a near balance
WRONG_DECISION = 2e-3
# Levels run from the middle outwards. The array's steps shrink by up to 0.2 % over a run of
# large inputs, and the middle levels are the least sensitive to that.
ORDER = sorted(range(len(LEVELS)), key=lambda index: abs(LEVELS[index]))
# A decision nearer than NEAR_LSB to its threshold gets short time steps in the next pass; one
# on long steps that lies within DOUBT_LSB, or went against its margin, voids its frame
NEAR_LSB = 1.0
DOUBT_LSB = 0.1
# Probe slots after the levels, in order, and the trip bracket at which the search stops
SLOTS = (FIRST, LAST) * 3
BRACKET_LSB = 0.1
SEARCH_PASSES = 4


# Staircase of DC levels
def level_source(name, sign, inputs):
    """PWL of one input through its 1 kOhm: each level changes in the guard cycle before its frame."""
    points = [(0.0, 0.6 + sign * inputs[0] / 2)]
    for index in range(1, len(inputs)):
        time = converter.FRAME_START + index * converter.FRAME - HALF_CYCLE
        points += [(time, 0.6 + sign * inputs[index - 1] / 2), (time + 1e-9, 0.6 + sign * inputs[index] / 2)]
    pwl = " ".join(f"{time:.7g} {value:.9f}" for time, value in points)
    return f"v_{name} {name}_drive 0 pwl({pwl})\nr_{name} {name}_drive vin{name[-1]} 1k\n"


def decision_windows(plans):
    """Short-step windows on the listed decisions (1 to 9) of each frame."""
    windows = []
    for frame, decisions in enumerate(plans):
        start = converter.FRAME_START + frame * converter.FRAME
        windows += [(start + (2 + decision) * converter.CYCLE - 1e-9, characterise.LOW_NOISE_WINDOW)
                    for decision in sorted(decisions)]
    return stimulus.decision_grid(windows) if windows else ""


def conversion_deck(env, inputs, plans, name):
    stop = converter.FRAME_START + len(inputs) * converter.FRAME + 2 * converter.CYCLE
    return (spice.preamble(f"test mode, staircase of {len(inputs)} levels", env) + stimulus.supplies(env["vdd"])
            + converter.logic(env["folder"], test=True) + level_source("inp", 1, inputs)
            + level_source("inn", -1, inputs) + stimulus.adc_instance() + decision_windows(plans)
            + f".save {' '.join(VECTORS)}\n" + spice.TRANSIENT_OPTIONS
            + f".control\ntran 0.5n {stop:.7g} 0 {spice.TRANSIENT_STEP}\nlinearize\n"
            + f"wrdata {name}.dat {' '.join(VECTORS)}\n.endc\n")


# Waveform reading
def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    time, values = np.asarray(time), np.asarray(values) - level
    above = values > 0
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def at(time, values, when):
    return float(np.interp(when, time, values))


def frames(time, columns, vdd, count=len(LEVELS)):
    """(input, code, margins) of every frame: margins are the differential top plate before each decision."""
    half = vdd / 2
    falls = crossings(time, columns["sample"], half, rising=False)
    rises = crossings(time, columns["sample"], half, rising=True)
    valid = crossings(time, columns["dvalid"], half, rising=True)
    evaluations = crossings(time, columns["clk_cmp"], half, rising=True)
    if min(len(falls), len(rises), len(valid)) < count or len(evaluations) < 9 * count:
        raise spice.SimulationFailed(f"found {len(falls)} samples, {len(valid)} codes and {len(evaluations)} decisions")
    top = np.subtract(columns["top_p"], columns["top_n"])
    found = []
    for n in range(count):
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


# Codes that noise can reach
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
        if abs(margin) > WRONG_DECISION and (margin > 0) != bool(bit):
            raise spice.SimulationFailed(f"decision {decision} went against an input of {margin * 1e3:.2f} mV")
        if abs(margin) < spread:
            codes.append(flipped(code, decision))
    return codes


# Endpoint line
def line_distance(inputs, codes, first, last):
    """Distance of each code from the line through the transition levels first (code 0 to 1) and last (510 to 511).

    The line gives the middle of transition k at FIRST + (k - FIRST) LSB, so an ideal quantiser
    stays within half an LSB of it.
    """
    inputs, codes = np.asarray(inputs, dtype=float), np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size == 0:
        raise ValueError("needs as many codes as inputs, and at least one")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(codes)):
        raise ValueError("an input or code is not a number")
    if not (math.isfinite(first) and math.isfinite(last) and last > first):
        raise ValueError(f"the transition levels {first!r} and {last!r} give no line")
    lsb = (last - first) / (LAST - FIRST)
    return codes - ((inputs - first) / lsb + FIRST - 0.5)


def worst_distance(found, first, last, sigma):
    """Largest distance from the endpoint line, noiseless and with every noise-reachable code.

    first and last are the (low, high) brackets of the two transition levels. The line moves
    monotonically with either end, so the worst line within the brackets lies on one of their
    four corners.
    """
    if not found:
        raise ValueError("no levels")
    for low, high in (first, last):
        if not low <= high:
            raise ValueError(f"the bracket {low!r} to {high!r} is reversed")
    noiseless, noisy = 0.0, 0.0
    for line_first in first:
        for line_last in last:
            for x, code, margins in found:
                if not 0 <= code < 2 ** 9:
                    raise ValueError(f"code {code} is not a 9-bit code")
                codes = reachable(code, margins, NOISE_SIGMAS * sigma)
                distance = np.abs(line_distance([x] * len(codes), codes, line_first, line_last))
                noiseless = max(noiseless, float(distance[0]))
                noisy = max(noisy, float(distance.max()))
    return noiseless, noisy


# Transition search
class TopPlate(NamedTuple):
    """Differential top plate before decision 1 (gain x + origin) and the move of each decision 1 to 8."""

    gain: float
    origin: float
    steps: tuple


def top_plate(found):
    """Top-plate model from the margins of any frames, whatever their decisions were.

    A decision that goes high takes the top plate down by its step and one that goes low takes
    it up, so each margin follows from the last whether the decision was right or not.
    """
    inputs = np.array([x for x, _, _ in found], dtype=float)
    if inputs.size < 2 or np.ptp(inputs) <= 0:
        raise ValueError("the top plate needs frames at two different inputs")
    margins = np.array([frame_margins for _, _, frame_margins in found], dtype=float)
    if margins.shape != (inputs.size, 9) or not np.all(np.isfinite(margins)):
        raise ValueError("every frame needs 9 finite margins")
    gain, origin = np.polyfit(inputs, margins[:, 0], 1)
    if not 0.2 < gain < 2:
        raise spice.SimulationFailed(f"the top plate moves {gain:.3f} V per V of input")
    bits = np.array([[code >> (9 - decision) & 1 for decision in range(1, 9)] for _, code, _ in found])
    moves = (margins[:, :8] - margins[:, 1:]) * np.where(bits == 1, 1.0, -1.0)
    steps = moves.mean(axis=0)
    if not np.all(steps > 0):
        raise spice.SimulationFailed("a decision moved the top plate the wrong way")
    return TopPlate(float(gain), float(origin), tuple(float(step) for step in steps))


def transition_level(frame, plate, target):
    """Input at which a frame's top plate would balance on decision 9 of transition target.

    Decisions 1 to 8 that went otherwise than on the way to target move the plate by twice their step.
    """
    x, code, margins = frame
    prefix = target - 1
    shift = sum(2 * step * ((code >> (9 - decision) & 1) - (prefix >> (9 - decision) & 1))
                for decision, step in enumerate(plate.steps, 1))
    return x - (margins[8] + shift) / plate.gain


def estimate(found, plate, target):
    """Level of transition target from the frame nearest to it."""
    levels = [(transition_level(frame, plate, target), frame[0]) for frame in found]
    return min(levels, key=lambda pair: abs(pair[1] - pair[0]))[0]


def transition(code):
    """The transition that decision 9 of a code decides: between its two possible last bits."""
    return (code & ~1) + 1


def lsb_estimate(found, plate):
    first, last = estimate(found, plate, FIRST), estimate(found, plate, LAST)
    if not last > first:
        raise spice.SimulationFailed("the codes fall as the input rises")
    return (last - first) / (LAST - FIRST)


def trip_bounds(trips):
    """(low, high, mixed): bounds on the margin at which decision 9 trips, from (margin, bit) pairs.

    A decision that went high lies over the trip and one that went low under it; a side with no
    decision is None. Bounds that cross, as a comparator with memory can give, are swapped and
    mixed is set.
    """
    under = [margin for margin, bit in trips if not bit]
    over = [margin for margin, bit in trips if bit]
    low, high = (max(under) if under else None), (min(over) if over else None)
    if low is not None and high is not None and low > high:
        return high, low, True
    return low, high, False


def trip_targets(low, high, reach, count=2):
    """Margins for the next count probes: splitting the trip bounds, or stepping out from the known side by reach."""
    if low is not None and high is not None:
        return [low + (high - low) * k / (count + 1) for k in range(1, count + 1)]
    if low is not None:
        return [low + reach * (2 * k + 1) for k in range(count)]
    if high is not None:
        return [high - reach * (2 * k + 1) for k in range(count)]
    return [reach * (2 * k - count + 1) for k in range(count)]


def unsafe(frame, near):
    """Decisions of a frame that came within near of their threshold, or went against their margin."""
    _, code, margins = frame
    return {decision for decision, margin in enumerate(margins, 1)
            if abs(margin) < near or (margin > 0) != bool(code >> (9 - decision) & 1)}


def doubtful(frame, plan, doubt):
    """Decisions taken on long steps whose outcome can't be trusted: within doubt of balance, or against the margin."""
    return unsafe(frame, doubt) - set(plan)


def probe_plan(nearest, x, gain, near):
    """Short-step decisions of a probe at x, from the margins of the nearest frame moved by the input difference."""
    shift = gain * (x - nearest[0])
    return {9} | {decision for decision, margin in enumerate(nearest[2], 1) if abs(margin + shift) < near}


class Search:
    """Transition brackets at both ends, pass by pass, with the 8 levels measured in every pass."""

    def __init__(self, env):
        self.env = env
        self.plans = [set() for _ in LEVELS]
        self.levels = [None] * len(LEVELS)
        self.every = []
        self.tries = {FIRST: 0, LAST: 0}
        self.balance = [None] * len(SLOTS)
        self.balances = {FIRST: [], LAST: []}
        self.trips = {FIRST: [], LAST: []}
        self.passes = 0
        self.frames_run = 0

    def convert(self, requests):
        """Convert (input, plan) requests in one deck and return their frames."""
        self.passes += 1
        name = f"testmode{self.passes}"
        inputs = [x for x, _ in requests]
        plans = [plan for _, plan in requests]
        print(f"pass {self.passes}: {len(inputs)} frames, {sum(map(len, plans))} decisions on short steps", flush=True)
        spice.run(conversion_deck(self.env, inputs, plans, name), self.env["folder"], name, minutes=30)
        time, columns = spice.read_table(self.env["folder"] / f"{name}.dat", COLUMNS)
        self.frames_run += len(inputs)
        return frames(time, columns, self.env["vdd"], len(inputs))

    def find(self):
        """Brackets of both transition levels, the top-plate model and the estimated LSB.

        Every pass converts the 8 levels and then one probe in each slot of SLOTS, so that a slot
        follows the same frames in every pass. The array's steps depend on those frames, so each
        slot has a balance point of its own, which its margin measures. What the codes add is
        the margin at which decision 9 trips, and the search brackets that. A transition level
        is then a slot's balance point moved by the trip, over every slot.
        """
        probes = [(FULL_SCALE if end == LAST else -FULL_SCALE, set()) for end in SLOTS]
        while True:
            if self.passes == SEARCH_PASSES:
                raise spice.SimulationFailed(f"the search did not settle in {SEARCH_PASSES} passes")
            found = self.convert([(LEVELS[index], self.plans[index]) for index in ORDER] + probes)
            self.every += found
            plate = top_plate(found)
            lsb = lsb_estimate(self.every, plate)
            near, doubt = NEAR_LSB * plate.gain * lsb, DOUBT_LSB * plate.gain * lsb

            # Keep this pass's levels, and plan short steps for their decisions near balance
            settled = True
            for index, frame in zip(ORDER, found):
                plan = self.plans[index]
                self.levels[index] = (frame, set(plan))
                settled &= not doubtful(frame, plan, doubt)
                self.plans[index] = plan | unsafe(frame, near)

            # Balance point of every slot, and the trip of each decision 9 taken on short steps
            slots = list(zip(SLOTS, probes, found[len(ORDER):]))
            for slot, (end, (_, plan), frame) in enumerate(slots):
                self.balance[slot] = transition_level(frame, plate, end)
                if transition(frame[1]) == end:
                    self.balances[end].append(self.balance[slot])
                    if 9 in plan and not doubtful(frame, plan, doubt):
                        self.trips[end].append((frame[2][8], frame[1] & 1))

            # Probe again at each end whose trip is not bracketed closely enough
            targets, brackets = {}, {}
            for end in (FIRST, LAST):
                low, high, mixed = trip_bounds(self.trips[end])
                if low is not None and high is not None:
                    brackets[end] = (min(self.balances[end]) + low / plate.gain,
                                     max(self.balances[end]) + high / plate.gain)
                    if mixed or high - low <= BRACKET_LSB * lsb * plate.gain:
                        continue
                elif self.passes > 1:
                    self.tries[end] += 1
                reach = 0.45 * BRACKET_LSB * lsb * plate.gain * 3 ** self.tries[end]
                targets[end] = trip_targets(low, high, reach, SLOTS.count(end))
            if settled and not targets:
                return brackets, plate, lsb

            # A slot whose end is done still runs, on long steps, so that the others keep their place
            probes = []
            for slot, (end, (x, _), frame) in enumerate(slots):
                if end not in targets:
                    probes.append((x, set()))
                    continue
                position = self.balance[slot] + targets[end][SLOTS[:slot].count(end)] / plate.gain
                probes.append((position, probe_plan(frame, position, plate.gain, near)))


def main():
    env = spice.environment()
    print(f"testmode bench at {env['corner']}", flush=True)

    # Estimate the noise while the search runs: neither reads the other
    search = Search(env)
    with ThreadPoolExecutor(max_workers=1) as pool:
        estimated = pool.submit(noise.estimate, env, "test")
        brackets, plate, _ = search.find()
        sigma_uv = estimated.result()[0] * 1e6
    first, last = brackets[FIRST], brackets[LAST]
    found = [frame for frame, _ in search.levels]
    noiseless, noisy = worst_distance(found, first, last, sigma_uv * 1e-6)

    # Report levels and line
    first_level, last_level = sum(first) / 2, sum(last) / 2
    lsb = (last_level - first_level) / (LAST - FIRST)
    distance = line_distance([x for x, _, _ in found], [code for _, code, _ in found], first_level, last_level)
    print("level  input_mv  code  distance_lsb  smallest_margin_mv  short_steps")
    for n, ((x, code, margins), offset, (_, plan)) in enumerate(zip(found, distance, search.levels), 1):
        print(f"{n:5d} {x * 1e3:9.2f} {code:5d} {offset:13.4f} {min(map(abs, margins)) * 1e3:19.3f}  "
              f"{','.join(map(str, sorted(plan)))}")
    print(f"search_passes = {search.passes}")
    print(f"search_frames = {search.frames_run}")
    print(f"sampling_gain = {plate.gain:.5f}")
    print(f"noise_test_uv = {sigma_uv:.2f}")
    print(f"t_first_mv = {first_level * 1e3:.4f}")
    print(f"t_last_mv = {last_level * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    for end, name in ((FIRST, "first"), (LAST, "last")):
        spread = max(search.balances[end]) - min(search.balances[end])
        print(f"balance_spread_{name}_uv = {spread * 1e6:.2f}")
    print(f"bracket_uv = {max(first[1] - first[0], last[1] - last[0]) * 1e6:.2f}")
    print(f"inl_noiseless_lsb = {noiseless:.4f}")
    print(f"inl_lsb = {noisy:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError, KeyError) as failure:
        print(f"testmode bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
