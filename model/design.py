"""The regulator's blocks and the nets between them, read from its circuit files."""

from dataclasses import dataclass, field
from pathlib import Path


class DesignError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


def subckt_lines(path, name):
    """Logical lines of one subcircuit: comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"missing circuit file {path}")
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())

    body, inside = [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            body.append(line)
        elif inside and words[0].lower().startswith(".ends"):
            return body
        elif inside:
            body.append(line)
    raise DesignError(f"{path}: no complete subcircuit {name}")


def instances(path, name):
    """Ports and instances of a subcircuit."""
    lines = subckt_lines(path, name)
    ports = lines[0].split()[2:]
    found = []
    for line in lines[1:]:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise DesignError(f"{path}: {name} holds an element that is no instance: {line}")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise DesignError(f"{path}: instance without nets: {line}")
        found.append(Instance(words[0], plain[:-1], plain[-1], params))
    return ports, found


def blocks(circuits="circuits", top="skoldo", core="ldo_core"):
    """Every instance of the top level and of the core, on nets named in lower case.

    The core's instances keep the core's own net names. Two core ports that the top level joins
    (V2 and V2BUF, where the loop is broken) stay two nets, returned as a joined pair."""
    circuits = Path(circuits)
    top_ports, top_instances = instances(circuits / f"{top}.spice", top)
    core_ports, core_instances = instances(circuits / f"{core}.spice", core)

    found, joined = [], []
    for instance in top_instances:
        nets = [net.lower() for net in instance.nets]
        if instance.model.lower() != core:
            found.append(Instance(instance.name.lower(), nets, instance.model.lower(), instance.params))
            continue

        # the core's ports as the top level names them
        if len(nets) != len(core_ports):
            raise DesignError(f"{instance.name} has {len(nets)} nets for {len(core_ports)} ports")
        seen = {}
        for port, net in zip(core_ports, nets):
            if port.lower() != net and net in seen.values():
                joined.append((next(p for p, n in seen.items() if n == net), port.lower()))
            elif port.lower() != net:
                raise DesignError(f"{instance.name}: port {port} is on net {net}; the model names nets as the core does")
            seen[port.lower()] = net
        for part in core_instances:
            found.append(Instance(part.name.lower(), [net.lower() for net in part.nets],
                                  part.model.lower(), part.params))
    return found, joined
