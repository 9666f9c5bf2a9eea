"""Second decision after a large first one"""

import sys

from . import spice, stimulus
from .large_input import Undecided, outputs, sign, wrong

# (input at the pins, int1 and int2 differential), all in V. Capacitor 8 leaves about 17 mV and
# 122 mV at the top plates after the first two inputs; the integrators lean the other way.
CASES = [(-0.656, 0.78e-3, 0.10e-3), (0.656, -0.78e-3, -0.10e-3),
         (-0.772, 4.0e-3, 0.8e-3), (0.772, -4.0e-3, -0.8e-3)]
VCM = 0.6
SAMPLE_RISE = 50e-9
SAMPLE_FALL = 312e-9
HALF_CYCLE = 62.5e-9
FIRST = SAMPLE_FALL + HALF_CYCLE
SECOND = FIRST + 2 * HALF_CYCLE
DECISION_WINDOW = 30e-9
STOP = SECOND + 2 * HALF_CYCLE


def capacitor_8(x):
    """The lines that move capacitor 8 after decision 1 on x: the lower top plate goes up."""
    return ("up_p_8", "dn_n_8") if x < 0 else ("dn_p_8", "up_n_8")


def initial_levels(int1, int2):
    """Single-ended levels of the integrating nodes for the given differences, around vcm."""
    return {"int1_p": VCM + int1 / 2, "int1_n": VCM - int1 / 2, "int2_p": VCM + int2 / 2, "int2_n": VCM - int2 / 2}


def deck(env, x, int1, int2):
    vdd = env["vdd"]
    lines = [spice.preamble("second decision after a large first one", env), stimulus.supplies(vdd)]
    for side, level in (("p", 0.6 + x / 2), ("n", 0.6 - x / 2)):
        lines.append(f"v_in{side} in{side}_drive 0 {level:.6g}\nr_in{side} in{side}_drive vin{side} 1k\n")

    # Integrator reset low throughout, so int1 and int2 hold their initial levels
    changes = {name: [] for name in stimulus.CONTROLS}
    changes["sample"] = [(SAMPLE_RISE, 1), (SAMPLE_FALL, 0)]
    changes["clk_cmp"] = [(FIRST, 1), (FIRST + HALF_CYCLE, 0), (SECOND, 1), (SECOND + HALF_CYCLE, 0)]
    for name in capacitor_8(x):
        changes[name] = [(FIRST + HALF_CYCLE, 1)]
    for name in stimulus.CONTROLS:
        lines.append(stimulus.control(name, changes[name], vdd))
    lines.append(stimulus.adc_instance())
    lines.append("cload_p cmp_p 0 5f\ncload_n cmp_n 0 5f\n")
    lines.append(".ic " + " ".join(f"v(xadc.{node})={level:.9g}" for node, level in initial_levels(int1, int2).items())
                 + "\n")
    lines.append(stimulus.decision_grid([(FIRST, DECISION_WINDOW), (SECOND, DECISION_WINDOW)]))

    out_p = f"xadc.xcore.{spice.comparator_node(env, 'out_p')}"
    out_n = f"xadc.xcore.{spice.comparator_node(env, 'out_n')}"
    measures = [line for k, start in enumerate((FIRST, SECOND), 1) for line in outputs(env, k, start + HALF_CYCLE - 1e-9)]
    measures += [f"meas tran top_{side}2 find v(xadc.top_{side}) at={SECOND - 1e-9:.6g}" for side in "pn"]
    return ("".join(lines) + f".save v(cmp_p) v(cmp_n) v({out_p}) v({out_n}) v(xadc.top_p) v(xadc.top_n)\n"
            + spice.TRANSIENT_OPTIONS + f".control\ntran {spice.TRANSIENT_STEP} {STOP:.6g}\n"
            + "\n".join(measures) + "\n.endc\n")


def main():
    env = spice.environment()
    print(f"second-decision bench at {env['corner'] or 'an unnamed corner'}", flush=True)
    inputs, signs = [], []
    for n, (x, int1, int2) in enumerate(CASES):
        values = spice.measures(spice.run(deck(env, x, int1, int2), env["folder"], f"second_decision{n}", minutes=10))
        for k in (1, 2):
            levels = spice.need(values, f"out_p{k}", f"out_n{k}", f"cmp_p{k}", f"cmp_n{k}")
            inputs.append(x)
            signs.append(sign(*levels, env["vdd"]))
            print(f"case {n}: input {x:+.3f} V, int1 {int1 * 1e3:+.2f} mV, int2 {int2 * 1e3:+.2f} mV, "
                  f"decision {k} {signs[-1]:+d}, out {levels[0]:.3f} {levels[1]:.3f} V, "
                  f"cmp {levels[2]:.3f} {levels[3]:.3f} V")
        top_p, top_n = spice.need(values, "top_p2", "top_n2")
        top = top_p - top_n
        print(f"case {n}: top plates before decision 2 {top * 1e3:+.2f} mV")
        if top * x <= 0:
            raise spice.SimulationFailed(f"case {n}: the top plates before decision 2 do not keep the input's sign")
    print(f"wrong_decisions = {wrong(inputs, signs)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, Undecided, ValueError) as failure:
        print(f"second-decision bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
