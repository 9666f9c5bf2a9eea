"""Noise bench: the comparator's noise referred to the signal pair, a .noise estimate."""

import math
import sys

import numpy as np

from . import spice

VIN = 0.5e-3
CYCLE = 125e-9
MEASURED = 2
# A node has started when it has moved by this fraction of vdda from its level at its stage's edge
START = 0.01
# The latch takes over when the common mode of out has fallen by this fraction of vdda
HANDOVER = 0.05
# The regeneration's time constant is read while the output difference grows from 4 to 16 times
# its value at hand-over
GROWTH = (4.0, 16.0)
ADMITTANCE_FREQUENCY = 1e8
SETTINGS = {"low_noise": {"low_noise": 1, "residue_off": 0},
            "fast": {"low_noise": 0, "residue_off": 0},
            "test": {"low_noise": 0, "residue_off": 1}}
PAIRS = {"x": ("x_p", "x_n"), "d": ("d_p", "d_n"), "e": ("e_p", "e_n"), "out": ("out_p", "out_n")}
EXTRA = {"x": ("x_ln_p", "x_ln_n"), "d": ("d_ln_p", "d_ln_n"), "e": ("e_ln_p", "e_ln_n")}
HELD = ["tail", "s2"]
EDGES = ["late"]
SIGNS = {"plus": 1, "minus": -1}
SUPPLIES = ("vvdda vdda 0 {vdd}\nvvref vref_source 0 1.2\nrvref vref_source vref 100\n"
            "vvcm vcm_source 0 0.6\nrvcm vcm_source vcm 100\n")
LOAD = ("xdac_p top_p vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdda 0 cdac\n"
        "xdac_n top_n vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdda 0 cdac\n")
FREQUENCIES = "dec 60 1k 1t"
CAPACITANCE_FREQUENCY = 1e6
BOLTZMANN = 1.380649e-23


def inner(env, instance, node):
    """Name of a comparator node seen from outside instance, as the netlist at hand spells it."""
    return f"{instance}.{spice.comparator_node(env, node)}"


def control(name, level, vdd):
    return f"v_{name} {name}_source 0 {level * vdd:.4g}\nr_{name} {name}_source {name} 1k\n"


def vectors(env):
    names = ([node for pair in PAIRS.values() for node in pair] + [n for pair in EXTRA.values() for n in pair]
             + HELD + EDGES)
    return names, [f"v({inner(env, 'xcore', node)})" for node in names]


def transient_deck(env, setting, sign):
    """Three decisions at sign * VIN with the integrator held at vcm and both array halves as load."""
    vdd, levels = env["vdd"], SETTINGS[setting]
    _, saves = vectors(env)
    saves = " ".join(["v(clk_cmp)"] + saves)
    name = f"transient_{setting}_{sign}"
    vin = SIGNS[sign] * VIN
    return (spice.preamble(f"comparator noise, {setting} setting, transient at {vin * 1e3:+.1f} mV", env)
            + SUPPLIES.format(vdd=vdd)
            + f"vtop_p top_p_source 0 {0.6 + vin / 2:.7g}\nvtop_n top_n_source 0 {0.6 - vin / 2:.7g}\n"
            "rtop_p top_p_source top_p 1k\nrtop_n top_n_source top_n 1k\n"
            f"vclk clk_source 0 pulse(0 {vdd} {CYCLE / 2:.6g} 0.2n 0.2n {CYCLE / 2 - 0.2e-9:.6g} {CYCLE:.6g})\n"
            "rclk clk_source clk_cmp 1k\n"
            + control("low_noise", levels["low_noise"], vdd) + control("residue_off", levels["residue_off"], vdd)
            + control("reset", 1, vdd) + "rphi1 0 phi1 1k\nrphi2 0 phi2 1k\n" + LOAD
            + "xcore top_p top_n int1_p int1_n int2_p int2_n clk_cmp low_noise residue_off phi1 phi2 reset\n"
            "+ cmp_p cmp_n vcm vdda 0 core\ncload_p cmp_p 0 5f\ncload_n cmp_n 0 5f\n"
            + spice.TRANSIENT_OPTIONS
            + f".control\nsave {saves}\ntran 0.05n {(MEASURED + 1.5) * CYCLE:.6g} 0 0.05n\nlinearize\n"
            + f"wrdata {name}.dat {saves}\n.endc\n")


