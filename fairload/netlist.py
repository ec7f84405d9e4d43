# SPICE netlist flattening

import re

from fairload.measure import MeasureError

_MOS_LEAF = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
# Kit resistors and capacitors hold no device voltage row
_PASSIVE_LEAF = re.compile(r"sky130_fd_pr__(res|cap)_\w+$")
_GROUND = {"0": "0", "gnd": "0"}


def _tokens(line):
    # Keep brace expressions whole and glue parameters around '='
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth = [], "", 0
    for char in line:
        if char == "{":
            depth += 1
        elif char == "}":
            depth = max(depth - 1, 0)
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def _logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # Drop inline comments, which ngspice starts with ' $' or ' ;'
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _parse_netlist(text):
    subckts = {}
    globals_ = set()
    current = None
    for line in _logical_lines(text):
        tokens = _tokens(line)
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {tokens[1]} inside {current['name']} is not supported")
            if len(tokens) < 2:
                raise MeasureError("unnamed .subckt")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = {"name": tokens[1], "ports": ports, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subckts[current["name"]] = current
            current = None
        elif keyword == ".global":
            globals_.update(tokens[1:])
        elif current is not None:
            current["body"].append(tokens)
    if current is not None:
        raise MeasureError(f".subckt {current['name']} has no .ends")
    return subckts, globals_


def mos_devices(netlist_text, top, prefix="", port_map=None):
    """Flatten the MOS devices below subckt top with ngspice naming.

    prefix is the instance path of top in the deck (for example xdut) and
    port_map maps the ports of top to deck nodes (ports keep their own
    names when it is omitted). Returns (name, d, g, s, b) tuples, where
    kit devices are named like xdut.xout.xm1 and m lines like m.xdut.xout.m1.
    """
    subckts, globals_ = _parse_netlist(netlist_text)
    top = top.lower()
    prefix = prefix.lower()
    if top not in subckts:
        raise MeasureError(f"subckt {top} is not defined in the netlist")

    # Map the ports of top to deck nodes
    ports = subckts[top]["ports"]
    if port_map is None:
        mapping = {port: port for port in ports}
    else:
        given = {str(port).lower(): str(node).lower() for port, node in port_map.items()}
        missing = [port for port in ports if port not in given]
        unknown = [port for port in given if port not in ports]
        if missing or unknown:
            raise MeasureError(
                f"port map for {top} does not match its ports {ports} (missing {missing}, unknown {unknown})"
            )
        mapping = {port: given[port] for port in ports}

    devices = []
    _expand(subckts, globals_, top, prefix, mapping, (top,), devices)
    return devices


def _expand(subckts, globals_, name, path, mapping, stack, devices):
    def node(local):
        if local in _GROUND:
            return _GROUND[local]
        if local in mapping:
            return mapping[local]
        if local in globals_:
            return local
        return f"{path}.{local}" if path else local

    def child(instance):
        return f"{path}.{instance}" if path else instance

    for tokens in subckts[name]["body"]:
        kind = tokens[0][0]
        if kind == "m":
            if len(tokens) < 6:
                raise MeasureError(f"MOS line {' '.join(tokens)} in {name} needs d g s b and a model")
            label = f"m.{path}.{tokens[0]}" if path else tokens[0]
            devices.append((label, *(node(local) for local in tokens[1:5])))
        elif kind == "x":
            words = [token for token in tokens if "=" not in token and token != "params:"]
            if len(words) < 2:
                raise MeasureError(f"instance {tokens[0]} in {name} has no subckt name")
            instance, nodes, target = words[0], words[1:-1], words[-1]
            if target in subckts:
                if target in stack:
                    raise MeasureError(f"recursive instance {child(instance)} of {target}")
                ports = subckts[target]["ports"]
                if len(nodes) != len(ports):
                    raise MeasureError(
                        f"instance {child(instance)} gives {len(nodes)} nodes to {target}, which has {len(ports)}"
                    )
                inner = {port: node(local) for port, local in zip(ports, nodes)}
                _expand(subckts, globals_, target, child(instance), inner, stack + (target,), devices)
            elif _MOS_LEAF.match(target):
                if len(nodes) != 4:
                    raise MeasureError(f"kit device {child(instance)} ({target}) needs 4 nodes, got {len(nodes)}")
                devices.append((child(instance), *(node(local) for local in nodes)))
            elif not _PASSIVE_LEAF.match(target):
                raise MeasureError(
                    f"instance {child(instance)} in {name} calls {target}, which is neither defined "
                    "in the netlist nor a kit MOS, resistor or capacitor, so its devices would go unjudged"
                )
