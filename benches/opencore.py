"""Copies of the extracted comparator with chosen gate nets cut out to ports."""
import re


class CoreError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def core_subckt(netlist, name="comparator"):
    """Port list and body of the first definition of a subcircuit, as ngspice reads it."""
    lines = logical_lines(netlist)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            break
    else:
        raise CoreError(f"no subcircuit {name} in the netlist")
    body = []
    for line in lines[start + 1:]:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            raise CoreError(f"subcircuit {name} holds a nested definition")
        if words and words[0].lower() == ".ends":
            return lines[start].split()[2:], body
        body.append(line)
    raise CoreError(f"subcircuit {name} has no .ends")


def is_mosfet(words):
    return (len(words) >= 6 and words[0][0] in "xXmM"
            and re.search(r"__[np]fet_", words[5]) is not None)


def open_gates(ports, body, name, cuts, expose=()):
    """A copy of the core in which every gate on a cut net moves to a new port.

    The cut net, the new port and each exposed net become ports. Each cut device leaves a
    replica with its gate on the old net and its drain and source on ideal
    copies of their voltages, so the old net keeps its gate load and Miller
    capacitance.
    """
    nets_in_ports = set(ports)
    if "vss" not in nets_in_ports:
        raise CoreError("the core has no vss port for the replicas' copies")
    for net, port in cuts.items():
        if net in nets_in_ports or port in nets_in_ports:
            raise CoreError(f"{net} or {port} is already a port of the core")
    body_nets = {word for line in body for word in line.split()[1:]}
    for net in expose:
        if net in nets_in_ports or net in cuts or net not in body_nets:
            raise CoreError(f"{net} is not an inner net of the core")
    out = []
    replicas = []
    copied = set()
    moved = {net: 0 for net in cuts}
    for line in body:
        words = line.split()
        if not is_mosfet(words) or words[2] not in cuts:
            out.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        moved[gate] += 1
        out.append(" ".join([words[0], drain, cuts[gate], source, bulk] + words[5:]))
        replicas.append(" ".join([words[0] + "_load", f"copy_{drain}", gate,
                                  f"copy_{source}", bulk] + words[5:]))
        for net in (drain, source):
            if net not in copied:
                copied.add(net)
                replicas.append(f"ecopy_{net} copy_{net} vss {net} vss 1")
    unused = [net for net, count in moved.items() if count == 0]
    if unused:
        raise CoreError("no gate on " + ", ".join(unused))
    header = ".subckt " + " ".join([name] + ports + list(cuts) + list(expose) + list(cuts.values()))
    return "\n".join([header] + out + replicas + [".ends", ""]), moved
