# =============================================================================
# loop.py  loop gain by Middlebrook's method
# =============================================================================
"""Break a loop inside a subcircuit copy and reduce two AC runs to a phase margin."""

import math
import re

import numpy as np


class LoopError(ValueError):
    """A loop that cannot be broken or whose margin is undecided."""


SOURCE_V = "vbrk"
SOURCE_I = "ibrk"


def break_netlist(text, subckt, instance, port):
    """Insert Middlebrook's injection sources at one port of one instance.

    The port's node is renamed NODE__y on the instance side (the driver);
    vbrk runs from the node to NODE__y, ibrk feeds the node. Both carry
    AC magnitudes {brk_v} and {brk_i}, set by the caller.
    Returns (text, node).
    """
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == subckt:
            start = index
            break
    if start is None:
        raise LoopError(f"no subcircuit {subckt}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise LoopError(f"subcircuit {subckt} has no .ends")
    matches = [index for index in range(start + 1, end)
               if lines[index].split()[:1] == [instance]]
    if len(matches) != 1:
        raise LoopError(f"instance {instance} found {len(matches)} times in {subckt}")
    fields = lines[matches[0]].split()
    if port < 1 or port >= len(fields) or "=" in fields[port]:
        raise LoopError(f"instance {instance} has no node at position {port}")
    node = fields[port]
    fields[port] = f"{node}__y"
    lines[matches[0]] = " ".join(fields)
    lines[end:end] = [f"{SOURCE_V} {node} {node}__y dc 0 ac {{brk_v}}",
                      f"{SOURCE_I} 0 {node} dc 0 ac {{brk_i}}"]
    return "\n".join(lines) + "\n", node


def loop_gain(v_forward, v_return, i_return):
    """Combine the voltage run (v_forward, v_return) and the current run.

    v_forward, v_return: complex node voltages on the load and driver sides
    with unit series voltage injected. i_return: complex current into the
    driver with unit current injected. Returns T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    v_forward = np.asarray(v_forward, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_return = np.asarray(i_return, dtype=complex)
    if not v_forward.shape == v_return.shape == i_return.shape or v_forward.size < 2:
        raise LoopError("the two runs must have the same frequency points")
    tv = -v_return / v_forward
    ti = i_return / (1 - i_return)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the crossover frequency of loop gain T.

    The first downward crossing of |T| = 1 counts. A loop that never
    crosses, or starts below 1, raises LoopError.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must rise and match the gain points")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("loop gain holds a value that is not finite")
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain starts at {magnitude[0]:.3g}, not above 1")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls to 1 in the swept range")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    # log-frequency interpolation between the two points around the crossing
    m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = m0 / (m0 - m1)
    log_f = math.log(frequency[index - 1]) + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1]))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    margin = 180.0 + math.degrees(crossing_phase - 2 * math.pi * round(phase[0] / (2 * math.pi)))
    return margin, math.exp(log_f)


SAFE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