def first_crossing(time, values, level, start, rising=True):
    """First time at or after start at which values cross level in the given direction, interpolated, or None."""
    time, values = np.asarray(time), np.asarray(values) - level
    above = values > 0
    edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    crossings = time[edges] - values[edges] * (time[edges + 1] - time[edges]) / (values[edges + 1] - values[edges])
    crossings = crossings[crossings >= start]
    return float(crossings[0]) if crossings.size else None


def stage_marks(time, waves, vdd, start):
    """Edges of the decision whose clk_cmp rises at start.

    Each stage is bounded by its controlling edges: x from clk_cmp to late, the second stage
    from late, and the latch's input pair from late, each from the moment its own node has
    moved by START vdda from its level at that edge, to the hand-over, where the common mode
    of out has fallen by HANDOVER vdda from its level at late.
    """
    common = {name: (np.asarray(waves[a]) + np.asarray(waves[b])) / 2 for name, (a, b) in PAIRS.items()}

    def moved(name, edge, fraction, rising):
        level = at(time, common[name], edge) + (fraction if rising else -fraction) * vdd
        return first_crossing(time, common[name], level, edge, rising)

    late = first_crossing(time, waves["late"], vdd / 2, start)
    if late is None:
        raise spice.SimulationFailed(f"late did not rise after {start * 1e9:.2f} ns")
    marks = {"start": start, "x": moved("x", start, START, True), "late": late,
             "d": moved("d", late, START, True), "e": moved("e", late, START, False),
             "handover": moved("out", late, HANDOVER, False)}
    missing = [name for name, value in marks.items() if value is None]
    if missing:
        raise spice.SimulationFailed(f"no {', '.join(missing)} edge found after {start * 1e9:.2f} ns")

    # Before d moves, e integrates no difference from the second stage
    marks["e"] = max(marks["e"], marks["d"])
    order = [marks[name] for name in ("start", "x", "late", "d", "e", "handover")]
    if not (all(later >= earlier for earlier, later in zip(order, order[1:])) and order[1] < order[2]
            and order[4] < order[5]):
        raise spice.SimulationFailed("the decision's edges are out of order: "
                                     + ", ".join(f"{name} {marks[name] * 1e9:.3f} ns" for name in marks))
    return marks


def agreed_marks(first, second, tolerance=0.05):
    """Mean of two runs' marks, which must agree within tolerance of the decision's length."""
    span = max(first["handover"] - first["start"], second["handover"] - second["start"])
    apart = {name: abs(first[name] - second[name]) for name in first}
    if set(first) != set(second) or max(apart.values()) > tolerance * span:
        raise spice.SimulationFailed("the two inputs' decisions run apart: "
                                     + ", ".join(f"{name} {value * 1e9:.3f} ns" for name, value in apart.items()))
    return {name: (first[name] + second[name]) / 2 for name in first}


def paired_difference(plus, minus, pair, grid, vin=VIN):
    """Gain from the signal pair to a node pair's difference at each time of grid.

    plus and minus are (time, waves) of the runs at +vin and -vin. Their difference over 2 vin
    cancels whatever the stage adds of its own.
    """
    grid = np.atleast_1d(np.asarray(grid, dtype=float))
    if not (np.all(np.isfinite(grid)) and vin > 0):
        raise ValueError(f"needs finite times and a positive input, not {vin}")

    def difference(run):
        time, waves = run
        if not (np.all(np.diff(time) > 0) and time[0] <= grid.min() and time[-1] >= grid.max()):
            raise ValueError("the runs must rise in time and cover the times asked for")
        p, n = PAIRS[pair]
        for node in (p, n):
            if len(waves[node]) != len(time) or not np.all(np.isfinite(waves[node])):
                raise ValueError(f"{node} is not a finite wave on the time grid")
        return np.interp(grid, time, waves[p]) - np.interp(grid, time, waves[n])
    return (difference(plus) - difference(minus)) / (2 * vin)


