"""Model bench: the integrator's state matrix on the core with both array halves as load.

Prints the fitted NTF zeros (eigenvalues of the state matrix) and, at each corner, the pole radius
that the comparator's measured low-noise weights give with it.
"""

import sys

from model import statefit

from . import characterise, spice


def main():
    env = spice.environment()
    where = env["corner"] + (f", sample {env['seed']}" if env["seed"] else "")
    print(f"model bench at {where}", flush=True)
    matrix, gain, constant = characterise.integrator(env)
    low, high, imag = statefit.zeros(matrix)
    print("state matrix [v1, v2]:")
    for row in matrix:
        print(f"  {row[0]: .6f} {row[1]: .6f}")
    print(f"input vector: {gain[0]:.6f} {gain[1]:.6f}; constant (mV): {constant[0] * 1e3:.4f} {constant[1] * 1e3:.4f}")
    print(f"zero_low = {low:.6f}\nzero_high = {high:.6f}\nzero_imag = {imag:.6g}", flush=True)

    # The pole radius needs the comparator's weights, a 10-minute trip-point search, so the
    # mismatch samples (which judge only the zeros) leave it out
    if env["seed"]:
        print("mismatch sample: weights and pole radius not measured")
        return
    (weights,) = characterise.comparator(env, settings=(True,))
    print(f"a = {weights.a:.5f}\nb = {weights.b:.5f}\noffset_mv = {weights.offset * 1e3:.5f}")
    print(f"pole_radius = {statefit.pole_radius(matrix, gain, weights.a, weights.b):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
