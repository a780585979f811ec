"""layout/tie_reach.py: how far each part of an active lies from its tie (latch-up rules LU.a, LU.b)."""
import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("tie_reach", ROOT / "layout" / "tie_reach.py")
tie_reach = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tie_reach)

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}


def gds(case, tmp_path, reverse=False):
    """The case's rectangles as a one-cell GDS."""
    rows = [line.split() for line in (CASES / case).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, *coords in (rows[::-1] if reverse else rows):
        x0, y0, x1, y1 = map(float, coords)
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / (case.replace(".txt", ".gds"))
    layout.write(str(path))
    return str(path)


def test_known_answers_and_each_well_its_own_tie(tmp_path):
    results = tie_reach.measure(gds("tie_reach_known.txt", tmp_path))
    assert results["LU.b"][0] == pytest.approx(6.40, abs=0.02)
    # well B's tie, 2 um away, does not count for well A's active
    assert results["LU.a"][0] == pytest.approx(24.40, abs=0.02)
    assert tie_reach.main(["tie_reach.py", gds("tie_reach_known.txt", tmp_path)]) == 1
    assert tie_reach.main(["tie_reach.py", gds("tie_reach_known.txt", tmp_path), "25"]) == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_the_farthest_active_is_the_worst_in_either_order(tmp_path, reverse):
    results = tie_reach.measure(gds("tie_reach_two_actives.txt", tmp_path, reverse))
    reach, place = results["LU.b"]
    assert reach == pytest.approx(10.0, abs=0.02)
    assert 19.5 < place[0] < 21.5
    assert results["LU.a"][0] == pytest.approx(4.0, abs=0.02)
    assert tie_reach.main(["tie_reach.py", gds("tie_reach_two_actives.txt", tmp_path, reverse)]) == 0


def test_an_active_with_no_tie_fails(tmp_path, capsys):
    assert tie_reach.measure(gds("tie_reach_no_tie.txt", tmp_path))["LU.b"][0] is None
    assert tie_reach.main(["tie_reach.py", gds("tie_reach_no_tie.txt", tmp_path)]) == 1
    assert "no tie at all" in capsys.readouterr().out


def test_a_missing_garbled_or_incomplete_layout_cannot_be_measured(tmp_path, capsys):
    assert tie_reach.main(["tie_reach.py", str(tmp_path / "absent.gds")]) == 2
    assert tie_reach.main(["tie_reach.py", str(CASES / "tie_reach_known.txt")]) == 2
    assert tie_reach.main(["tie_reach.py", gds("tie_reach_no_p_active.txt", tmp_path)]) == 2
    assert "no P+ active" in capsys.readouterr().out
    assert tie_reach.main(["tie_reach.py", gds("tie_reach_known.txt", tmp_path), "twenty"]) == 2
