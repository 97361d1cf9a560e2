"""Print the recorded sweeps' tables for doc/verification.rst.

Reads spec/values.csv of the three sweep folders that `make sweeps` writes and
prints the tables of the sections "Supply and temperature", "Trim code" and
"Start-up over mismatch" as reStructuredText, to be pasted into that document.
It simulates nothing.
"""

import argparse
import csv
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
SUPPLIES = (2.7, 3.3, 4.2, 5.25)
TEMPERATURES = (-40, 27, 105)
CODES = (0, 1, 2, 3)


class SweepError(Exception):
    """A run folder or a value that is missing."""


def read_values(folder):
    """{row: {(corner, sample, conditions): value}} from a sweep's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SweepError(f"{path} is missing; run `make sweeps`")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            words = record["where"].split()
            corner, sample, conditions = words[0], None, {}
            rest = words[1:]
            if rest[:1] == ["sample"]:
                sample, rest = int(rest[1]), rest[2:]
            for word in rest:
                key, _, value = word.partition("=")
                conditions[key] = float(value)
            try:
                value = float(record["value"])
            except ValueError:
                raise SweepError(f"{path}: row {record['row']} at {record['where']} has no number") from None
            table.setdefault(record["row"], {})[(corner, sample, tuple(sorted(conditions.items())))] = value
    return table


def get(table, row, corner, sample=None, **conditions):
    key = (corner, sample, tuple(sorted((name, float(value)) for name, value in conditions.items())))
    try:
        return table[row][key]
    except KeyError:
        raise SweepError(f"no {row} at {corner} {sample or ''} {conditions}") from None


def fixed(value, places):
    return f"{value:.{places}f}"


def span(values, places):
    low, high = fixed(min(values), places), fixed(max(values), places)
    return low if low == high else f"{low} to {high}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + rows:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return "\n".join(lines)


def supply_tables(table):
    transistor, model = [], []
    for corner in CORNERS:
        for vdd in SUPPLIES:
            at = [dict(temp=temp, vdd=vdd) for temp in TEMPERATURES]
            values = lambda row: [get(table, row, corner, **point) for point in at]
            name = f"{corner}, {vdd:g} V"
            transistor.append([
                name,
                ", ".join(fixed(v, 2) for v in values("supply_amplitude")),
                span(values("supply_frequency"), 1),
                ", ".join(fixed(v, 2) for v in values("supply_idd")),
                span(values("supply_idd_start"), 1),
                span(values("supply_idd_peak"), 1),
                span(values("supply_t90"), 1),
            ])
            model.append([
                name,
                ", ".join(fixed(v, 2) for v in values("model_supply_amplitude")),
                fixed(max(abs(v) for v in values("model_supply_error")), 2),
                span(values("model_supply_frequency"), 1),
                fixed(max(abs(v) for v in values("model_supply_frequency_error")), 2),
            ])
    first = list_table(["Corner, supply", "Amplitude (V), -40, 27, 105 C", "Frequency (MHz)",
                        "Current oscillating (mA), -40, 27, 105 C", "Current, first 20 ns (mA)",
                        "Peak current (mA)", "t90 (ns)"], transistor)
    second = list_table(["Corner, supply", "Model amplitude (V), -40, 27, 105 C", "Amplitude error, worst (%)",
                         "Model frequency (MHz)", "Frequency error, worst (%)"], model)
    return first + "\n\n" + second


def trim_table(table):
    rows = []
    for corner in CORNERS:
        for code in CODES:
            rows.append([
                f"{corner}, code {code}",
                fixed(get(table, "trim_amplitude", corner, code=code), 2),
                fixed(get(table, "trim_frequency", corner, code=code), 1),
                fixed(get(table, "model_trim_amplitude", corner, code=code), 2),
                fixed(abs(get(table, "model_trim_error", corner, code=code)), 2),
                fixed(get(table, "model_trim_frequency", corner, code=code), 1),
                fixed(abs(get(table, "model_trim_frequency_error", corner, code=code)), 2),
            ])
    return list_table(["Corner, code", "Amplitude (V)", "Frequency (MHz)", "Model amplitude (V)",
                       "Amplitude error (%)", "Model frequency (MHz)", "Frequency error (%)"], rows)


def mismatch_table(table):
    rows = []
    for corner in ("slow", "fast"):
        samples = {}
        for row in ("mismatch_amplitude", "mismatch_t90", "mismatch_frequency"):
            samples[row] = {key[1]: value for key, value in table.get(row, {}).items()
                            if key[0] == corner and key[1] is not None}
            if not samples[row]:
                raise SweepError(f"no {row} samples at {corner}")
        count = len(samples["mismatch_amplitude"])
        amplitude, t90, frequency = (samples[row] for row in ("mismatch_amplitude", "mismatch_t90", "mismatch_frequency"))
        low = min(amplitude, key=amplitude.get)
        slow_start = max(t90, key=t90.get)
        rows += [
            [f"{corner}, {count} samples", "Amplitude (V)", fixed(statistics.mean(amplitude.values()), 3),
             fixed(statistics.stdev(amplitude.values()), 4), f"{amplitude[low]:.3f} (sample {low})"],
            [f"{corner}, {count} samples", "t90 (ns)", fixed(statistics.mean(t90.values()), 1),
             fixed(statistics.stdev(t90.values()), 2), f"{t90[slow_start]:.1f} (sample {slow_start})"],
            [f"{corner}, {count} samples", "Frequency (MHz)", fixed(statistics.mean(frequency.values()), 2),
             fixed(statistics.stdev(frequency.values()), 3), span(frequency.values(), 2)],
        ]
    return list_table(["Corner", "Figure", "Mean", "Sigma", "Worst"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the recorded sweeps for doc/verification.rst")
    parser.add_argument("--runs", default="build/studies", help="folder holding sweeps_supply, sweeps_trim and sweeps_mismatch")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    try:
        print("Supply and temperature\n")
        print(supply_tables(read_values(runs / "sweeps_supply")))
        print("\nTrim code\n")
        print(trim_table(read_values(runs / "sweeps_trim")))
        print("\nStart-up over mismatch\n")
        print(mismatch_table(read_values(runs / "sweeps_mismatch")))
    except SweepError as error:
        print(f"sweep_tables: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
