# =============================================================================
# loop.py  loop gain by Middlebrook's method
# =============================================================================
"""Break a loop inside a subcircuit copy and reduce two AC runs to a phase margin."""

import math

import numpy as np


class LoopError(ValueError):
    """A loop that cannot be broken or whose margin is undecided."""


def _subckt_span(lines, name):
    start = next((index for index, line in enumerate(lines)
                  if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
                  and line.split()[1] == name), None)
    if start is None:
        raise LoopError(f"no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise LoopError(f"subcircuit {name} has no .ends")
    return start, end


def _instance(lines, start, end, name, where):
    matches = [index for index in range(start + 1, end) if lines[index].split()[:1] == [name]]
    if len(matches) != 1:
        raise LoopError(f"instance {name} found {len(matches)} times in {where}")
    return matches[0]


def break_netlist(text, subckt, instance, port, tag="brk", load_side=False, parent=None, extra=()):
    """Insert Middlebrook's injection sources at one port of one instance.

    The port's node is renamed NODE__TAG on the instance side. With the
    instance on the driver side (default) vTAG runs from the node to the
    renamed one; with load_side the other way round, so that the forward
    (load) side is always the first node of vTAG. iTAG feeds the forward side.
    AC magnitudes are {TAG_v} and {TAG_i}. parent = (subckt, instance)
    first clones subckt as SUBCKT_TAG for that one instance only. extra
    lines are added inside the broken subcircuit.
    Returns (text, forward node, return node) as names local to subckt.
    """
    lines = text.splitlines()
    if parent is not None:
        start, end = _subckt_span(lines, subckt)
        clone = list(lines[start:end + 1])
        fields = clone[0].split()
        fields[1] = f"{subckt}_{tag}"
        clone[0] = " ".join(fields)
        clone[-1] = f".ends {subckt}_{tag}"
        lines = lines + clone
        parent_start, parent_end = _subckt_span(lines, parent[0])
        index = _instance(lines, parent_start, parent_end, parent[1], parent[0])
        fields = lines[index].split()
        model = next((position for position in range(len(fields) - 1, 0, -1)
                      if "=" not in fields[position]), None)
        if fields[model] != subckt:
            raise LoopError(f"{parent[1]} is not an instance of {subckt}")
        fields[model] = f"{subckt}_{tag}"
        lines[index] = " ".join(fields)
        subckt = f"{subckt}_{tag}"
    start, end = _subckt_span(lines, subckt)
    index = _instance(lines, start, end, instance, subckt)
    fields = lines[index].split()
    if port < 1 or port >= len(fields) or "=" in fields[port]:
        raise LoopError(f"instance {instance} has no node at position {port}")
    node = fields[port]
    renamed = f"{node}__{tag}"
    fields[port] = renamed
    lines[index] = " ".join(fields)
    forward, back = (renamed, node) if load_side else (node, renamed)
    lines[end:end] = [f"v{tag} {forward} {back} dc 0 ac {{{tag}_v}}",
                      f"i{tag} 0 {forward} dc 0 ac {{{tag}_i}}"] + list(extra)
    return "\n".join(lines) + "\n", forward, back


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
    # Ti = i / (1 - i), multiplied through so that i = 1 (all of the current
    # into an ideal driver) gives T = Tv without dividing by zero
    return (tv * i_return - 1 + i_return) / (tv * (1 - i_return) + 2 - i_return)


def middlebrook_runs(vsource, isource, sweep, forward, back, stem):
    """ngspice control lines of the voltage and the current run of one break.

    vsource and isource are the flat names of the break's two sources
    (v.xdut.x1.vbrk), whose AC magnitudes are 0 in the netlist: each run
    sets one to 1 and clears it again, so that several breaks can share one
    netlist and one ngspice process. The runs write STEM_v.txt and
    STEM_i.txt with the columns of the forward, return and source-current
    vectors.
    """
    lines = []
    for mode, source in (("v", vsource), ("i", isource)):
        lines += [
            f"alter @{source}[acmag] = 1",
            f"ac {sweep}",
            f"let vf = v({forward})",
            f"let vb = v({back})",
            f"let ib = i({vsource})",
            f"wrdata {stem}_{mode}.txt vf vb ib",
            f"alter @{source}[acmag] = 0",
        ]
    return lines


def run_gain(volt, amp):
    """(frequency, loop gain) from the wrdata tables of the two runs.

    Each table holds frequency, real and imaginary parts for vf, vb and ib.
    The voltage run must show exactly the unit source between the forward
    and return nodes, and the current run none and a response, or else an
    injection was not switched as asked and LoopError is raised.
    """
    volt = np.asarray(volt, dtype=float)
    amp = np.asarray(amp, dtype=float)
    if volt.ndim != 2 or volt.shape != amp.shape or volt.shape[1] != 9 or volt.shape[0] < 2:
        raise LoopError("each run must be a table of 9 columns with the same rows")
    if not np.array_equal(volt[:, 0], amp[:, 0]):
        raise LoopError("the two runs must have the same frequency points")
    v_forward = volt[:, 1] + 1j * volt[:, 2]
    v_back = volt[:, 4] + 1j * volt[:, 5]
    i_forward = amp[:, 1] + 1j * amp[:, 2]
    i_back = amp[:, 4] + 1j * amp[:, 5]
    # printed to ten digits, so the tolerance follows the larger side
    scale = 1e-6 * (1 + np.maximum(np.abs(v_forward), np.abs(v_back)))
    if np.any(np.abs(v_forward - v_back - 1) > scale):
        raise LoopError("the voltage run does not carry the unit source across the break")
    scale = 1e-6 * (1 + np.maximum(np.abs(i_forward), np.abs(i_back)))
    if np.any(np.abs(i_forward - i_back) > scale) or not np.any(np.abs(amp[:, 7:9]) > 0):
        raise LoopError("the current run carries a voltage across the break or no current")
    return volt[:, 0], loop_gain(v_forward, v_back, amp[:, 7] + 1j * amp[:, 8])


def phase_margin(frequency, gain):
    """Phase margin in degrees and the crossover frequency of loop gain T.

    The crossover is the last downward crossing of |T| = 1, so a loop that
    sits inside a slower outer loop (|T| below 1 at low frequency) is judged
    where its own gain runs out. A loop that never rises above 1 raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must rise and match the gain points")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise LoopError("loop gain holds a value that is zero or not finite")
    above = magnitude > 1
    if not above.any():
        raise LoopError(f"loop gain never rises above 1 (largest {magnitude.max():.3g})")
    downward = np.nonzero(above[:-1] & ~above[1:])[0]
    if downward.size == 0:
        raise LoopError("loop gain never falls to 1 in the swept range")
    index = downward[-1] + 1
    phase = np.unwrap(np.angle(gain))
    # log-frequency interpolation between the two points around the crossing
    m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = m0 / (m0 - m1)
    log_f = math.log(frequency[index - 1]) + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1]))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    reference = phase[np.argmax(magnitude)]
    margin = 180.0 + math.degrees(crossing_phase - 2 * math.pi * round(reference / (2 * math.pi)))
    return margin, math.exp(log_f)


def vector_name(text, subckts, instances, node):
    """ngspice vector name of a node local to the last subcircuit of a path.

    subckts and instances run from the top: instance k is placed in
    subckts[k - 1] (the bench top for k = 0) and is an instance of subckts[k].
    A node that is a port is followed up to the net it is wired to.
    """
    lines = text.splitlines()
    while True:
        depth = len(subckts) - 1
        start, _ = _subckt_span(lines, subckts[depth])
        header = lines[start].split()
        ports = [field for field in header[2:] if "=" not in field]
        if node not in ports or depth == 0:
            if node in ports:
                return node
            return ".".join(instances[:depth + 1] + [node])
        position = ports.index(node)
        parent_start, parent_end = _subckt_span(lines, subckts[depth - 1])
        index = _instance(lines, parent_start, parent_end, instances[depth], subckts[depth - 1])
        node = lines[index].split()[1 + position]
        subckts, instances = subckts[:-1], instances[:-1]