def paired_gain(plus, minus, pair, start, end, vin=VIN):
    """Gain from the signal pair to a node pair's difference, averaged from start to end."""
    if not (math.isfinite(start) and math.isfinite(end) and end >= start):
        raise ValueError(f"needs start <= end, not {start}, {end}")
    return float(np.mean(paired_difference(plus, minus, pair, np.linspace(start, end, 201), vin)))


def gain_window(plus, minus, pair, middle, end, step=0.25e-9):
    """Gain at end over its rate at middle: the window over which a stage held at middle would
    integrate as much as the transient did."""
    early, late, final = paired_difference(plus, minus, pair, [middle - step, middle + step, end])
    rate = (late - early) / (2 * step)
    if not (rate * final > 0):
        raise ValueError(f"the gain to {pair} does not grow towards its final value at the middle")
    return float(final / rate)


def regeneration(time, gain, handover, growth=GROWTH):
    """Time constant of the regeneration and the gain at hand-over that its growth extrapolates to.

    gain is the gain to the output difference at each time. Where the latch still takes in its
    input stage after hand-over, the extrapolated gain is larger than the one read there.
    """
    time, gain = np.asarray(time, dtype=float), np.abs(np.asarray(gain, dtype=float))
    if time.shape != gain.shape or not (np.all(np.diff(time) > 0) and np.all(np.isfinite(gain))):
        raise ValueError("needs a rising time grid with one finite gain for each point")
    first = float(np.interp(handover, time, gain))
    if not first > 0:
        raise ValueError(f"no output difference at hand-over ({first})")
    low, high = (first_crossing(time, gain, factor * first, handover) for factor in growth)
    if low is None or high is None or high <= low:
        raise spice.SimulationFailed(f"the output difference did not grow {growth[1]:g} times after hand-over")
    constant = (high - low) / math.log(growth[1] / growth[0])
    return constant, growth[0] * first * math.exp(-(low - handover) / constant)


def effective_window(own, next_stage):
    """Length of the ideal integration whose noise bandwidth equals that of a stage read out by the next.

    A stage integrates for own, then the next stage integrates its output for next_stage, so
    noise charge that arrives earlier counts in full and later charge counts less. For white
    noise the weights give (own + next/2)^2 / (own + next/3).
    """
    if own < 0 or next_stage < 0 or own + next_stage <= 0:
        raise ValueError("integration windows must be positive")
    return (own + next_stage / 2) ** 2 / (own + next_stage / 3)


def first_stage_window(window, at_late, after):
    """Window of x, lengthened by the growth of its gain after late where x still integrates.

    The timer freezes x, but the common sources can go on feeding it. The noise of that charge
    is taken to scale with its signal, so the window grows in proportion to the gain.
    """
    if not (window > 0 and at_late > 0 and after > 0 and all(map(math.isfinite, (window, at_late, after)))):
        raise ValueError(f"needs a positive window and gains, not {window}, {at_late}, {after}")
    return window * max(1.0, after / at_late)


