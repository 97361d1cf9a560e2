# SABLO waveform figures

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NS = 1e-9
SEED_V = 30e-6
SEED_TOLERANCE_V = 1e-6
START_CURRENT_MAX_A = 1e-6
EDGE_START_FRACTION = 0.1
MISSING_LATENCY_NS = 1000.0
MIN_SAMPLES = 10

# A coarser step misses the carrier peaks by more than 0.2 percent at 300 MHz.
MAX_STEP_S = 50e-12

STARTUP_COLUMNS = ("time", "data", "vdiff", "iprim")
KEYING_COLUMNS = ("time", "data", "vdiff", "pk", "ref", "clk", "ok")


class MeasureError(Exception):
    """A figure that cannot be measured from the record."""


@dataclass(frozen=True)
class Edge:
    time: float
    rising: bool
    index: int


def progress(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


def read_record(path, columns):
    """Read an ngspice wrdata record into a dict of arrays, one per header name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read record ({error})") from error

    # Split header and rows
    lines = text.splitlines()
    numbers = [number for number, line in enumerate(lines) if line.strip()]
    if not numbers:
        raise MeasureError(f"{path}: record is empty")
    names = lines[numbers[0]].split()
    body = lines[numbers[0] + 1:]
    numbers = [number + 1 for number in numbers[1:]]

    # Check header
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: header repeats {', '.join(duplicates)}")
    missing = [name for name in dict.fromkeys(("time", *columns)) if name not in names]
    if missing:
        raise MeasureError(f"{path}: record has no column {', '.join(missing)}")
    if len(numbers) < MIN_SAMPLES:
        raise MeasureError(f"{path}: only {len(numbers)} samples, at least {MIN_SAMPLES} needed")

    # Parse rows, and find the bad line only when the fast parser refuses them
    try:
        values = np.loadtxt(body, comments=None, ndmin=2)
        if values.shape[1] != len(names):
            raise ValueError
    except ValueError:
        raise MeasureError(f"{path}: {first_bad_line(lines, numbers, names)}") from None
    bad = np.argwhere(~np.isfinite(values))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path}: line {numbers[row]} has a non-finite {names[column]}")

    # Check time axis
    record = {name: values[:, column] for column, name in enumerate(names)}
    steps = np.diff(record["time"])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase at line {numbers[row]}")
    if steps.max() > MAX_STEP_S * (1 + 1e-6):
        raise MeasureError(
            f"{path}: time step reaches {steps.max() / 1e-12:.1f} ps, "
            f"at most {MAX_STEP_S / 1e-12:.0f} ps resolves the carrier"
        )
    progress(f"read {len(numbers)} samples of {len(names)} columns from {path}")
    return record


def first_bad_line(lines, numbers, names):
    for number in numbers:
        fields = lines[number - 1].split()
        if len(fields) != len(names):
            return f"line {number} has {len(fields)} fields, the header has {len(names)}"
        for name, field in zip(names, fields):
            if not is_number(field):
                return f"line {number} has '{field}' in column {name}"
    return "rows are not numeric"


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, values, level, rising):
    """Return the interpolated times and sample indices where values cross level."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before = values[index] - level
    after = values[index + 1] - level
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index]), index


def data_edges(record, vdd):
    """Return every crossing of DATA through VDD/2 in time order."""
    edges = []
    for rising in (True, False):
        times, indices = crossings(record["time"], record["data"], vdd / 2, rising)
        edges += [Edge(float(t), rising, int(i)) for t, i in zip(times, indices)]
    return sorted(edges, key=lambda edge: edge.time)


def rising_edge_start(record, edges, position, vdd):
    """Return the last sample before a rising edge at which DATA is below 10% of VDD."""
    edge = edges[position]
    earliest = edges[position - 1].index + 1 if position > 0 else 0
    low = np.nonzero(record["data"][earliest:edge.index + 1] < EDGE_START_FRACTION * vdd)[0]
    if not len(low):
        raise MeasureError(
            f"rising DATA edge at {edge.time / NS:.3f} ns does not start below 10% of VDD"
        )
    return earliest + int(low[-1])


