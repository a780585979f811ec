"""Block benches: each block alone, its nets held at the whole circuit's operating point."""

from pathlib import Path

import numpy as np

from . import design, spice

# nets that the block benches drive, one AC column each
COLUMNS = ("vin", "pbias", "nbias", "vref", "fb", "kick", "v2", "v2buf", "v1", "vout")

# inner nets that a block bench probes, by block
PROBES = {"ldo_cbuf": ("x",), "ldo_ff": ("gate",)}

# the start-up latches and holds in their running state
NODESETS = {"ldo_cbuf": {"sense": "vin", "run": "vin", "ncopy": "gnd", "stop": "vin"},
            "ldo_ea": {"trip": "vin", "tripn": "gnd", "tripb": "vin"}, "ldo_buf": {"alive": "vin"}}

# nets that rest at ground in the run state and carry no signal: the re-arm lines
GROUNDED = ("rearm", "open")

# the net where each block's noise current enters the model, read as the current into a
# noiseless 1 ohm termination: every block's impedance there is many kilohms
NOISE_NETS = {"ldo_ea": "v2", "ldo_cbuf": "v2", "ldo_buf": "v1", "ldo_pass": "vout", "ldo_ff": "vout",
              "ldo_divider": "fb", "ldo_bias": "pbias"}
NOISE_OHMS = 1.0

GRID = "dec 10 10 100meg"


def port_node(instance, index):
    return f"{instance.name}_p{index}"


def includes(header, netlist, circuits, blocks):
    """The kit header, the configured cells, and each block's own circuit file not among them."""
    lines = [f".include {header}", f".include {netlist}"]
    defined = set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    for model in sorted({block.model for block in blocks}):
        if model.startswith("ldo_") and model not in defined:
            path = Path(circuits) / f"{model}.spice"
            if not path.is_file():
                raise design.DesignError(f"missing circuit file {path}")
            lines.append(f".include {path.resolve()}")
    return lines


def instance_line(instance, nodes):
    params = " ".join(f"{key}={value}" for key, value in instance.params.items())
    return f"{instance.name} {' '.join(nodes)} {instance.model} {params}".rstrip()


def nodeset_lines(blocks, op):
    lines = []
    for block in blocks:
        for net, level in NODESETS.get(block.model, {}).items():
            value = 0.0 if level == "gnd" else op[level]
            lines.append(f".nodeset v({block.name}.{net})={value:.6g}")
    return lines


def held_block(block, op, terminated=None):
    """A block's instance with a source on each port at the operating point.

    The port on net 'terminated' goes to its source through a noiseless 1 ohm instead, and its
    source gets an AC value, which a noise analysis needs as its input. Returns the lines and each
    source's (net, name)."""
    lines, nodes, sources = [], [], []
    for index, net in enumerate(block.nets):
        if net == "gnd" or net in GROUNDED:
            nodes.append("0")
            continue
        if net not in COLUMNS:
            raise design.DesignError(f"{block.name}: net {net} is not one the model knows")
        node = port_node(block, index)
        nodes.append(node)
        if net == terminated and not any(kind == terminated for kind, _ in sources):
            lines.append(f"R{node} {node} {node}_dc {NOISE_OHMS} noisy=0")
            lines.append(f"V{node} {node}_dc 0 dc {op[net]:.9g} ac 1")
        else:
            lines.append(f"V{node} {node} 0 dc {op[net]:.9g} ac 0")
        sources.append((net, f"V{node}"))
    lines.append(instance_line(block, nodes))
    return lines, sources


def ac_deck(blocks, op, include_lines):
    """Every block with a source on each of its ports; one AC run per driven net."""
    lines = ["skoldo model: block admittances", *include_lines, ""]
    sources = {net: [] for net in COLUMNS}
    saved = []
    for block in blocks:
        block_lines, held = held_block(block, op)
        lines += block_lines
        for net, name in held:
            sources[net].append(name)
            saved.append(f"i({name})")
        saved += [f"v({block.name}.{inner})" for inner in PROBES.get(block.model, ())]
    lines += nodeset_lines(blocks, op)

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for net in COLUMNS:
        if not sources[net]:
            continue
        lines += [f"alter {name} acmag = 1" for name in sources[net]]
        lines += [f"ac {GRID}", f"wrdata ac_{net}.txt {' '.join(saved)}"]
        lines += [f"alter {name} acmag = 0" for name in sources[net]]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [net for net in COLUMNS if sources[net]]


