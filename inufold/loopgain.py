import math
import re
from pathlib import Path

import numpy as np

NODE_COUNTS = {"c": 2, "d": 2, "i": 2, "l": 2, "r": 2, "v": 2, "e": 4, "g": 4, "m": 4}


class LoopError(ValueError):
    pass


def _logical_lines(lines):
    groups = []
    for number, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def _tokens(lines, group):
    found = []
    for number in group:
        line = lines[number]
        start = 1 if line.startswith("+") else 0
        for match in re.finditer(r"\S+", line[start:]):
            text = match.group()
            if text[0] in "$;":
                break
            found.append((number, match.start() + start, match.end() + start, text))
    return found


def _nodes(tokens):
    head = []
    for position, (_, _, _, text) in enumerate(tokens):
        if "=" in text or text.lower() == "params:":
            if text.startswith("=") and head:
                head.pop()
            break
        head.append(position)
    return head


def _subckt_body(lines, subckt):
    groups = _logical_lines(lines)
    found = []
    depth = 0
    start = None
    for index, group in enumerate(groups):
        words = lines[group[0]].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1].lower() == subckt.lower():
                start = index
        elif keyword == ".ends":
            if depth == 0:
                raise LoopError("'.ends' without '.subckt'")
            depth -= 1
            if depth == 0 and start is not None:
                found.append((start, index))
                start = None
    if depth:
        raise LoopError("'.subckt' without '.ends'")
    if not found:
        raise LoopError(f"no subcircuit '{subckt}' in the netlist")
    if len(found) > 1:
        raise LoopError(f"subcircuit '{subckt}' is defined {len(found)} times")
    first, last = found[0]
    return groups, first, last


def _instance_nodes(tokens):
    names = [tokens[position][3] for position in _nodes(tokens)]
    letter = names[0][0].lower()
    if letter == "x":
        if len(names) < 3:
            raise LoopError(f"instance '{names[0]}' has no nodes")
        return list(range(1, len(names) - 1))
    if letter not in NODE_COUNTS:
        raise LoopError(f"instance '{names[0]}': element type '{letter}' is not handled")
    count = NODE_COUNTS[letter]
    if len(names) < count + 1:
        raise LoopError(f"instance '{names[0]}' has fewer than {count} nodes")
    return list(range(1, count + 1))


# terminal counts nodes from 0; returns the edited text and the net that was left
def move_terminal(netlist, subckt, instance, terminal, new_net):
    lines = netlist.splitlines()
    groups, first, last = _subckt_body(lines, subckt)
    header = _tokens(lines, groups[first])
    nets = set(header[position][3].lower() for position in _nodes(header)[2:])

    matches = []
    depth = 0
    for group in groups[first + 1:last]:
        words = lines[group[0]].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        if depth or not words or keyword.startswith(("*", ".")):
            continue
        tokens = _tokens(lines, group)
        if not tokens:
            continue
        if tokens[0][3].lower() == instance.lower():
            matches.append(tokens)
            continue
        try:
            nodes = _instance_nodes(tokens)
        except LoopError:
            nodes = _nodes(tokens)[1:]
        nets.update(tokens[position][3].lower() for position in nodes)

    if not matches:
        raise LoopError(f"no instance '{instance}' in subcircuit '{subckt}'")
    if len(matches) > 1:
        raise LoopError(f"instance '{instance}' appears {len(matches)} times in '{subckt}'")
    tokens = matches[0]
    nodes = _instance_nodes(tokens)
    if not 0 <= terminal < len(nodes):
        raise LoopError(f"instance '{instance}' has no terminal {terminal}")
    if new_net.lower() in nets or new_net.lower() in (tokens[p][3].lower() for p in nodes):
        raise LoopError(f"net '{new_net}' already exists in '{subckt}'")

    number, start, end, old_net = tokens[nodes[terminal]]
    lines[number] = lines[number][:start] + new_net + lines[number][end:]
    text = "\n".join(lines)
    if netlist.endswith("\n"):
        text += "\n"
    return text, old_net


