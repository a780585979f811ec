"""benches/sweep_table.py: the supply dip sweep's table from signoff's values.csv."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("sweep_table", ROOT / "benches" / "sweep_table.py")
sweep_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_table)


def test_reads_each_run_with_both_figures():
    runs = sweep_table.read_runs(CASES / "sweep_values.csv")
    assert len(runs) == 4
    assert runs[("tt", 1.5, 1.0, "30u")] == {"peak": 1.41, "error": 2.0}
    assert runs[("ss_cold", 2.2, 1.0, "2u")]["peak"] == pytest.approx(1.3)


def test_misses_are_the_high_peak_and_the_large_error():
    runs = sweep_table.read_runs(CASES / "sweep_values.csv")
    assert sweep_table.misses(runs) == [("tt", 1.5, 0.0, "30u"), ("tt", 1.5, 1.0, "30u")]
    text = sweep_table.table(runs)
    assert "1.410 /  2.00*" in text
    assert "1.250 /  1.50 " in text
    assert "ss_cold, 2.2 V" in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_highest_peak_and_largest_error_in_either_order(order):
    runs = {("a", 1.5, 1.0, "2u"): {"peak": 1.30, "error": 6.0},
            ("b", 1.5, 1.0, "2u"): {"peak": 1.40, "error": 1.0}}
    runs = dict(list(runs.items())[::order])
    by_peak, by_error = sweep_table.worst(runs)
    assert by_peak[0] == "b"
    assert by_error[0] == "a"


def test_hold_times_in_microseconds():
    assert sweep_table.hold_us("30u") == pytest.approx(30.0)
    assert sweep_table.hold_us("3e-05") == pytest.approx(30.0)
    assert sweep_table.hold_us("500n") == pytest.approx(0.5)


def test_a_run_without_its_error_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "event_peak,tt case=0.0 hold=2u level=1.0 vdd=1.5,1.25,V,extracted\n")
    with pytest.raises(sweep_table.BadInput, match="lacks error"):
        sweep_table.read_runs(values)


def test_a_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "event_peak,tt case=0.0 hold=2u level=1.0 vdd=1.5,1.2x5,V,extracted\n")
    with pytest.raises(sweep_table.BadInput, match="not a number"):
        sweep_table.read_runs(values)


def test_a_where_without_the_dip_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nevent_peak,tt vdd=1.5,1.25,V,extracted\n")
    with pytest.raises(sweep_table.BadInput, match="without level"):
        sweep_table.read_runs(values)


def test_a_missing_file_fails_the_command(tmp_path, capsys):
    assert sweep_table.main([str(tmp_path / "absent.csv")]) == 1
    assert "sweep_table:" in capsys.readouterr().err


def test_a_file_without_event_values_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npsrr,tt vdd=1.5,30,dB,extracted\n")
    with pytest.raises(sweep_table.BadInput, match="no event_peak"):
        sweep_table.read_runs(values)
