"""Comparator offset and memory bench"""

import math
import subprocess
import sys
import threading
from pathlib import Path

from . import spice, stimulus

# Trip-point grid: 12 halvings of +-80 mV (39 uV)
RANGE = 80e-3
STEPS = 12
CELLS = 2**STEPS
CELL = 2 * RANGE / CELLS

# The first decision of every run sets the previous result on +-100 mV
FIRST_INPUT = 50e-3
SETTINGS = {"fast": 0, "low_noise": 1}
PREVIOUS = {"high": FIRST_INPUT, "low": -FIRST_INPUT}

# A search near a known trip point first cuts this many cells either side, then widens by WIDEN
GUESS_CELLS = 8
WIDEN = 4

# Each run reads the outputs after clk_cmp has fallen for the second decision
STOP = "300n"
READ_FROM = "290n"
MAX_STEP = "0.1n"

# The 0.1 ns limit alone moved a trip point by a cell at ss_cold, where a decision near balance
# takes 27 ns. With short steps through the whole evaluation of the decision under test (clk_cmp
# high from 187.5 to 250 ns) the runs decided as with a 0.025 ns limit. A 0.2 ns limit outside
# it moved a trip point of a mismatch sample.
EVALUATION = (186.5e-9, 63e-9)
MINUTES = 25


class SearchFailed(spice.SimulationFailed):
    """The trip point lies beyond the range, or a decision was not taken."""


def level(index):
    """Differential input of grid point index (0 and CELLS are the range's ends)."""
    return -RANGE + index * CELL


def decision(decided, other, vdd):
    """True for cmp_p high, False for cmp_n high, from the largest and smallest cmp_p - cmp_n after the read time.

    Neither side beyond half the supply is no decision, and a value that is not a number is no reading.
    """
    if not (math.isfinite(decided) and math.isfinite(other)) or other > decided:
        raise SearchFailed(f"unreadable outputs: largest {decided!r}, smallest {other!r}")
    if decided > vdd / 2:
        return True
    if other < -vdd / 2:
        return False
    raise SearchFailed(f"no decision: cmp_p - cmp_n stayed between {other:.3g} and {decided:.3g} V")


def search(decide, guess=None):
    """Grid cell that holds the trip point: decide(x) is True above it.

    Without a guess this is the plain bisection of the whole range. With the cell of a nearby
    trip point, the first cuts go GUESS_CELLS either side of it and widen by WIDEN until one
    decision lies on each side; the bisection then ends in the same cell, the one where the
    decisions change. A cell at either end of the range fails, since the trip may lie beyond it.
    """
    low, high = 0, CELLS

    # Bracket round the guess
    if guess is not None:
        if not 0 <= guess < CELLS:
            raise ValueError(f"guess {guess} is off the grid")
        reach = GUESS_CELLS
        while guess + 1 + reach < high:
            index = guess + 1 + reach
            if decide(level(index)):
                high = index
                break
            low = index
            reach *= WIDEN
        reach = GUESS_CELLS
        while guess - reach > low:
            index = guess - reach
            if not decide(level(index)):
                low = index
                break
            high = index
            reach *= WIDEN

    # Bisect the bracket
    while high - low > 1:
        middle = (low + high) // 2
        if decide(level(middle)):
            high = middle
        else:
            low = middle
    if low == 0 or high == CELLS:
        raise SearchFailed(f"trip point beyond {RANGE * 1e3:.0f} mV")
    return low


def trip(cell):
    """Middle of a grid cell, in volts."""
    return level(cell) + CELL / 2


def figures(trips):
    """Offsets, their difference and the memories (mV) from {(setting, previous): trip in V}."""
    offset = {name: (trips[name, "high"] + trips[name, "low"]) / 2 for name in SETTINGS}
    memory = {name: abs(trips[name, "high"] - trips[name, "low"]) for name in SETTINGS}
    return {"offset_fast_mv": offset["fast"] * 1e3, "offset_low_noise_mv": offset["low_noise"] * 1e3,
            "offset_difference_mv": abs(offset["low_noise"] - offset["fast"]) * 1e3,
            "memory_fast_mv": memory["fast"] * 1e3, "memory_low_noise_mv": memory["low_noise"] * 1e3}