def check_seed(record, edges, vdd):
    """Fail unless vdiff holds the 30 uV seed at the start of every rising DATA edge."""
    for position, edge in enumerate(edges):
        if not edge.rising:
            continue
        start = rising_edge_start(record, edges, position, vdd)
        seed = record["vdiff"][start]
        if abs(seed - SEED_V) > SEED_TOLERANCE_V:
            raise MeasureError(
                f"vdiff is {seed / 1e-6:.3f} uV at {record['time'][start] / NS:.3f} ns, "
                f"the start of the rising DATA edge at {edge.time / NS:.3f} ns, "
                f"and must be {SEED_V / 1e-6:.0f} uV within {SEED_TOLERANCE_V / 1e-6:.0f} uV"
            )


def check_start_current(record):
    """Fail unless the primary carries no current at the first sample."""
    current = record["iprim"][0]
    if abs(current) > START_CURRENT_MAX_A:
        raise MeasureError(
            f"|iprim| is {abs(current) / 1e-6:.3f} uA at the first sample, "
            f"at most {START_CURRENT_MAX_A / 1e-6:.0f} uA is allowed"
        )


def window(record, start, stop, label, closed=False):
    """Return the mask of samples from start to stop, failing on an empty window."""
    time = record["time"]
    mask = (time >= start) & ((time <= stop) if closed else (time < stop))
    if np.count_nonzero(mask) < 2:
        raise MeasureError(
            f"{label} from {start / NS:.3f} to {stop / NS:.3f} ns holds too few samples"
        )
    return mask


