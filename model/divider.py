import re

import numpy as np

CODES = 32
STEP = 0.0015
TRIP_V = 2.970
CENTRE_CODE = (CODES - 1) / 2

# res_high_po strip, nominal values of the kit's resistor model
SHEET_OHM = 325.0
HEAD_OHM_UM = 345.8312
LENGTH_EXTRA_UM = 0.247
HEAD_WIDTH_EXTRA_UM = 0.1558

STRIP = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po_(\d+)p(\d+)\s.*\bl\s*=\s*([0-9.]+)",
                   re.IGNORECASE)


class DividerError(Exception):
    pass


def tap_ratios(bottom, segments, top):
    """Tap over rail at each code, from the string below t0, the 31 trim segments and the string above t31."""
    bottom = np.asarray(bottom, dtype=float)
    segments = np.asarray(segments, dtype=float)
    top = np.asarray(top, dtype=float)
    if segments.shape[-1] != CODES - 1:
        raise DividerError(f"a divider has {CODES - 1} trim segments, got {segments.shape[-1]}")
    below = np.concatenate([np.zeros(segments.shape[:-1] + (1,)), np.cumsum(segments, axis=-1)], axis=-1)
    total = bottom + segments.sum(axis=-1) + top
    return (bottom[..., None] + below) / total[..., None]


def ideal_divider(total_ohm=808e3, step=STEP, trip_v=TRIP_V):
    """Resistances that put the trip ratio midway between codes 15 and 16, one step a segment."""
    segment = step * total_ohm / trip_v
    bottom = total_ohm / trip_v - CENTRE_CODE * segment
    top = total_ohm - bottom - (CODES - 1) * segment
    return bottom, np.full(CODES - 1, segment), top


def code_steps(ratios, trip_v=TRIP_V):
    """Ratio step from each code to the next, as a fraction of the trip ratio."""
    return np.diff(np.asarray(ratios, dtype=float), axis=-1) * trip_v


def code_steps_mv(ratios, trip_v=TRIP_V):
    return 1000 * code_steps(ratios, trip_v)


def strip_ohm(width_um, length_um):
    """Body and head of one strip."""
    body = SHEET_OHM * (length_um + LENGTH_EXTRA_UM) / width_um
    head = HEAD_OHM_UM / (width_um + HEAD_WIDTH_EXTRA_UM)
    return body, head


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def divider_strips(netlist):
    """Strips of the divider subcircuit as (node, node, width, length), in netlist order."""
    strips = []
    inside = False
    for line in logical_lines(netlist):
        words = line.split()
        if words[:2] == [".subckt", "divider"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0][0] not in "*.":
            match = STRIP.match(line.strip())
            if not match:
                raise DividerError(f"divider line not read: {line.strip()}")
            first, second, whole, fraction, length = match.groups()
            strips.append((first, second, float(f"{whole}.{fraction}"), float(length)))
    if not strips:
        raise DividerError("no divider subcircuit with res_high_po strips in the netlist")
    return strips


def string_groups(strips, bottom="vss", top="vrail"):
    """Strips grouped by the pair of nodes they join, in order from vss up to vrail."""
    groups = {}
    for first, second, width, length in strips:
        groups.setdefault(frozenset((first, second)), []).append((width, length))
    order = []
    node = bottom
    used = set()
    while node != top:
        ahead = [pair for pair in groups if node in pair and pair not in used]
        if len(ahead) != 1:
            raise DividerError(f"the divider does not run as one string through {node}")
        pair = ahead[0]
        used.add(pair)
        (node,) = pair - {node}
        order.append((node, groups[pair]))
    if len(used) != len(groups):
        raise DividerError("the divider has strips off its string")
    return order