def deck(env):
    """Core alone, its top plates loaded like the array's through 1 kOhm; the analysis comes through the pipe."""
    vdd = env["vdd"]
    return f"""* comparator offset by setting
.include "{env['header']}"
.include "{env['netlist']}"
vvdda vdda 0 {vdd}
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100
vcm_p cm_p 0 0.6
vfirst_p first_p cm_p pulse({FIRST_INPUT} 0 150n 0.2n 0.2n 1u 2u)
vtest_p top_p_source first_p dc 0
vcm_n cm_n 0 0.6
vfirst_n first_n cm_n pulse({-FIRST_INPUT} 0 150n 0.2n 0.2n 1u 2u)
vtest_n top_n_source first_n dc 0
rtop_p top_p_source top_p 1k
rtop_n top_n_source top_n 1k
xload_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xload_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
vclk clk_source 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n)
rclk clk_source clk_cmp 1k
vln ln_source 0 0
rln ln_source low_noise 1k
vres res_source 0 0
rres res_source residue_off 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k
rphi1 0 phi1 1k
rphi2 0 phi2 1k
xcore top_p top_n int1_p int1_n int2_p int2_n clk_cmp low_noise residue_off phi1 phi2 reset
+ cmp_p cmp_n vcm vdda 0 core
cload_p cmp_p 0 5f
cload_n cmp_n 0 5f
{stimulus.decision_grid([EVALUATION])}{spice.TRANSIENT_OPTIONS}.end
"""


class Comparator:
    """One ngspice process in pipe mode that keeps the circuit, and so its mismatch, between runs."""

    DONE = "offset_bench_done"

    def __init__(self, env, name="offset"):
        self.vdd = env["vdd"]
        self.folder = Path(env["folder"])
        (self.folder / f"{name}.sp").write_text(deck(env))
        self.log = open(self.folder / f"{name}.log", "w")
        self.runs = 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        # Kill a hung process so that the read below ends and the bench fails
        self.timer = threading.Timer(MINUTES * 60, self.process.kill)
        self.timer.daemon = True
        self.timer.start()
        try:
            self.command("echo loaded")
        except spice.SimulationFailed:
            self.close()
            raise

    def command(self, text):
        """Send commands and return what ngspice printed for them; an error fails."""
        try:
            self.process.stdin.write(f"{text}\necho {self.DONE}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise spice.SimulationFailed("ngspice stopped; see its log") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.DONE:
                output = "".join(lines)
                if fatal := spice.FATAL.search(output):
                    raise spice.SimulationFailed(f"ngspice printed '{fatal.group(0).strip()}'; see {self.log.name}")
                return output
            lines.append(line)
        raise spice.SimulationFailed(f"ngspice stopped or took over {MINUTES} minutes; see {self.log.name}")

    def setting(self, name, previous):
        level_value = SETTINGS[name] * self.vdd
        first = PREVIOUS[previous]
        self.command(f"alter vln dc = {level_value}\n"
                     f"alter @vfirst_p[pulse] = [ {first} 0 150n 0.2n 0.2n 1u 2u ]\n"
                     f"alter @vfirst_n[pulse] = [ {-first} 0 150n 0.2n 0.2n 1u 2u ]")

    def decide(self, x):
        """True when the comparator puts cmp_p high for a differential input x."""
        self.runs += 1
        output = self.command(f"alter vtest_p dc = {x / 2:.12g}\nalter vtest_n dc = {-x / 2:.12g}\n"
                              f"save v(cmp_p) v(cmp_n)\ntran 0.1n {STOP} 0 {MAX_STEP}\n"
                              f"let later = time gt {READ_FROM}\nlet difference = v(cmp_p) - v(cmp_n)\n"
                              f"let decided = vecmax(later*difference)\n"
                              f"let other = vecmin(later*difference + (1 - later)*{self.vdd})\n"
                              "print decided other\ndestroy all")
        values = spice.measures(output)
        decided, other = spice.need(values, "decided", "other")
        high = decision(decided, other, self.vdd)
        print(f"  {x * 1e3:9.4f} mV: {'high' if high else 'low'}", flush=True)
        return high

    def close(self):
        self.timer.cancel()
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.process.wait()
        self.log.close()


def main():
    env = spice.environment()
    where = env["corner"] + (f", sample {env['seed']}" if env["seed"] else "")
    print(f"offset bench at {where}", flush=True)
    comparator = Comparator(env)
    try:
        cells = {}
        order = [("fast", "high", None), ("fast", "low", ("fast", "high")),
                 ("low_noise", "high", ("fast", "high")), ("low_noise", "low", ("low_noise", "high"))]
        for name, previous, near in order:
            print(f"{name} setting after a decision {previous}:", flush=True)
            comparator.setting(name, previous)
            cells[name, previous] = search(comparator.decide, cells[near] if near else None)
    finally:
        comparator.close()

    trips = {key: trip(cell) for key, cell in cells.items()}
    print(f"runs = {comparator.runs}")
    for (name, previous), value in trips.items():
        print(f"trip_{name}_after_{previous}_mv = {value * 1e3:.5f}")
    for name, value in figures(trips).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
