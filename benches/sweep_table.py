#!/usr/bin/env python3
"""Supply dip sweep table"""

import argparse
import sys
from pathlib import Path

PEAK_MAX_V = 1.32
ERROR_MAX_PCT = 5.0


class BadInput(Exception):
    pass


def run_fields(name):
    """Corner and named parameters of one run, from its folder's name (tt_case_0.0_hold_2u_level_1.0_vdd_1.5)."""
    corner, sep, rest = name.partition("_case_")
    if not sep or not corner:
        raise BadInput(f"unreadable run folder: {name!r}")
    words = ("case_" + rest).split("_")
    if len(words) % 2:
        raise BadInput(f"unreadable run folder: {name!r}")
    fields = {"corner": corner}
    fields.update(zip(words[0::2], words[1::2]))
    for key in ("vdd", "level", "hold"):
        if key not in fields:
            raise BadInput(f"run folder without {key}: {name!r}")
    return fields


def printed(text, name):
    """The last value printed as 'name = number' in a run's log, else None."""
    value = None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                raise BadInput(f"{name} is not a number: {words[2]!r}") from None
    return value


def read_runs(folder):
    """({(corner, vdd, level, hold): {"peak": V, "error": %}}, [runs that gave no value]) from the
    event bench's run folders."""
    runs, failed = {}, []
    paths = sorted(p for p in Path(folder).iterdir() if p.is_dir()) if Path(folder).is_dir() else []
    if not paths:
        raise BadInput(f"{folder}: no run folders")
    for path in paths:
        fields = run_fields(path.name)
        key = (fields["corner"], float(fields["vdd"]), float(fields["level"]), fields["hold"])
        log = path / "run.log"
        text = log.read_text() if log.exists() else ""
        peak, error = printed(text, "event_peak_v"), printed(text, "event_error_pct")
        if peak is None or error is None:
            failed.append(key)
        else:
            runs[key] = {"peak": peak, "error": error}
    return runs, failed


def hold_us(text):
    """A hold such as 30u or 3e-05, in microseconds."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def worst(runs):
    """The run with the highest peak and the one with the largest error."""
    by_peak = max(runs, key=lambda key: runs[key]["peak"])
    by_error = max(runs, key=lambda key: runs[key]["error"])
    return by_peak, by_error


def misses(runs):
    return sorted(key for key, figures in runs.items()
                  if figures["peak"] > PEAK_MAX_V or figures["error"] > ERROR_MAX_PCT)


def table(runs):
    """One block per corner and input: rows of dip level, columns of hold time, 'peak V / error %'."""
    lines = []
    blocks = sorted({(key[0], key[1]) for key in runs})
    levels = sorted({key[2] for key in runs}, reverse=True)
    holds = sorted({key[3] for key in runs}, key=hold_us)
    for corner, vdd in blocks:
        lines.append(f"{corner}, {vdd:g} V: peak V / error % 50 us after VIN is back")
        lines.append("level    " + "".join(f"{hold_us(h):>16g} us" for h in holds))
        for level in levels:
            cells = []
            for hold in holds:
                figures = runs.get((corner, vdd, level, hold))
                if figures is None:
                    cells.append(f"{'-':>19}")
                    continue
                mark = "*" if figures["peak"] > PEAK_MAX_V or figures["error"] > ERROR_MAX_PCT else " "
                cells.append(f"{figures['peak']:>9.3f} / {figures['error']:>5.2f}{mark}")
            lines.append(f"{level:>5g} V " + "".join(cells))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the event bench's run folders (OUT/spec/event)")
    args = parser.parse_args(argv)
    print(f"reading {args.runs}")
    try:
        runs, failed = read_runs(args.runs)
    except (OSError, BadInput) as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    if not runs:
        print(f"sweep_table: none of {len(failed)} runs gave a value", file=sys.stderr)
        return 1
    print(table(runs))
    by_peak, by_error = worst(runs)
    print(f"highest peak: {runs[by_peak]['peak']:.3f} V at {by_peak}")
    print(f"largest error: {runs[by_error]['error']:.2f} % at {by_error}")
    missed = misses(runs)
    print(f"{len(missed)} of {len(runs)} runs miss 1.32 V or 5 % (marked *)")
    for key in failed:
        print(f"no value (the simulation failed, see its run.log): {key}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