def windowed_rms(frequency, density, window):
    """rms of a noise density (V/sqrt(Hz), one-sided) seen by an integration of length window."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 10 or not np.all(np.diff(frequency) > 0):
        raise ValueError("needs a rising frequency grid with one density for each point")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or window <= 0:
        raise ValueError("densities must be finite and non-negative, and the window positive")
    argument = np.pi * frequency * window
    weight = np.sinc(argument / np.pi) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def regeneration_rms(frequency, density, capacitance, conductance):
    """rms output difference, referred to the hand-over, of a latch that regenerates with C/G.

    density is the differential noise current into the held outputs (A/sqrt(Hz), one-sided).
    Current that arrives s after the hand-over counts as exp(-s G / C) / C of initial difference.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 10 or not np.all(np.diff(frequency) > 0):
        raise ValueError("needs a rising frequency grid with one density for each point")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("densities must be finite and non-negative")
    if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(conductance) and conductance > 0):
        raise ValueError(f"the latch must regenerate: C {capacitance} F, G {conductance} S")
    constant = capacitance / conductance
    weight = (constant / capacitance) ** 2 / (1 + (2 * np.pi * frequency * constant) ** 2)
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def hold_lines(env, setting, vdd, clock):
    """A second core, noiseless inputs at vcm, clocked as given (1 evaluate, 0 reset), for .noise."""
    levels = SETTINGS[setting]
    return (f"vhcm hold_cm 0 0.6\nvhclk hold_clk 0 {clock * vdd:.4g}\n"
            f"vhln hold_ln 0 {levels['low_noise'] * vdd:.4g}\nvhres hold_res 0 {levels['residue_off'] * vdd:.4g}\n"
            "xhold hold_top_p hold_top_n hold_cm hold_cm hold_cm hold_cm hold_clk hold_ln hold_res 0 0 0\n"
            "+ hold_cmp_p hold_cmp_n hold_cm vdda 0 core\n")


def current_output(env, setting, pair, level):
    """Ammeters that hold a node pair (and its low-noise extension) at level, and v(out) = i_p - i_n."""
    low_noise = SETTINGS[setting]["low_noise"]
    lines, terms = [], []
    for side, sign in (("p", 1), ("n", -1)):
        node = PAIRS[pair][0 if side == "p" else 1]
        lines.append(f"vh_{node} hold_{node} 0 dc {level[node]:.6g} ac 0")
        members = [node] + ([EXTRA[pair][0 if side == "p" else 1]] if low_noise and pair in EXTRA else [])
        for member in members:
            lines.append(f"vam_{member} hold_{node} {inner(env, 'xhold', member)} 0")
            terms.append((f"vam_{member}", sign))
    chain = ""
    for index, (source, sign) in enumerate(terms):
        top = "out" if index == 0 else f"out_{index}"
        bottom = "0" if index == len(terms) - 1 else f"out_{index + 1}"
        chain += f"hout_{index} {top} {bottom} {source} {sign}\n"
    return "\n".join(lines) + "\n" + chain


def noise_deck(env, setting, stage, level):
    """.noise of one stage held at the middle of its integration, input-referred to the stage's input.

    Stage x: the pairs into x, input the signal pair, with the low-noise timer not yet run
    out. Stage d: the pair on x into d, input x, with the timer run out.
    Stage e: the latch's input pair into e, input d. Nodes downstream of the output are held
    so that the latch can't decide; nodes upstream of the input are held by the input sources.
    """
    vdd = env["vdd"]
    held = [f"vh_tail {inner(env, 'xhold', 'tail')} 0 {level['tail']:.6g}",
            f"vh_out_p {inner(env, 'xhold', 'out_p')} 0 {vdd}", f"vh_out_n {inner(env, 'xhold', 'out_n')} 0 {vdd}",
            f"vh_ramp {inner(env, 'xhold', 'ramp')} 0 {vdd if stage == 'x' else 0}"]
    if stage == "x":
        inputs = ("vdiff hold_top_p_source hold_cm dc 0 ac 1\nrh_p hold_top_p_source hold_top_p 1k noisy=0\n"
                  "rh_n hold_cm hold_top_n 1k noisy=0\n")
    else:
        source = "x" if stage == "d" else "d"
        p, n = PAIRS[source]
        inputs = ("rh_p hold_cm hold_top_p 1k noisy=0\nrh_n hold_cm hold_top_n 1k noisy=0\n"
                  f"vs_{p} hold_in_{p} 0 {level[p]:.6g}\nvdiff {inner(env, 'xhold', p)} hold_in_{p} dc 0 ac 1\n"
                  f"vs_{n} {inner(env, 'xhold', n)} 0 {level[n]:.6g}\n")
    return (spice.preamble(f"comparator noise, {setting} setting, stage {stage}", env) + SUPPLIES.format(vdd=vdd)
            + hold_lines(env, setting, vdd, 1) + inputs + "\n".join(held) + "\n"
            + current_output(env, setting, stage, level)
            + f".control\nnoise v(out) vdiff {FREQUENCIES}\nsetplot noise1\n"
            + f"wrdata noise_{setting}_{stage}.dat inoise_spectrum\n.endc\n")


