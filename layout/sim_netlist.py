"""The extracted core as the benches simulate it: signoff's extraction with its shorted dummies
dropped and its parallel fingers merged.

A dummy transistor at the end of a matched row has its drain, gate, source and body on one rail.
It carries no current, and its capacitances join that rail to itself: dropped, it changes no
figure but the mismatch draws of the devices after it (failure 45).
But ngspice's operating point fails with the 68 that the drawn core holds: with them, Newton's
method, gmin stepping and source stepping all failed at ff_hot, 2.2 V and 60 uA, and the transient
operating point ended with VOUT at -0.95 V; without them, gmin stepping found 1.2014 V, as on the
schematic (design notes, failure 41). The extraction also gives each finger of a multi-finger
device as a device of its own, 293 where the schematic has 120. With them, gmin stepping still
failed at some corner and load after any change of the layout; merged into one device a set of
nets and length, with width, fingers, junction areas and perimeters summed, it converged there,
and VOUT moved by 26 uV where both converge (design notes, failure 44). The kit's threshold
mismatch scales with a device's whole area, so a merged device draws the spread of its fingers
together, but other numbers than they did (failure 45). signoff's LVS drops shorted
dummies and merges parallel devices before it matches; this script does the same before
simulation, and copies every other line as extracted.

The extraction names a net inside one of the core's blocks after the block's instance, as in
xcb_sense. Given the core's schematic, this script writes such a net as xcb.sense, the name that
ngspice gives the same net of the schematic core, so that a bench probes and sets the same names
on both views.

usage: python3 layout/sim_netlist.py EXTRACTED.spice OUT.spice [SCHEMATIC.spice]
"""
import pathlib
import sys

# the kit's MOS devices, as the extraction names them; each line is X D G S B MODEL params
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class NetlistError(Exception):
    """The extracted netlist cannot be read as one."""


def logical_lines(text):
    """The netlist's lines with continuation lines (leading '+') joined to the line above."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number with an optional scale letter (f, p, n, u, m)."""
    try:
        if text[-1] in SI:
            return float(text[:-1]) * SI[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"not a number: {text!r}") from None


def mos_device(line):
    """(name, [drain, gate, source, body], model, {param: text}, line) of a kit MOS line, else None."""
    words = line.split()
    if not words or words[0][0].upper() != "X":
        return None
    plain = [w for w in words[1:] if "=" not in w]
    if not plain or plain[-1].lower() not in MOS_MODELS:
        return None
    if len(plain) != 5:
        raise NetlistError(f"a MOS device without four nets: {line.strip()[:80]}")
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"a MOS device without {key}: {line.strip()[:80]}")
    return words[0], plain[:4], plain[4], params, line


def merged(devices):
    """One device line for parallel fingers: width, fingers, areas and perimeters summed.
    A device without parallel fingers keeps its line as extracted."""
    if len(devices) == 1:
        return devices[0][4]
    name, nets, model, params, _ = devices[0]
    params = dict(params)
    params["w"] = f"{sum(number(d[3]['w']) for d in devices):.6g}"
    params["ng"] = str(sum(int(number(d[3].get("ng", "1"))) for d in devices))
    for key in ("ad", "as", "pd", "ps"):
        if any(key in d[3] for d in devices):
            params[key] = f"{sum(number(d[3].get(key, '0')) for d in devices):.6g}"
    return " ".join([name, *nets, model] + [f"{k}={v}" for k, v in params.items()])


def block_instances(schematic_text, cell):
    """Lower-case names of the subcircuit instances inside the schematic's .subckt CELL."""
    names, inside = set(), False
    for line in logical_lines(schematic_text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X":
            names.add(words[0].lower())
    return names


def renamed(line, blocks):
    """A device or .subckt line with each net BLOCK_NET of a block instance written BLOCK.NET."""
    words = line.split()
    if not blocks or not words or (words[0][0].upper() not in "XCR" and words[0].lower() != ".subckt"):
        return line
    out = [words[0]]
    for word in words[1:]:
        prefix, _, rest = word.partition("_")
        if "=" not in word and rest and prefix.lower() in blocks:
            word = f"{prefix}.{rest}"
        out.append(word)
    return " ".join(out)


def simulated_netlist(text, source_name, blocks=()):
    """(netlist text, shorted dummies dropped, devices merged away); nets of the block instances
    in blocks renamed BLOCK.NET."""
    lines = [renamed(line, set(blocks)) for line in logical_lines(text)]
    if not any(l.lower().startswith(".subckt") for l in lines) or not any(
            l.lower().startswith(".ends") for l in lines):
        raise NetlistError("no .subckt ... .ends in the netlist")
    kept = []
    dropped = 0
    merged_away = 0
    groups = {}  # (drain, gate, source, body, model, l and other params) -> devices
    for line in lines:
        device = mos_device(line)
        if device is None:
            if line.lower().startswith(".ends"):
                for group in groups.values():
                    kept.append(merged(group))
                    merged_away += len(group) - 1
                groups = {}
            kept.append(line)
            continue
        name, nets, model, params, _ = device
        if len(set(nets)) == 1:
            dropped += 1
            continue
        same = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ng", "ad", "as", "pd", "ps")))
        groups.setdefault((*nets, model.lower(), same), []).append(device)
    if not any(l.split() and l.split()[0][0].upper() == "X" for l in kept):
        raise NetlistError("no device is left")
    header = [
        f"* generated by layout/sim_netlist.py from {source_name}: do not edit",
        f"* {dropped} shorted dummy transistors dropped, {merged_away} parallel fingers merged into "
        "their devices; every other line as extracted" + (", with block nets named BLOCK.NET" if blocks else ""),
    ]
    return "\n".join(header + kept) + "\n", dropped, merged_away


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    try:
        text = source.read_text()
        blocks = set()
        if len(argv) == 4:
            cells = [l.split()[1] for l in logical_lines(text) if l.lower().startswith(".subckt") and len(l.split()) > 1]
            blocks = block_instances(pathlib.Path(argv[3]).read_text(), cells[0] if cells else "")
            if not blocks:
                raise NetlistError(f"no block instance of {cells[0] if cells else 'the cell'} in {argv[3]}")
        text, dropped, merged_away = simulated_netlist(text, source.as_posix(), blocks)
    except (OSError, NetlistError) as error:
        print(f"sim_netlist: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}: {dropped} shorted dummies dropped, {merged_away} parallel fingers merged")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
