"""benches/sweep_table.py: the supply dip sweep's table from the event bench's run folders."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "tests" / "cases" / "sweep_runs"
spec = importlib.util.spec_from_file_location("sweep_table", ROOT / "benches" / "sweep_table.py")
sweep_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_table)


def test_reads_each_run_and_lists_the_failed_one():
    runs, failed = sweep_table.read_runs(RUNS)
    assert len(runs) == 4
    assert runs[("tt", 1.5, 1.0, "30u")] == {"peak": 1.41, "error": 2.0}
    assert runs[("ss_cold", 2.2, 1.0, "2u")]["peak"] == pytest.approx(1.3)
    assert failed == [("ff_hot", 1.5, 0.0, "5u")]


def test_misses_are_the_high_peak_and_the_large_error():
    runs, _ = sweep_table.read_runs(RUNS)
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


def test_the_last_printed_value_counts():
    assert sweep_table.printed("a = 1\nb = 2\na = 3\n", "a") == 3.0
    assert sweep_table.printed("b = 2\n", "a") is None


def test_a_garbled_value_fails():
    with pytest.raises(sweep_table.BadInput, match="not a number"):
        sweep_table.printed("event_peak_v = 1.2x5\n", "event_peak_v")


def test_a_folder_without_the_dip_fails(tmp_path):
    (tmp_path / "tt_case_0.0_vdd_1.5").mkdir()
    with pytest.raises(sweep_table.BadInput, match="without level"):
        sweep_table.read_runs(tmp_path)


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(sweep_table.BadInput, match="no run folders"):
        sweep_table.read_runs(tmp_path)
    with pytest.raises(sweep_table.BadInput, match="no run folders"):
        sweep_table.read_runs(tmp_path / "absent")


def test_the_command_fails_on_a_failed_run_and_on_a_missing_folder(tmp_path, capsys):
    assert sweep_table.main([str(RUNS)]) == 1
    assert "no value" in capsys.readouterr().out
    assert sweep_table.main([str(tmp_path / "absent")]) == 1
    assert "sweep_table:" in capsys.readouterr().err
