"""Print the recorded sweeps' and crossings' tables for doc/verification.rst.

Reads spec/values.csv of the three sweep folders that `make sweeps` writes and
prints the tables of the sections "Supply and temperature", "Trim code" and
"Start-up over mismatch" as reStructuredText, to be pasted into that document.
With --crossings it reads instead the run folders that `make crossings` writes
and prints the table of the section "Crossings of the ranges" with a summary of
the block benches. It simulates nothing.
"""

import argparse
import csv
import re
import statistics
import sys
import tomllib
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


# Crossings of the ranges

STUDIES = "signoff/studies/sablo_studies.toml"
CROSSING_LABELS = {
    "sf": "sf",
    "fs": "fs",
    "slow_passives_low": "ss, res and cap low",
    "fast_passives_high": "ff, res and cap high",
    "fast_low_supply": "ff",
    "slow_high_supply": "ss",
}
# "name = value", or a .meas line that adds "at=" or "from= ... to=" after the value
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from)=.*)?\s*")


def corner_supplies(config):
    """{corner: its own supply} from the studies configuration."""
    path = Path(config)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def run_figures(folder):
    """Every 'name = number' line of a run's run.log and post.log, the later line winning."""
    figures = {}
    log = folder / "run.log"
    if not log.is_file():
        raise SweepError(f"{log} is missing")
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if line.lstrip().startswith("error:") or "FAILED" in line:
                raise SweepError(f"{path} reports '{line.strip()}'")
            match = FIGURE_LINE.fullmatch(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def read_runs(folder, bench, supplies, names):
    """{(corner, vdd, temp): figures} of every run of a bench in a study folder."""
    bench_folder = Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise SweepError(f"{bench_folder} is missing; run `make crossings`")
    runs = {}
    for run in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        corner = max((name for name in supplies if run.name == name or run.name.startswith(name + "_")),
                     key=len, default=None)
        if corner is None:
            raise SweepError(f"{run} names no corner of {STUDIES}")
        words = run.name[len(corner):].strip("_").split("_")
        conditions = dict(zip(words[0::2], map(float, words[1::2]))) if words != [""] else {}
        figures = run_figures(run)
        lacking = [name for name in names if name not in figures]
        if lacking:
            raise SweepError(f"{run} has no {', '.join(lacking)}")
        key = (corner, conditions.get("vdd", supplies[corner]), conditions.get("temp"))
        runs[key] = figures
    if not runs:
        raise SweepError(f"{bench_folder} holds no run")
    return runs


def crossing_table(folders, supplies):
    startup_names = ("amplitude_v", "vgs_peak_v", "t90_ns", "frequency_mhz", "tank_low_v")
    keying_names = ("ok_rise_ns", "ok_fall_ns", "errors", "tank_low_v")
    startup, keying = {}, {}
    for folder in folders:
        startup.update(read_runs(folder, "startup", supplies, startup_names))
        keying.update(read_runs(folder, "keying", supplies, keying_names))
    if set(startup) != set(keying):
        raise SweepError("the start-up and keying runs are not at the same points")
    rows = []
    for corner, vdd in sorted({key[:2] for key in startup}, key=lambda key: (list(CROSSING_LABELS).index(key[0]), key[1])):
        points = [key for key in startup if key[:2] == (corner, vdd)]
        first = lambda name: [startup[key][name] for key in points]
        second = lambda name: [keying[key][name] for key in points]
        rows.append([
            f"{CROSSING_LABELS.get(corner, corner)}, {vdd:g} V",
            span(first("amplitude_v"), 2),
            fixed(max(first("vgs_peak_v")), 2),
            span(first("t90_ns"), 1),
            span(first("frequency_mhz"), 1),
            fixed(min(first("tank_low_v") + second("tank_low_v")), 3),
            f"{span(second('ok_rise_ns'), 1)}, {span(second('ok_fall_ns'), 1)}",
            f"{max(second('errors')):.0f}",
        ])
    return list_table(["Crossing", "Amplitude (V)", "Peak core abs(Vgs) (V)", "t90 (ns)", "Frequency (MHz)",
                       "Lowest tank node (V)", "Flag rise, fall (ns)", "Errors"], rows)


def block_summary(folder, supplies):
    """Ranges of the block benches' figures at the crossings, one line a figure."""
    benches = {
        "tank": ("c_code2_pf", "q_code2"),
        "detector": ("flag_amplitude_v", "idle_margin_v", "replica_ua"),
        "comparator": ("delay_ns", "charge_steady_ff", "gate_stress_v", "errors"),
    }
    lines = []
    for bench, names in benches.items():
        runs = read_runs(folder, bench, supplies, names)
        for name in names:
            for vdd in sorted({key[1] for key in runs}):
                values = {key: figures[name] for key, figures in runs.items() if key[1] == vdd}
                low, high = min(values, key=values.get), max(values, key=values.get)
                lines.append(f"- {bench} {name} at {vdd:g} V: {values[low]:.4g} ({low[0]}, {low[2]:g} C) "
                             f"to {values[high]:.4g} ({high[0]}, {high[2]:g} C)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the recorded sweeps for doc/verification.rst")
    parser.add_argument("--runs", default="build/studies", help="folder holding sweeps_supply, sweeps_trim and sweeps_mismatch")
    parser.add_argument("--crossings", action="store_true",
                        help="print the crossings' table from crossings_skewed, crossings_supply and crossings_blocks instead")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    try:
        if args.crossings:
            supplies = corner_supplies(STUDIES)
            print(crossing_table([runs / "crossings_skewed", runs / "crossings_supply"], supplies))
            print("\nBlock benches at the crossings\n")
            print(block_summary(runs / "crossings_blocks", supplies))
            return 0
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