def latch_deck(env, setting, level):
    """.noise of the latch at hand-over, then its differential admittance at out.

    d, e and out are held at their hand-over levels and the output is the differential current
    into out, so the latch's input pair is left to stage e. vdiff only completes the .noise line.
    """
    vdd, frequency = env["vdd"], ADMITTANCE_FREQUENCY
    held = [f"vh_tail {inner(env, 'xhold', 'tail')} 0 {level['tail']:.6g}",
            f"vh_ramp {inner(env, 'xhold', 'ramp')} 0 0",
            f"vh_e_p {inner(env, 'xhold', 'e_p')} 0 {level['e_p']:.6g}",
            f"vh_e_n {inner(env, 'xhold', 'e_n')} 0 {level['e_n']:.6g}",
            f"vs_d_p hold_in_d_p 0 {level['d_p']:.6g}", f"vdiff {inner(env, 'xhold', 'd_p')} hold_in_d_p dc 0 ac 1",
            f"vs_d_n {inner(env, 'xhold', 'd_n')} 0 {level['d_n']:.6g}"]
    return (spice.preamble(f"comparator noise, {setting} setting, latch", env) + SUPPLIES.format(vdd=vdd)
            + hold_lines(env, setting, vdd, 1)
            + "rh_p hold_cm hold_top_p 1k noisy=0\nrh_n hold_cm hold_top_n 1k noisy=0\n"
            + "\n".join(held) + "\n" + current_output(env, setting, "out", level)
            + f".control\nnoise v(out) vdiff {FREQUENCIES}\nsetplot noise1\n"
            + f"wrdata latch_{setting}.dat onoise_spectrum\n"
            + f"alter vh_out_p ac = 0.5\nalter vh_out_n ac = -0.5\nac lin 1 {frequency:.6g} {frequency:.6g}\n"
            + f"let g_latch = -real(v(out))\nlet c_latch = imag(v(out))/(2*pi*{frequency:.6g})\n"
            + "print g_latch c_latch\n.endc\n")


def reset_deck(env, setting):
    """Capacitance of every integrating node in reset, from its current at 1 MHz.

    Each node is driven through a 0 V source with 1 V ac, one at a time. The reset kT/C is that
    of the whole node, low-noise capacitance included, since the switch that joins it settles in
    picoseconds.
    """
    vdd = env["vdd"]
    sources, runs = "", ""
    for pair in ("x", "d", "e"):
        for node in PAIRS[pair]:
            sources += f"vc_{node} {inner(env, 'xhold', node)} hold_c_{node} dc 0 ac 0\n"
    for pair in ("x", "d", "e"):
        for node in PAIRS[pair]:
            runs += (f"alter vc_{node} ac = 1\nac lin 1 {CAPACITANCE_FREQUENCY:.6g} {CAPACITANCE_FREQUENCY:.6g}\n"
                     f"let c_{node} = -imag(i(vc_{node}))/(2*pi*{CAPACITANCE_FREQUENCY:.6g})\nprint c_{node}\n"
                     f"alter vc_{node} ac = 0\n")
    holds = ""
    for pair in ("x", "d", "e"):
        for node in PAIRS[pair]:
            holds += f"vh_{node} hold_c_{node} 0 {vdd if pair == 'e' else 0}\n"
    return (spice.preamble(f"comparator noise, {setting} setting, reset capacitance", env) + SUPPLIES.format(vdd=vdd)
            + hold_lines(env, setting, vdd, 0)
            + "rh_p hold_cm hold_top_p 1k noisy=0\nrh_n hold_cm hold_top_n 1k noisy=0\n" + sources + holds
            + f".control\n{runs}.endc\n")


