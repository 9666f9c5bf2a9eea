"""First decision at large inputs"""

import sys

from . import spice, stimulus

INPUTS = [1.15, -1.15, -1.15, 1.15]
FRAME = 500e-9
SAMPLE_RISE = 50e-9
SAMPLE_FALL = 312e-9
CLOCK_RISE = SAMPLE_FALL + 62.5e-9
HALF_CYCLE = 62.5e-9
READ = CLOCK_RISE + HALF_CYCLE - 1e-9
DECISION_WINDOW = 30e-9


class Undecided(spice.SimulationFailed):
    """The latch outputs or the held outputs give no decision."""


def sign(out_p, out_n, cmp_p, cmp_n, vdd):
    """+1 for a positive decision, -1 for a negative one, 0 where the outputs disagree or stay undecided.

    A positive decision pulls the latch's out_p low and leaves cmp_p high; the held outputs alone
    would also show the previous frame's decision when the latch never moved.
    """
    levels = [out_p, out_n, cmp_p, cmp_n]
    if any(level != level or not -0.5 * vdd < level < 1.5 * vdd for level in levels):
        raise Undecided(f"unreadable outputs {levels!r}")
    high = [level > vdd / 2 for level in levels]
    if high == [False, True, True, False]:
        return 1
    if high == [True, False, False, True]:
        return -1
    return 0


def wrong(inputs, signs):
    """Frames whose decision is not the sign of their input; an undecided frame counts as wrong."""
    if len(inputs) != len(signs) or not inputs:
        raise ValueError("inputs and decisions differ in number or are empty")
    return sum(1 for x, decided in zip(inputs, signs) if x == 0 or decided != (1 if x > 0 else -1))


def outputs(env, suffix, time):
    """Measures of the latch and held outputs at time, named out_p, out_n, cmp_p and cmp_n with suffix."""
    latch = {side: f"xadc.xcore.{spice.comparator_node(env, side)}" for side in ("out_p", "out_n")}
    nodes = {"out_p": latch["out_p"], "out_n": latch["out_n"], "cmp_p": "cmp_p", "cmp_n": "cmp_n"}
    return [f"meas tran {name}{suffix} find v({node}) at={time:.6g}" for name, node in nodes.items()]


def deck(env):
    vdd = env["vdd"]
    frames = range(len(INPUTS))
    lines = [spice.preamble("first decision at large inputs", env), stimulus.supplies(vdd)]

    # Input through 1 kOhm a side, changed while sample is low
    points = {"p": [], "n": []}
    for k, x in enumerate(INPUTS):
        for side, level in (("p", 0.6 + x / 2), ("n", 0.6 - x / 2)):
            points[side] += [(k * FRAME + 1e-9 * (k > 0), level), ((k + 1) * FRAME - 10e-9, level)]
    for side in "pn":
        pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in points[side])
        lines.append(f"v_in{side} in{side}_drive 0 pwl({pwl})\nr_in{side} in{side}_drive vin{side} 1k\n")

    # Controls as the logic drives them: reset released as sample falls, decision 1 half a cycle later
    changes = {name: [] for name in stimulus.CONTROLS}
    for k in frames:
        start = k * FRAME
        changes["sample"] += [(start + SAMPLE_RISE, 1), (start + SAMPLE_FALL, 0)]
        changes["reset"] += [(start + SAMPLE_FALL, 0), (start + CLOCK_RISE + HALF_CYCLE, 1)]
        changes["clk_cmp"] += [(start + CLOCK_RISE, 1), (start + CLOCK_RISE + HALF_CYCLE, 0)]
    for name in stimulus.CONTROLS:
        lines.append(stimulus.control(name, changes[name], vdd, start=1 if name == "reset" else 0))
    lines.append(stimulus.adc_instance())
    lines.append("cload_p cmp_p 0 5f\ncload_n cmp_n 0 5f\n")
    lines.append(stimulus.decision_grid([(k * FRAME + CLOCK_RISE, DECISION_WINDOW) for k in frames]))

    out_p = f"xadc.xcore.{spice.comparator_node(env, 'out_p')}"
    out_n = f"xadc.xcore.{spice.comparator_node(env, 'out_n')}"
    measures = [line for k in frames for line in outputs(env, k, k * FRAME + READ)]
    stop = len(INPUTS) * FRAME
    return ("".join(lines) + f".save v(cmp_p) v(cmp_n) v({out_p}) v({out_n})\n" + spice.TRANSIENT_OPTIONS +
            f".control\ntran {spice.TRANSIENT_STEP} {stop:.6g}\n" + "\n".join(measures) + "\n.endc\n")


def main():
    env = spice.environment()
    print(f"large-input bench at {env['corner'] or 'an unnamed corner'}", flush=True)
    values = spice.measures(spice.run(deck(env), env["folder"], "large_input", minutes=20))
    signs = []
    for k, x in enumerate(INPUTS):
        levels = spice.need(values, f"out_p{k}", f"out_n{k}", f"cmp_p{k}", f"cmp_n{k}")
        signs.append(sign(*levels, env["vdd"]))
        print(f"frame {k}: input {x:+.3f} V, decision {signs[-1]:+d}, out {levels[0]:.3f} {levels[1]:.3f} V, "
              f"cmp {levels[2]:.3f} {levels[3]:.3f} V")
    print(f"wrong_decisions = {wrong(INPUTS, signs)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError) as failure:
        print(f"large-input bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