def measure(folder, blocks, op, include_lines):
    """Per block, the current that it sends into each of its nets per volt on each driven net.

    Returns admittance[block][(net, column)] and probe[block][(inner net, column)], complex
    arrays over frequency, and the frequencies."""
    folder = Path(folder)
    deck, columns = ac_deck(blocks, op, include_lines)
    (folder / "blocks_ac.sp").write_text(deck)
    spice.run("blocks_ac.sp", folder, expect=[f"ac_{net}.txt" for net in columns])

    admittance = {block.name: {} for block in blocks}
    probe = {block.name: {} for block in blocks}
    frequency = None
    for column in columns:
        data = spice.read_wrdata(folder / f"ac_{column}.txt")
        if frequency is None:
            frequency = data["frequency"].real
        elif not np.allclose(frequency, data["frequency"].real):
            raise spice.SimulationError(f"ac_{column}.txt: another frequency grid")
        for block in blocks:
            # a source's current is what the block pushes into the net through it
            for index, net in enumerate(block.nets):
                if net == "gnd" or net in GROUNDED:
                    continue
                name = f"i(V{port_node(block, index)})"
                if name not in data:
                    raise spice.SimulationError(f"ac_{column}.txt: no {name}")
                key = (net, column)
                admittance[block.name][key] = admittance[block.name].get(key, 0) + data[name]
            for inner in PROBES.get(block.model, ()):
                name = f"v({block.name}.{inner})"
                if name not in data:
                    raise spice.SimulationError(f"ac_{column}.txt: no {name}")
                probe[block.name][(inner, column)] = data[name]
    return frequency, admittance, probe


def circuit_deck(bench, include_lines, circuits="circuits", top="skoldo", load=None):
    """The psrr bench on the configured cells, at another load if asked."""
    text = Path(bench).read_text().splitlines()
    body = list(text)
    wanted = f".include ../circuits/{top}.spice"
    if wanted not in body:
        raise design.DesignError(f"{bench}: no line '{wanted}'")
    top_lines = design.subckt_lines(Path(circuits) / f"{top}.spice", top) + [".ends"]
    at = body.index(wanted)
    body[at:at + 1] = include_lines + top_lines

    if load is not None:
        rows = [index for index, line in enumerate(body) if line.split()[:3] == ["ILOAD", "vout", "0"]]
        if len(rows) != 1:
            raise design.DesignError(f"{bench}: no single load line 'ILOAD vout 0 ...'")
        body[rows[0]] = f"ILOAD vout 0 dc {load}"
    return "\n".join(body) + "\n"


# the nets' operating point as the circuit bench prints it
OP_FIGURES = {"vin": "op_vin", "vref": "op_vref", "fb": "op_fb", "v2": "op_v2", "v2buf": "op_v2",
              "v1": "op_v1", "kick": "op_kick", "nbias": "op_nbias", "pbias": "op_pbias",
              "vout": "vout_op"}


def operating_point(printed):
    missing = [name for name in OP_FIGURES.values() if name not in printed]
    if missing:
        raise spice.SimulationError(f"the circuit bench printed no {', '.join(sorted(set(missing)))}")
    return {net: printed[name] for net, name in OP_FIGURES.items()}


def noise_deck(blocks, op, include_lines):
    """Every block held as in the AC deck, with its noise net through a noiseless 1 ohm."""
    lines = ["skoldo model: block noise", *include_lines, "", ".option sparse"]
    outputs = []
    for block in blocks:
        terminated = NOISE_NETS.get(block.model)
        block_lines, held = held_block(block, op, terminated)
        lines += block_lines
        names = [name for net, name in held if net == terminated]
        if terminated and not names:
            raise design.DesignError(f"{block.name} has no port on {terminated}")
        if names:
            outputs.append((block.name, names[0][1:]))
    lines += nodeset_lines(blocks, op)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]

    # each noise analysis adds a plot of densities and one of integrals
    for count, (name, node) in enumerate(outputs):
        lines += [f"noise v({node}) V{node} {GRID}",
                  f"wrdata noise_{name}.txt noise{2 * count + 1}.onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), outputs


def measure_noise(folder, blocks, op, include_lines, frequency):
    """Each block's noise current into its net, A^2/Hz over frequency, by block name."""
    folder = Path(folder)
    deck, outputs = noise_deck(blocks, op, include_lines)
    (folder / "blocks_noise.sp").write_text(deck)
    spice.run("blocks_noise.sp", folder, expect=[f"noise_{name}.txt" for name, _ in outputs])
    densities = {}
    for count, (name, _) in enumerate(outputs):
        data = spice.read_wrdata(folder / f"noise_{name}.txt")
        column = f"noise{2 * count + 1}.onoise_spectrum"
        if column not in data or not np.allclose(data["frequency"].real, frequency):
            raise spice.SimulationError(f"noise_{name}.txt: no {column} on the AC grid")
        densities[name] = (data[column].real / NOISE_OHMS) ** 2
    return densities
