"""Bench sources: control lines as the logic drives them, and the supplies."""

EDGE = 0.2e-9
CONTROLS = ["sample", "clk_cmp", "low_noise", "residue_off", "phi1", "phi2", "reset"] + [
    f"{kind}_{half}_{k}" for kind, half in (("up", "p"), ("dn", "p"), ("up", "n"), ("dn", "n")) for k in range(8, -1, -1)]


def pwl(changes, high, start=0):
    """PWL points for a line that starts at level start (0 or 1) and changes at the given times.

    changes is a list of (time, level); each change takes EDGE. Times must rise by more than EDGE.
    """
    points, level, last = [(0.0, start * high)], start, -1.0
    for time, new in sorted(changes):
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
