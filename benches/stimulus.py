"""Bench sources: control lines as the logic drives them, and the supplies."""

EDGE = 0.2e-9
CONTROLS = ["sample", "clk_cmp", "low_noise", "residue_off", "phi1", "phi2", "reset"] + [
    f"{kind}_{half}_{k}" for kind, half in (("up", "p"), ("dn", "p"), ("up", "n"), ("dn", "n")) for k in range(8, -1, -1)]


def pwl(changes, high, start=0):
    """PWL points for a line that starts at level start (0 or 1) and changes at the given times.

    changes is a list of (time, level); each change takes EDGE. Times must rise by more than EDGE.
    """
    changes = sorted(changes)
    if changes and changes[0][0] == 0:
        start, changes = changes[0][1], changes[1:]
    points, level, last = [(0.0, start * high)], start, 0.0
    for time, new in changes:
        if time <= last + EDGE:
            raise ValueError(f"changes at {last:g} s and {time:g} s are closer than one edge")
        if new != level:
            points += [(time, level * high), (time + EDGE, new * high)]
            level = new
        last = time
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def control(name, changes, vdd, start=0, node=None):
    """A control line from an ideal PWL source through 1 kOhm, as a dac bridge of the logic drives it."""
    node = node or name
    return f"v_{name} {name}_drive 0 pwl({pwl(changes, vdd, start)})\nr_{name} {name}_drive {node} 1k\n"


def supplies(vdd):
    """vdda at the corner's supply; vref and vcm through 100 Ohm."""
    return (f"vvdda vdda 0 {vdd}\n"
            "vvref vref_source 0 1.2\nrvref vref_source vref 100\n"
            "vvcm vcm_source 0 0.6\nrvcm vcm_source vcm 100\n")


def adc_instance(name="xadc"):
    """The analog top level with every control on the node of the same name."""
    return f"{name} vinp vinn vref vcm {' '.join(CONTROLS)} cmp_p cmp_n vdda 0 adc_analog\n"


def decision_grid(windows, step=0.1e-9, period=None, delay=0.0):
    """A source on a node of its own whose breakpoints hold the time step near step / 10 inside
    each window, a list of (start, length).

    A latch that regenerates from near balance needs steps of about 10 ps, which the error
    control does not ask for while the difference is still small; longer steps decide at random
    (trapezoidal rule) or late (Gear). ngspice cuts the step to a tenth of the breakpoint spacing
    after every breakpoint, so a 0.1 ns grid gives 10 ps steps only where decisions are made.
    With a period, the pattern repeats (PWL r=0) after delay.
    """
    points, last = [], -1.0
    for start, length in sorted(windows):
        if start <= last + step:
            raise ValueError("the decision windows overlap")
        count = int(round(length / step))
        points += [(start + i * step, 1e-3 * (i % 2)) for i in range(count + 1)]
        last = start + count * step
    if period is not None:
        if last >= period:
            raise ValueError("the windows run past the period")
        points = [(0.0, 0.0)] * (points[0][0] > 0) + points + [(period, 0.0)]
    words, lines, line = " ".join(f"{time:.7g} {value:g}" for time, value in points).split(" "), [], "v_grid grid 0 pwl("
    for word in words:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    tail = f") r=0 td={delay:.7g}" if period is not None else ")"
    return "\n".join(lines + [line + tail]) + "\nr_grid grid 0 1meg\n"