def startup_figures(record, vdd, final_from_ns=400.0, final_to_ns=500.0):
    """Return t90_ns, the time from the rising DATA edge to 90% of the final amplitude."""
    check_positive(vdd, "VDD")
    if not 0 <= final_from_ns < final_to_ns:
        raise MeasureError("final-amplitude window must satisfy 0 <= from < to")
    time = record["time"]
    magnitude = np.abs(record["vdiff"])

    # Check seed and start current
    edges = data_edges(record, vdd)
    check_seed(record, edges, vdd)
    check_start_current(record)
    rising = [edge for edge in edges if edge.rising]
    if not rising:
        raise MeasureError("DATA never rises through VDD/2")
    edge = rising[0]
    progress(f"rising DATA edge at {edge.time / NS:.3f} ns")

    # Find final amplitude
    start = edge.time + final_from_ns * NS
    stop = edge.time + final_to_ns * NS
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"final-amplitude window {start / NS:.3f} to {stop / NS:.3f} ns lies outside "
            f"the record, which ends at {time[-1] / NS:.3f} ns"
        )
    final = magnitude[window(record, start, stop, "final-amplitude window", closed=True)].max()
    if final <= 0:
        raise MeasureError("vdiff is zero throughout the final-amplitude window")
    level = 0.9 * final
    progress(f"final amplitude {final:.6g} V")

    # Find first sample at 90%
    first = int(np.searchsorted(time, edge.time, side="left"))
    reached = np.nonzero(magnitude[first:] >= level)[0]
    if not len(reached):
        raise MeasureError(f"|vdiff| never reaches 90% of {final:.6g} V")
    index = first + int(reached[0])
    if index == 0 or magnitude[index - 1] >= level:
        raise MeasureError(
            f"|vdiff| is already at 90% of {final:.6g} V at the DATA edge, "
            f"so the carrier did not grow from its seed"
        )

    # Interpolate crossing time
    fraction = (level - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
    reach = time[index - 1] + fraction * (time[index] - time[index - 1])
    return {"t90_ns": (max(reach, edge.time) - edge.time) / NS}


def first_between(times, start, stop):
    """Return the first time strictly between start and stop, or None."""
    inside = times[(times > start) & (times < stop)]
    return float(inside[0]) if len(inside) else None


def keying_figures(
    record,
    vdd,
    bits,
    bit_ns,
    on_min_v=1.8,
    off_max_v=0.05,
    carrier_window_ns=100.0,
    flag_from_ns=250.0,
):
    """Return the flag latencies, bit errors and on amplitude of a keyed record."""
    check_positive(vdd, "VDD")
    check_positive(bit_ns, "bit time")
    if not bits or set(bits) - {"0", "1"}:
        raise MeasureError(f"bit pattern '{bits}' must be a string of 0 and 1")
    if not 0 < carrier_window_ns <= bit_ns or not 0 <= flag_from_ns < bit_ns:
        raise MeasureError("carrier and flag windows must lie inside one bit")
    time = record["time"]
    bit = bit_ns * NS
    pattern = [value == "1" for value in bits]
    half_step = 0.5 * float(np.median(np.diff(time)))
    if time[0] > half_step or time[-1] < len(bits) * bit - half_step:
        raise MeasureError(
            f"record from {time[0] / NS:.3f} to {time[-1] / NS:.3f} ns does not cover "
            f"{len(bits)} bits of {bit_ns:g} ns"
        )

    # Check DATA against the pattern
    middles = (np.arange(len(bits)) + 0.5) * bit
    for k, (middle, value) in enumerate(zip(middles, pattern)):
        if (np.interp(middle, time, record["data"]) >= vdd / 2) != value:
            raise MeasureError(f"DATA at the middle of bit {k} does not match '{bits[k]}'")
    edges = data_edges(record, vdd)
    measured_edges = [edge for edge in edges if edge.time < len(bits) * bit]
    levels = [bool(record["data"][0] >= vdd / 2)] + pattern
    expected = sum(a != b for a, b in zip(levels, levels[1:]))
    if len(measured_edges) != expected:
        raise MeasureError(
            f"DATA has {len(measured_edges)} edges, the bit pattern needs {expected}"
        )
    check_seed(record, edges, vdd)

    # Find clock, flag and detector crossings
    clock, _ = crossings(time, record["clk"], vdd / 2, True)
    if len(clock) < 2:
        raise MeasureError("CLK rises fewer than twice")
    period = (clock[-1] - clock[0]) / (len(clock) - 1)
    flags = {rising: crossings(time, record["ok"], vdd / 2, rising)[0] for rising in (True, False)}
    difference = record["pk"] - record["ref"]
    detector = {rising: crossings(time, difference, 0.0, rising)[0] for rising in (True, False)}
    progress(f"{len(measured_edges)} DATA edges, clock period {period / NS:.3f} ns")

    # Measure latency of each edge
    # The detector search stops at the next DATA edge, like the flag search, so that a
    # crossing caused by a later edge is never credited to this one.
    latency = {True: [], False: []}
    measured = {True: [], False: []}
    for position, edge in enumerate(edges):
        if edge.time >= len(bits) * bit:
            break
        limit = edges[position + 1].time if position + 1 < len(edges) else time[-1]
        flag = first_between(flags[edge.rising], edge.time, limit)
        cross = first_between(detector[edge.rising], edge.time, limit)
        if flag is None:
            measured[edge.rising].append(MISSING_LATENCY_NS)
            latency[edge.rising].append(MISSING_LATENCY_NS)
            progress(f"edge at {edge.time / NS:.3f} ns: no flag edge")
            continue
        before = clock[clock < flag]
        if not len(before):
            raise MeasureError(f"no CLK rise before the flag edge at {flag / NS:.3f} ns")
        delay = flag - before[-1]
        measured[edge.rising].append((flag - edge.time) / NS)
        if cross is None:
            latency[edge.rising].append(MISSING_LATENCY_NS)
            progress(f"edge at {edge.time / NS:.3f} ns: no detector crossing")
            continue
        worst_phase = cross - edge.time + period + delay
        latency[edge.rising].append(max(flag - edge.time, worst_phase) / NS)
        progress(
            f"edge at {edge.time / NS:.3f} ns: flag after {(flag - edge.time) / NS:.3f} ns, "
            f"worst phase {worst_phase / NS:.3f} ns"
        )
    for rising, name in ((True, "rising"), (False, "falling")):
        if not latency[rising]:
            raise MeasureError(f"the bit pattern has no {name} DATA edge")

    # Count bit errors
    errors = 0
    on_peaks = []
    magnitude = np.abs(record["vdiff"])
    ok_high = record["ok"] >= vdd / 2
    for k, value in enumerate(pattern):
        start, stop = k * bit, (k + 1) * bit
        carrier = window(record, stop - carrier_window_ns * NS, stop, f"bit {k} carrier window")
        flag = window(record, start + flag_from_ns * NS, stop, f"bit {k} flag window")
        peak = magnitude[carrier].max()
        carrier_wrong = peak < on_min_v if value else peak > off_max_v
        flag_wrong = bool(np.any(ok_high[flag] != value))
        if value:
            on_peaks.append(peak)
        if carrier_wrong or flag_wrong:
            errors += 1
            progress(f"bit {k} is an error (carrier {peak:.4g} V, flag wrong {flag_wrong})")
    if not on_peaks:
        raise MeasureError("the bit pattern has no on bit")

    return {
        "ok_rise_ns": max(latency[True]),
        "ok_fall_ns": max(latency[False]),
        "ok_rise_measured_ns": max(measured[True]),
        "ok_fall_measured_ns": max(measured[False]),
        "errors": errors,
        "amplitude_v": min(on_peaks),
    }


def check_positive(value, label):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{label} must be a positive number, not {value}")


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sablo.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    startup = commands.add_parser("startup", help="time to 90%% of the final amplitude")
    startup.add_argument("file", help="wrdata record with time, data, vdiff and iprim")
    startup.add_argument("--vdd", type=float, required=True, help="supply of the run (V)")
    startup.add_argument("--final-from-ns", type=float, default=400.0,
                         help="start of the final-amplitude window after the DATA edge")
    startup.add_argument("--final-to-ns", type=float, default=500.0,
                         help="end of the final-amplitude window after the DATA edge")

    keying = commands.add_parser("keying", help="flag latency, bit errors and amplitude")
    keying.add_argument("file", help="wrdata record with time, data, vdiff, pk, ref, clk and ok")
    keying.add_argument("--vdd", type=float, required=True, help="supply of the run (V)")
    keying.add_argument("--bits", required=True, help="bit pattern from t = 0, such as 011010")
    keying.add_argument("--bit-ns", type=float, required=True, help="bit time (ns)")
    keying.add_argument("--on-min-v", type=float, default=1.8,
                        help="least carrier peak of an on bit in its last window (V)")
    keying.add_argument("--off-max-v", type=float, default=0.05,
                        help="largest carrier peak of an off bit in its last window (V)")
    keying.add_argument("--carrier-window-ns", type=float, default=100.0,
                        help="length of the carrier window at the end of each bit")
    keying.add_argument("--flag-from-ns", type=float, default=250.0,
                        help="time into each bit after which OK must match the bit")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.command == "startup":
            record = read_record(arguments.file, STARTUP_COLUMNS)
            figures = startup_figures(
                record, arguments.vdd, arguments.final_from_ns, arguments.final_to_ns
            )
        else:
            record = read_record(arguments.file, KEYING_COLUMNS)
            figures = keying_figures(
                record,
                arguments.vdd,
                arguments.bits,
                arguments.bit_ns,
                on_min_v=arguments.on_min_v,
                off_max_v=arguments.off_max_v,
                carrier_window_ns=arguments.carrier_window_ns,
                flag_from_ns=arguments.flag_from_ns,
            )
        text = format_figures(figures)
    except MeasureError as error:
        print(f"measure: FAILED: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
