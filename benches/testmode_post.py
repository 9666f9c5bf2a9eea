"""Post step of the test-mode bench: codes of the 8 DC levels and their distance from the endpoint line."""

import os
import sys
from pathlib import Path

import numpy as np

from . import converter, spice

LEVELS = 8
COLUMNS = ["sample", "dvalid", "residue_off", "inp", "inn"] + [f"dout_{k}" for k in range(8, -1, -1)]
HALF_CYCLE = 62.5e-9


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    time, values = np.asarray(time), np.asarray(values) - level
    above = values > 0
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def at(time, values, when):
    return float(np.interp(when, time, values))


def frames(time, columns, vdd):
    """(input, code) of every complete frame, checking that test mode held and the input was steady."""
    half = vdd / 2
    falls = crossings(time, columns["sample"], half, rising=False)
    rises = crossings(time, columns["sample"], half, rising=True)
    valid = crossings(time, columns["dvalid"], half, rising=True)
    if len(falls) < LEVELS or len(valid) < LEVELS or len(rises) < LEVELS:
        raise spice.SimulationFailed(f"found {len(falls)} samples and {len(valid)} codes, not {LEVELS}")
    found = []
    for n in range(LEVELS):
        if not rises[n] < falls[n] < valid[n]:
            raise spice.SimulationFailed(f"frame {n + 1}: sample and dvalid are out of order")
        start, end = (at(time, np.subtract(columns["inp"], columns["inn"]), t) for t in (rises[n], falls[n]))
        if abs(end - start) > 1e-6:
            raise spice.SimulationFailed(f"frame {n + 1}: the input moved while it was sampled")
        if at(time, columns["residue_off"], falls[n]) < half:
            raise spice.SimulationFailed(f"frame {n + 1}: residue_off was low, so test mode did not hold")
        levels = [at(time, columns[f"dout_{k}"], valid[n] + HALF_CYCLE) for k in range(9)]
        found.append((end, converter.decode(levels, vdd)))
    return found


def endpoint_distance(inputs, codes):
    """Distance of each code from the straight line through the first and last (input, code)."""
    inputs, codes = np.asarray(inputs, dtype=float), np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise ValueError("needs at least 3 levels, as many codes as inputs")
    if inputs[-1] == inputs[0] or codes[-1] == codes[0]:
        raise ValueError("the end levels give no line")
    line = codes[0] + (codes[-1] - codes[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return codes - line


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'testmode.dat'}", flush=True)
    time, columns = spice.read_table(folder / "testmode.dat", COLUMNS)
    found = frames(time, columns, vdd)
    inputs, codes = zip(*found)
    distance = endpoint_distance(inputs, codes)
    print("level  input_mv  code  from_line_lsb")
    for n, (x, code, error) in enumerate(zip(inputs, codes, distance), 1):
        print(f"{n:5d} {x * 1e3:9.2f} {code:5d} {error:+8.3f}")
    print(f"inl_lsb = {np.max(np.abs(distance)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError, KeyError) as failure:
        print(f"testmode post failed: {failure}", file=sys.stderr)
        sys.exit(1)
