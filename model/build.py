"""The model at one corner and load: the circuit's operating point, the block benches, the fit."""

from pathlib import Path

import numpy as np

from . import blocks, characterise, design, spice
from .regulator import SIGNAL, SUPPLY, Regulator, ResidualPath

# each role of the model: the subcircuit that fills it, and its figures
ROLES = {"amplifier": ("ldo_ea", blocks.Amplifier), "buffer": ("ldo_cbuf", blocks.CurrentBuffer),
         "follower": ("ldo_buf", blocks.Follower), "pass_device": ("ldo_pass", blocks.PassDevice),
         "feed_forward": ("ldo_ff", blocks.FeedForward), "divider": ("ldo_divider", blocks.Divider),
         "output": ("ldo_cout", blocks.OutputCapacitor)}


def run_circuit(folder, bench, include_lines, circuits, load):
    """The psrr bench on the whole circuit: the transistors' figures and its operating point."""
    folder = Path(folder)
    name = f"circuit_{load}.sp"
    (folder / name).write_text(characterise.circuit_deck(bench, include_lines, circuits, load=load))
    printed = spice.figures(spice.run(name, folder))
    if "psrr_db" not in printed:
        raise spice.SimulationError(f"{name}: printed no psrr_db")
    op = characterise.operating_point(printed)
    op["gnd"] = 0.0
    return printed, op


def fit(folder, parts, op, include_lines):
    """Block benches at this operating point, and the regulator from their figures."""
    frequency, admittance, probe = characterise.measure(folder, parts, op, include_lines)
    noise = characterise.measure_noise(folder, parts, op, include_lines, frequency)
    benches = {part.name: blocks.Bench(frequency, admittance[part.name], probe[part.name]) for part in parts}

    figures, names = {}, {}
    for role, (model, kind) in ROLES.items():
        found = [part.name for part in parts if part.model == model]
        if len(found) != 1:
            raise design.DesignError(f"the model needs one {model}, the circuit has {len(found)}")
        names[role] = found[0]
        figures[role] = kind.fit(benches[found[0]])
    regulator = Regulator(**figures, bias=blocks.BiasLines.fit(list(benches.values())))
    regulator.residuals = residual_paths(regulator, benches, names)

    # noise currents by block, with the node where each enters
    sources = {part.model: (characterise.NOISE_NETS[part.model], noise[part.name]) for part in parts
               if part.name in noise}
    return regulator, frequency, sources


def residual_paths(regulator, benches, names):
    """Each block's measured admittances less what its figures give, at the bench's points.

    The bias lines take the rows of PBIAS and NBIAS, summed over every block; the other blocks
    take the rows of the signal nodes."""
    frequency = next(iter(benches.values())).frequency
    owners = [(role, [benches[name]], SIGNAL) for role, name in names.items()]
    owners.append(("bias", list(benches.values()), blocks.BiasLines.NETS))

    paths = []
    for role, measured, rows in owners:
        for column in SUPPLY + SIGNAL:
            lumped = [regulator.block_admittance(role, hz, column) for hz in frequency]
            for row in rows:
                found = [bench.admittance[(row, column)] for bench in measured if (row, column) in bench.admittance]
                if not found:
                    continue
                residual = sum(found) - np.array([point[row] for point in lumped])
                if np.any(residual != 0):
                    paths.append(ResidualPath(role, row, column, frequency, residual))
    return paths
