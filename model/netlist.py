"""Reading subcircuits out of a SPICE netlist."""

import re


class NetlistError(ValueError):
    """A subcircuit or device that a run needs is missing or ambiguous."""


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def defines(text, name):
    """Whether the netlist holds a subcircuit of this name."""
    return re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def subckt_text(text, name):
    """The .subckt ... .ends block of `name`, as written."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"no subcircuit {name}")
    return match.group(0)


def subckt(text, name):
    """Ports and device lines of subcircuit `name`."""
    lines = logical_lines(subckt_text(text, name))
    header = lines[0].split()
    ports = [word for word in header[2:] if "=" not in word]
    return ports, lines[1:-1]


def gate_device(text, name, port):
    """The one kit device of subcircuit `name` whose gate is `port`, moved onto nodes drain, gate and source.

    Its body goes to ground, and its size and junction parameters are kept as written.
    """
    ports, devices = subckt(text, name)
    if port not in ports:
        raise NetlistError(f"{name} has no port {port}")
    found = [line for line in devices if line[0].lower() == "x" and len(line.split()) > 5 and line.split()[2] == port]
    if len(found) != 1:
        raise NetlistError(f"{name} has {len(found)} devices with their gate on {port}, not one")
    words = found[0].split()
    return " ".join(["xinput", "drain", "gate", "source", "0"] + words[5:])


def parameter_names(text):
    """Names that the netlist defines with .param."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=", text)}


def late_parameter_nodes(text, parameters, place=100):
    """Subcircuit lines that carry a node named like a parameter at `place` or beyond.

    ngspice reads such a node as the parameter itself, so the net it names floats apart from the rest.
    Returns (line head, node, place, node count) for each one found.
    """
    parameters = {name.lower() for name in parameters}
    found = []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            nodes = [word for word in words[2:] if "=" not in word]
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        else:
            continue
        for index, node in enumerate(nodes[place - 1:], start=place):
            if node.lower() in parameters:
                found.append((words[0], node, index, len(nodes)))
    return found


def mismatch_header(text, seed):
    """A corner header with the kit's mismatch switched on and its own seed."""
    switch = re.compile(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$")
    seed_line = re.compile(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$")
    if len(switch.findall(text)) != 1 or len(seed_line.findall(text)) != 1:
        raise NetlistError("the header must hold exactly one '.param MC_MM_SWITCH=0' and one '.option seed' line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return seed_line.sub(f".option seed={int(seed)}", text)
