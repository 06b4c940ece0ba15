import os
import re


class NetlistError(ValueError):
    pass


KIT_PREFIX = "sky130_fd_pr__"


def _logical_lines(path, seen):
    """Lines of a SPICE file with continuations joined and local includes expanded."""
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path, errors="replace") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    joined = []
    for line in raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[$;]\s|\s\$$", stripped)[0].strip()
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation with nothing before it")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)

    lines = []
    in_control = False
    for line in joined:
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lower.startswith(".include") or lower.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = os.path.join(os.path.dirname(path), target)
            # the kit's model files are leaves here, never expanded
            if "/libs.tech/" in os.path.realpath(target):
                continue
            lines.extend(_logical_lines(target, seen))
        elif lower.startswith(".lib"):
            continue
        else:
            lines.append(line)
    return lines


def _nodes_and_model(tokens):
    """Split an X line's tokens (name excluded) into nodes and the subcircuit name."""
    plain = [token for token in tokens if "=" not in token]
    if len(plain) < 2:
        raise NetlistError(f"instance with no nodes: {' '.join(tokens)}")
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def read(path):
    """Return (subcircuits, top instances) of a deck.

    subcircuits maps a name to (ports, [(instance, nodes, model)]); the top list has
    (instance, nodes, model) for X lines outside any subcircuit.
    """
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(path, set()):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]}")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = (tokens[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif head.startswith("x"):
            nodes, model = _nodes_and_model(tokens[1:])
            entry = (head, nodes, model)
            (current[2] if current is not None else top).append(entry)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten(path):
    """Kit devices of a deck as (flat name, model, [flat nodes]) in ngspice's naming."""
    subcircuits, top = read(path)
    devices = []

    def expand(instances, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest deeper than 20 levels")
        for name, nodes, model in instances:
            flat_name = prefix + name
            flat_nodes = [mapping.get(node, node if node in ("0", "gnd") else prefix + node)
                          for node in nodes]
            if model.startswith(KIT_PREFIX):
                devices.append((flat_name, model, flat_nodes))
                continue
            if model not in subcircuits:
                raise NetlistError(f"{flat_name}: subcircuit {model} is not defined")
            ports, body = subcircuits[model]
            if len(ports) != len(flat_nodes):
                raise NetlistError(f"{flat_name}: {len(flat_nodes)} nodes for the {len(ports)} ports of {model}")
            inner = dict(zip(ports, flat_nodes))
            expand(body, flat_name + ".", inner, depth + 1)

    expand(top, "", {}, 0)
    return devices
