"""Checks on the project's own files: circuits, benches, the planted fault and the pending list.

These are not the sign-off's checks (signoff judges the figures); they hold the rules that the
circuits and benches are written to: kit devices only inside the macro, a reason beside every
device, no multiplier on the project's own subcircuits, every locked figure printed by its bench,
and planted faults that apply to the circuits and the layout script.
"""
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim"}


def own_subcircuits():
    names = set()
    for path in CIRCUITS.glob("*.spice"):
        names |= set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
    return names


def element_lines(path):
    """(line number, text) of every element line, continuation lines joined."""
    out = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*") or text.startswith("."):
            continue
        if text.startswith("+"):
            out[-1] = (out[-1][0], out[-1][1] + " " + text[1:])
            continue
        out.append((number, text))
    return out


def instance_model(text):
    """The subcircuit that an X line instantiates: the last word before the first parameter."""
    words = text.split("$")[0].split()
    plain = [w for w in words[1:] if "=" not in w]
    return plain[-1].lower()


def test_circuits_exist():
    names = {p.stem for p in CIRCUITS.glob("*.spice")}
    for cell in ["skoldo", "ldo_core", "ldo_ea", "ldo_cbuf", "ldo_buf", "ldo_ff", "ldo_pass",
                 "ldo_bias", "ldo_divider", "ldo_cout"]:
        assert cell in names, f"circuits/{cell}.spice is missing"


def test_only_kit_devices_and_marked_wire_loads():
    own = own_subcircuits()
    for path in CIRCUITS.glob("*.spice"):
        for number, text in element_lines(path):
            kind = text[0].upper()
            if kind == "X":
                model = instance_model(text)
                assert model in KIT_DEVICES or model in own, f"{path.name}:{number}: unknown device {model}"
            elif kind == "C" and path.name == "ldo_core.spice":
                assert "estimate" in text, f"{path.name}:{number}: a wire load must say that it is an estimate"
            else:
                pytest.fail(f"{path.name}:{number}: '{text[:40]}' is not a kit device")


def test_every_kit_device_has_a_reason_beside_it():
    for path in CIRCUITS.glob("*.spice"):
        for number, text in element_lines(path):
            if text[0].upper() == "X" and instance_model(text) in KIT_DEVICES:
                assert "$" in text and text.split("$", 1)[1].strip(), f"{path.name}:{number}: no reason beside the device"


def test_no_multiplier_on_own_subcircuits():
    own = own_subcircuits()
    for path in CIRCUITS.glob("*.spice"):
        for number, text in element_lines(path):
            if text[0].upper() == "X" and instance_model(text) in own:
                assert not re.search(r"\bm\s*=", text.split("$")[0], re.I), f"{path.name}:{number}: m= on an own subcircuit"


def locked_rows():
    limits = tomllib.loads((ROOT / "signoff/skoldo.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/skoldo.toml").read_text())
    return limits["spec"] + config.get("spec", []), {b["name"]: b for b in config["bench"]}


def test_every_row_figure_is_printed_by_its_bench():
    rows, benches = locked_rows()
    for row in rows:
        bench, figure = row["figure"].split(".")
        assert bench in benches, f"row {row['name']}: no bench {bench}"
        if "command" in benches[bench]:
            script = ROOT / benches[bench]["command"].split()[1]
            assert re.search(rf'report\(\s*"{figure}"', script.read_text()), \
                f"row {row['name']}: {figure} is not reported by {script.name}"
            continue
        deck = (ROOT / benches[bench]["deck"]).read_text()
        assert re.search(rf"(meas\s+\w+\s+{figure}\b|let\s+{figure}\b|print\s+.*\b{figure}\b)", deck), \
            f"row {row['name']}: {figure} is not made in {benches[bench]['deck']}"


def test_benches_include_the_whole_regulator():
    _, benches = locked_rows()
    for bench in benches.values():
        if "command" in bench:
            continue
        deck = (ROOT / bench["deck"]).read_text()
        assert ".include ../circuits/skoldo.spice" in deck, f"{bench['deck']} does not include circuits/skoldo.spice"


def test_fault_patches_say_so_and_apply(tmp_path):
    config = tomllib.loads((ROOT / "signoff/skoldo.toml").read_text())
    faults = [f for f in config.get("fault", []) if "patch" in f]
    assert faults, "no planted circuit fault"
    for fault in faults:
        patch = ROOT / fault["patch"]
        assert "deliberate test bug" in patch.read_text().splitlines()[0]
        copy = tmp_path / patch.stem
        shutil.copytree(CIRCUITS, copy / "circuits")
        shutil.copytree(ROOT / "layout", copy / "layout")
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


def test_layout_fault_patch_says_so_and_applies(tmp_path):
    config = tomllib.loads((ROOT / "signoff/ldo_core.toml").read_text())
    faults = [f for f in config.get("fault", []) if "patch" in f]
    assert faults, "no planted layout fault"
    for fault in faults:
        patch = ROOT / fault["patch"]
        assert "deliberate test bug" in patch.read_text().splitlines()[0]
        shutil.copytree(ROOT / "layout", tmp_path / "layout", dirs_exist_ok=True)
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


def test_pending_rows_have_a_key_and_a_reason():
    lines = (ROOT / "signoff/pending").read_text().splitlines()
    rows = [l for l in lines if l.strip() and not l.startswith("#")]
    assert rows, "signoff/pending is empty"
    for line in rows:
        key, _, reason = line.partition(" ")
        assert key and reason.strip(), f"pending row without a reason: {line}"