def reset_noise(capacitances, temperature):
    """Differential kT/C of a node pair whose sides have the given capacitances (F) at temperature (C)."""
    if len(capacitances) != 2 or not all(math.isfinite(c) and c > 0 for c in capacitances):
        raise ValueError(f"needs two positive capacitances, not {capacitances}")
    kt = BOLTZMANN * (temperature + 273.15)
    return math.sqrt(sum(kt / c for c in capacitances))


def read_spectrum(path):
    frequency, columns = spice.read_table(path, ["density"])
    return np.asarray(frequency), np.asarray(columns["density"])


def at(time, values, when):
    return float(np.interp(when, time, values))


def decision(env, setting, sign):
    """Waveforms and marks of the measured decision at an input of sign VIN."""
    vdd, folder = env["vdd"], env["folder"]
    names, _ = vectors(env)
    name = f"transient_{setting}_{sign}"
    spice.run(transient_deck(env, setting, sign), folder, name)
    time, columns = spice.read_table(folder / f"{name}.dat", ["clk_cmp"] + names)
    time = np.asarray(time)
    waves = {node: np.asarray(values) for node, values in columns.items()}
    start = first_crossing(time, waves["clk_cmp"], vdd / 2, MEASURED * CYCLE)
    if start is None:
        raise spice.SimulationFailed(f"{name}: clk_cmp did not rise for the measured decision")
    return (time, waves), stage_marks(time, waves, vdd, start)