def add_ports(netlist, subckt, nets):
    lines = netlist.splitlines()
    groups, first, _ = _subckt_body(lines, subckt)
    tokens = _tokens(lines, groups[first])
    ports = _nodes(tokens)
    existing = set(tokens[position][3].lower() for position in ports[2:])
    for net in nets:
        if net.lower() in existing:
            raise LoopError(f"'{net}' is already a port of '{subckt}'")
    number, _, end, _ = tokens[ports[-1]]
    lines[number] = lines[number][:end] + "".join(" " + net for net in nets) + lines[number][end:]
    text = "\n".join(lines)
    if netlist.endswith("\n"):
        text += "\n"
    return text


# the probe source must run from the driven side (+) to the driving side (-) and the
# probe current must enter the driven side, otherwise the loop is measured backwards.
# v is the driven side's voltage and i the probe source's branch current, first with
# the voltage injected, then with the current. negative feedback gives a positive gain
def tian(v_voltage, i_voltage, v_current, i_current):
    arrays = [np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current)]
    shapes = set(array.shape for array in arrays)
    if len(shapes) != 1 or arrays[0].size == 0:
        raise LoopError("injection results differ in length or are empty")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise LoopError("injection results hold a non-finite value")
    v1, i1, v2, i2 = arrays
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is not finite at some frequency")
    return gain


def read_injection(path, rows=0):
    path = Path(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path.name}: {error}") from None
    expected = rows or len(table)
    if table.shape != (expected, 5) or expected < 2:
        raise LoopError(f"{path.name}: unexpected shape {table.shape}")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


# the voltage run's frequency grid is the reference for the current run
def injection_gain(voltage_path, current_path):
    frequency, v_voltage, i_voltage = read_injection(voltage_path)
    other, v_current, i_current = read_injection(current_path, len(frequency))
    if not np.allclose(frequency, other):
        raise LoopError(f"{Path(voltage_path).name} and {Path(current_path).name}: frequency grids differ")
    return frequency, tian(v_voltage, i_voltage, v_current, i_current)


def _interpolate(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# phase margin (deg) and unity-gain frequency, gain margin (dB) and the frequency of
# -180 deg, each at its worst crossing; the gain margin is infinite without one
def margins(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError("frequency and gain must be 1-D arrays of one length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("non-finite frequency or gain")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise LoopError("loop gain is zero at some frequency")
    if gain[0].real < 0 and abs(gain[0]) > 1:
        raise LoopError("loop gain is negative at the lowest frequency, so the loop latches")

    logf = np.log10(frequency)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    phase_margin = None
    unity = None
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        crossing = _interpolate(0, magnitude[k], magnitude[k + 1], logf[k], logf[k + 1])
        value = 180 + _interpolate(crossing, logf[k], logf[k + 1], phase[k], phase[k + 1])
        if phase_margin is None or value < phase_margin:
            phase_margin, unity = value, 10 ** crossing
    if phase_margin is None:
        raise LoopError("loop gain never crosses unity in the swept range")

    gain_margin = math.inf
    inversion = None
    turns = np.floor((phase + 180) / 360)
    for k in np.nonzero(turns[:-1] != turns[1:])[0]:
        target = 360 * max(turns[k], turns[k + 1]) - 180
        crossing = _interpolate(target, phase[k], phase[k + 1], logf[k], logf[k + 1])
        value = -_interpolate(crossing, logf[k], logf[k + 1], magnitude[k], magnitude[k + 1])
        if value < gain_margin:
            gain_margin, inversion = value, 10 ** crossing
    return phase_margin, unity, gain_margin, inversion


# points are (label, value) pairs
def lowest(points):
    points = list(points)
    if not points:
        raise LoopError("no points to compare")
    for label, value in points:
        if value is None or math.isnan(value):
            raise LoopError(f"no value at {label}")
    return min(points, key=lambda point: point[1])