def estimate(env, setting):
    """Every term of the comparator's noise in one setting, referred to the signal pair (V rms)."""
    folder = env["folder"]
    names, _ = vectors(env)
    runs, marks = {}, {}
    for sign in SIGNS:
        runs[sign], marks[sign] = decision(env, setting, sign)
    mark = agreed_marks(marks["plus"], marks["minus"])
    plus, minus = runs["plus"], runs["minus"]

    # Gains of what the next stage reads: x over the second stage, d over the latch's input pair,
    # and e at hand-over
    gains = {"x_late": -paired_gain(plus, minus, "x", mark["late"], mark["late"]),
             "x": -paired_gain(plus, minus, "x", mark["d"], mark["handover"]),
             "d": paired_gain(plus, minus, "d", mark["e"], mark["handover"]),
             "e": -paired_gain(plus, minus, "e", mark["handover"], mark["handover"])}
    if not all(math.isfinite(g) and g > 0 for g in gains.values()):
        raise spice.SimulationFailed(f"the stage gains have the wrong sign or are not finite: {gains}")

    # Windows from the edges
    windows = {"x": mark["late"] - mark["x"], "d": mark["e"] - mark["d"], "e": mark["handover"] - mark["e"]}
    # Cross-check of the x window from the growth of its gain
    check = gain_window(plus, minus, "x", (mark["x"] + mark["late"]) / 2, mark["late"])
    effective = {"x": first_stage_window(windows["x"], gains["x_late"], gains["x"]),
                 "d": effective_window(windows["d"], windows["e"]), "e": windows["e"]}

    def level(when):
        return {node: (at(plus[0], plus[1][node], when) + at(minus[0], minus[1][node], when)) / 2 for node in names}

    terms = {}
    middle = {"x": (mark["x"] + mark["late"]) / 2, "d": (mark["d"] + mark["handover"]) / 2,
              "e": (mark["e"] + mark["handover"]) / 2}
    referral = {"x": 1.0, "d": gains["x"], "e": gains["d"]}
    for stage in ("x", "d", "e"):
        spice.run(noise_deck(env, setting, stage, level(middle[stage])), folder, f"noise_{setting}_{stage}")
        frequency, density = read_spectrum(folder / f"noise_{setting}_{stage}.dat")
        terms[f"stage_{stage}"] = windowed_rms(frequency, density, effective[stage]) / referral[stage]

    # Regeneration, with the time constant of the runs and referred through out at hand-over.
    # The held latch regenerates more slowly than the runs, since its e nodes can't follow out.
    grid = plus[0][(plus[0] >= mark["handover"] - 1e-9) & (plus[0] <= mark["handover"] + 10e-9)]
    constant, gains["out"] = regeneration(grid, paired_difference(plus, minus, "out", grid), mark["handover"])
    if paired_gain(plus, minus, "out", mark["handover"], mark["handover"]) >= 0:
        raise spice.SimulationFailed("out_p does not fall first for a positive input")
    found = spice.measures(spice.run(latch_deck(env, setting, level(mark["handover"])), folder, f"latch_{setting}"))
    conductance, capacitance_out = spice.need(found, "g_latch", "c_latch")
    frequency, density = read_spectrum(folder / f"latch_{setting}.dat")
    terms["latch"] = regeneration_rms(frequency, density, capacitance_out, capacitance_out / constant) / gains["out"]

    found = spice.measures(spice.run(reset_deck(env, setting), folder, f"reset_{setting}"))
    capacitance = {}
    for pair in ("x", "d", "e"):
        capacitance[pair] = spice.need(found, *[f"c_{node}" for node in PAIRS[pair]])
        terms[f"reset_{pair}"] = reset_noise(capacitance[pair], env["temp"]) / gains[pair]
    capacitance["out"] = [capacitance_out]
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    details = {"windows": windows, "effective": effective, "gains": gains, "capacitance": capacitance,
               "conductance": conductance, "constant": constant, "marks": mark, "check": check}
    return total, terms, details


LABELS = {"low_noise": "noise_uv", "fast": "noise_fast_uv", "test": "noise_test_uv"}


def main():
    env = spice.environment()
    print(f"noise bench at {env['corner'] or 'an unnamed corner'} (.noise estimate)", flush=True)
    results = {}
    for setting in sys.argv[1:] or SETTINGS:
        total, terms, details = estimate(env, setting)
        mark = details["marks"]
        print(f"{setting}: edges after clk_cmp (ns) "
              + ", ".join(f"{name} {(mark[name] - mark['start']) * 1e9:.2f}" for name in mark if name != "start"))
        print(f"{setting}: windows (ns) " + ", ".join(f"{k} {v * 1e9:.2f}" for k, v in details["windows"].items())
              + f", effective x {details['effective']['x'] * 1e9:.2f}, d {details['effective']['d'] * 1e9:.2f}"
              + f", x from its gain's rate {details['check'] * 1e9:.2f}; gains "
              + ", ".join(f"{k} {v:.3f}" for k, v in details["gains"].items()))
        print(f"{setting}: capacitance (pF) " + ", ".join("/".join(f"{c * 1e12:.4f}" for c in v) + f" {k}"
                                                        for k, v in details["capacitance"].items())
              + f"; latch held G {details['conductance'] * 1e6:.1f} uS, regeneration {details['constant'] * 1e9:.3f} ns")
        print(f"{setting}: terms (uV rms at the signal pair) " + ", ".join(f"{k} {v * 1e6:.1f}" for k, v in terms.items()),
              flush=True)
        results[setting] = total
    for setting, total in results.items():
        print(f"{LABELS[setting]} = {total * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError, KeyError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
