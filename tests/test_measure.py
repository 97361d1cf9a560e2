# Measurement module tests

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Put the project root on the path so that a plain pytest run finds the package.
sys.path.insert(0, str(ROOT))

from sablo import measure  # noqa: E402
from sablo.measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 3.3
SEED = 30e-6
CARRIER_HZ = 300e6

# Use 80 samples per carrier period, so that every carrier peak lands on a sample.
STEP = 1 / (CARRIER_HZ * 80)

BITS = "011010"
BIT_NS = 500.0
CLOCK_NS = 20.0
CLOCK_PHASE_NS = 3.0
FIGURE = re.compile(r"^\s*\w+\s*=", re.MULTILINE)
KEYING_NAMES = [
    "ok_rise_ns",
    "ok_fall_ns",
    "ok_rise_measured_ns",
    "ok_fall_measured_ns",
    "errors",
    "amplitude_v",
]


# Record builders

def time_axis(stop_ns):
    return np.arange(int(round(stop_ns * NS / STEP)) + 1) * STEP


def pwl(time, points):
    """Evaluate a piecewise-linear waveform given as (ns, value) points."""
    xs, ys = zip(*points)
    return np.interp(time, np.array(xs) * NS, ys)


def startup_record(edge_ns=0.0, stop_ns=600.0, shape="exponential", final_v=2.5,
                   tau_ns=10.0, ramp_ns=100.0, seed_v=SEED, start_current_a=0.0):
    time = time_axis(stop_ns)
    points = [(0.0, 0.0)] + ([(edge_ns, 0.0)] if edge_ns > 0 else [])
    data = pwl(time, points + [(edge_ns + 1, VDD), (stop_ns, VDD)])
    edge = (edge_ns + 0.5) * NS
    after = np.clip(time - edge, 0, None)
    if shape == "exponential":
        envelope = np.minimum(seed_v * np.exp(after / (tau_ns * NS)), final_v)
        vdiff = envelope * np.cos(2 * np.pi * CARRIER_HZ * after)
    elif shape == "ramp":
        vdiff = seed_v + (final_v - seed_v) * np.clip(after / (ramp_ns * NS), 0, 1)
    else:
        vdiff = np.full_like(time, seed_v)
    iprim = start_current_a + 1e-3 * (vdiff - vdiff[0]) / final_v
    return {"time": time, "data": data, "vdiff": vdiff, "iprim": iprim}


def exponential_t90(edge_ns=0.0, final_v=2.5, tau_ns=10.0):
    """Find the 90% time of the exponential record on a 0.05 ps grid."""
    growth = tau_ns * np.log(0.9 * final_v / SEED)
    after = np.arange((growth - 2) * NS, (growth + 4) * NS, 0.05e-12)
    envelope = np.minimum(SEED * np.exp(after / (tau_ns * NS)), final_v)
    magnitude = np.abs(envelope * np.cos(2 * np.pi * CARRIER_HZ * after))
    return after[np.argmax(magnitude >= 0.9 * final_v)] / NS


def clock_rises(stop_ns):
    count = int((stop_ns - CLOCK_PHASE_NS) // CLOCK_NS) + 1
    return CLOCK_PHASE_NS + 0.25 + CLOCK_NS * np.arange(count)


def keying_record(bits=BITS, detector_ns=(30, 60, 45, 80), clocks=(1, 1, 1, 1),
                  delay_ns=(2.0, 2.5, 1.5, 3.0), amplitudes=(2.2, 2.4, 2.0), seeds=None,
                  residue=None, no_flag=(), no_cross=(), ok_glitch=None, data_glitch=None):
    """Build a keyed record and the latencies that its construction gives."""
    stop_ns = len(bits) * BIT_NS
    time = time_axis(stop_ns)
    time_ns = time / NS
    levels = [0] + [int(value) for value in bits]
    boundaries = [(k * BIT_NS, levels[k + 1]) for k in range(len(bits)) if levels[k] != levels[k + 1]]
    rises = [k for k, (_, level) in enumerate(boundaries) if level]
    seeds = seeds or [SEED] * len(rises)
    residue = residue or {}

    # Draw DATA with 1 ns edges
    points = [(0.0, 0.0)]
    for start, level in boundaries:
        points += [(start, VDD * (1 - level)), (start + 1, VDD * level)]
    data = pwl(time, points + [(stop_ns, points[-1][1])])
    if data_glitch:
        data[(time_ns >= data_glitch[0]) & (time_ns < data_glitch[1])] = VDD / 2 - 0.5

    # Draw carrier envelope and seed
    ons = iter(amplitudes)
    envelope_points = [(0.0, 0.0)]
    amplitude = 0.0
    for k, value in enumerate(bits):
        start = k * BIT_NS
        target = next(ons) if value == "1" else 0.0
        envelope_points += [(start + 1, amplitude), (start + 50, target)]
        amplitude = target
        if value == "0" and k in residue:
            envelope_points += [(start + 100, 0.0), (start + 150, residue[k])]
            amplitude = residue[k]
    envelope = pwl(time, envelope_points + [(stop_ns, amplitude)])
    baseline = np.full_like(time, SEED)
    for position, seed in zip(rises, seeds):
        start = boundaries[position][0]
        baseline[(time_ns > start - 400) & (time_ns <= start + 1)] = seed
    vdiff = baseline + envelope * np.cos(2 * np.pi * CARRIER_HZ * time)

    # Draw clock at 50 MHz
    phase = np.mod(time_ns - CLOCK_PHASE_NS, CLOCK_NS)
    clk = VDD * np.where(phase < 10, np.clip(phase / 0.5, 0, 1), np.clip(1 - (phase - 10) / 0.5, 0, 1))
    rising_clock = clock_rises(stop_ns)

    # Draw detector difference and flag
    difference_points = [(0.0, -0.3)]
    ok_points = [(0.0, 0.0)]
    expected = {True: [], False: []}
    measured = {True: [], False: []}
    for position, (start, level) in enumerate(boundaries):
        edge = start + 0.5
        cross = edge + detector_ns[position]
        clock = rising_clock[rising_clock > cross][clocks[position] - 1]
        flag = clock + delay_ns[position]
        sign = 1 if level else -1
        if position not in no_cross:
            difference_points += [(cross - 3, -0.3 * sign), (cross + 3, 0.3 * sign)]
        if position not in no_flag:
            ok_points += [(flag - 0.1, VDD * (1 - level)), (flag + 0.1, VDD * level)]
        measured[bool(level)].append(flag - edge)
        expected[bool(level)].append(max(flag - edge, detector_ns[position] + CLOCK_NS + delay_ns[position]))
    difference = pwl(time, difference_points + [(stop_ns, difference_points[-1][1])])
    ok = pwl(time, ok_points + [(stop_ns, ok_points[-1][1])])
    if ok_glitch:
        inside = (time_ns >= ok_glitch[0]) & (time_ns < ok_glitch[1])
        ok[inside] = VDD - ok[inside]
    reference = 1.0 + 0.2 * time_ns / stop_ns

    record = {"time": time, "data": data, "vdiff": vdiff, "pk": reference + difference,
              "ref": reference, "clk": clk, "ok": ok}
    answers = {
        "ok_rise_ns": max(expected[True], default=None),
        "ok_fall_ns": max(expected[False], default=None),
        "ok_rise_measured_ns": max(measured[True], default=None),
        "ok_fall_measured_ns": max(measured[False], default=None),
        "amplitude_v": min(amplitudes) + SEED,
    }
    return record, answers


def write_record(path, record):
    """Write a record in the layout of ngspice wrdata."""
    names = list(record)
    header = " " + "".join(f"{name:<16}" for name in names)
    columns = np.column_stack([record[name] for name in names])
    np.savetxt(path, columns, fmt=" %.8e", delimiter=" ", header=header, comments="")
    return path


def run_measure(*arguments):
    """Run the command line in its own interpreter."""
    result = subprocess.run([sys.executable, "-m", "sablo.measure", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def call_main(capsys, *arguments):
    """Run the command line in this interpreter, which saves the start-up time."""
    try:
        code = measure.main([str(argument) for argument in arguments])
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def keying_figures(record, bits=BITS):
    return measure.keying_figures(record, VDD, bits, BIT_NS)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        assert re.fullmatch(r"\w+ = \S+", line), line
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def keying_file(tmp_path_factory):
    record, answers = keying_record()
    return write_record(tmp_path_factory.mktemp("keying") / "keying.txt", record), answers


@pytest.fixture(scope="module")
def startup_file(tmp_path_factory):
    return write_record(tmp_path_factory.mktemp("startup") / "startup.txt", startup_record())


# Record reading

def test_reads_ngspice_wrdata_sample():
    record = measure.read_record(CASES / "wrdata_sample.txt", measure.STARTUP_COLUMNS)
    assert len(record["time"]) == 41
    assert np.allclose(np.diff(record["time"]), 25e-12)
    assert record["data"][-1] == pytest.approx(2.64)
    assert record["iprim"][1] == pytest.approx(4.71059328e-08)


def test_crossings_are_interpolated_per_direction():
    time = np.arange(11) * 1e-9
    values = np.array([0, 0, 2, 4, 4, 4, 2, 0, 0, 4, 4], dtype=float)
    rising, _ = measure.crossings(time, values, 3.0, True)
    falling, _ = measure.crossings(time, values, 3.0, False)
    assert rising / NS == pytest.approx([2.5, 8.75])
    assert falling / NS == pytest.approx([5.5])


# Start-up figure

def test_t90_of_linear_ramp():
    record = startup_record(edge_ns=20.0, shape="ramp", final_v=2.0, ramp_ns=100.0)
    expected = 100.0 * (1.8 - SEED) / (2.0 - SEED)
    t90 = measure.startup_figures(record, VDD)["t90_ns"]
    assert t90 == pytest.approx(expected, abs=1e-6)
    assert t90 == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("edge_ns", [0.0, 20.0])
def test_t90_of_growing_sine(edge_ns):
    record = startup_record(edge_ns=edge_ns)
    t90 = measure.startup_figures(record, VDD)["t90_ns"]
    assert t90 == pytest.approx(exponential_t90(), abs=0.05)
    assert 111.0 < t90 < 114.5


def test_t90_follows_time_constant():
    slow = measure.startup_figures(startup_record(tau_ns=20.0), VDD)["t90_ns"]
    assert slow == pytest.approx(exponential_t90(tau_ns=20.0), abs=0.05)
    assert slow == pytest.approx(2 * exponential_t90(), abs=2.0)


def test_final_window_is_an_option():
    record = startup_record(edge_ns=20.0, shape="ramp", final_v=2.0, ramp_ns=100.0, stop_ns=300.0)
    t90 = measure.startup_figures(record, VDD, final_from_ns=200.0, final_to_ns=250.0)["t90_ns"]
    assert t90 == pytest.approx(90.0, abs=0.01)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.startup_figures(record, VDD)


def test_startup_current_of_10_ua_fails():
    with pytest.raises(MeasureError, match="iprim"):
        measure.startup_figures(startup_record(start_current_a=10e-6), VDD)
    with pytest.raises(MeasureError, match="iprim"):
        measure.startup_figures(startup_record(start_current_a=-10e-6), VDD)
    assert measure.startup_figures(startup_record(start_current_a=0.5e-6), VDD)["t90_ns"] > 0


@pytest.mark.parametrize("seed_v", [0.0, 100e-6, -30e-6, 31.5e-6])
def test_startup_without_seed_fails(seed_v):
    with pytest.raises(MeasureError, match="must be 30 uV"):
        measure.startup_figures(startup_record(edge_ns=20.0, shape="ramp", seed_v=seed_v), VDD)


def test_carrier_that_never_grows_fails():
    with pytest.raises(MeasureError, match="did not grow"):
        measure.startup_figures(startup_record(shape="flat"), VDD)


# Keying figures

def test_keying_figures_by_hand():
    record, _ = keying_record()
    figures = keying_figures(record)
    assert list(figures) == KEYING_NAMES
    assert figures["ok_rise_ns"] == pytest.approx(66.5, abs=1e-6)
    assert figures["ok_fall_ns"] == pytest.approx(103.0, abs=1e-6)
    assert figures["ok_rise_measured_ns"] == pytest.approx(64.25, abs=1e-6)
    assert figures["ok_fall_measured_ns"] == pytest.approx(85.75, abs=1e-6)
    assert figures["errors"] == 0
    assert figures["amplitude_v"] == pytest.approx(2.0 + SEED, abs=1e-6)


@pytest.mark.parametrize("detector_ns, delay_ns", [
    ((30, 60, 45, 80), (2.0, 2.5, 1.5, 3.0)),
    ((45, 80, 30, 60), (1.5, 3.0, 2.0, 2.5)),
], ids=["worst-second", "worst-first"])
def test_worst_edge_in_either_order(detector_ns, delay_ns):
    record, answers = keying_record(detector_ns=detector_ns, delay_ns=delay_ns)
    figures = keying_figures(record)
    for name in KEYING_NAMES[:4]:
        assert figures[name] == pytest.approx(answers[name], abs=1e-6), name
    assert (figures["ok_rise_ns"], figures["ok_fall_ns"]) == pytest.approx((66.5, 103.0), abs=1e-6)


def test_flag_term_wins_when_comparator_needs_more_clocks():
    record, answers = keying_record(clocks=(3, 1, 1, 1))
    figures = keying_figures(record)
    assert figures["ok_rise_ns"] == pytest.approx(84.75, abs=1e-6)
    assert figures["ok_rise_measured_ns"] == pytest.approx(84.75, abs=1e-6)
    assert figures["ok_rise_ns"] == pytest.approx(answers["ok_rise_ns"], abs=1e-6)


@pytest.mark.parametrize("amplitudes", [(2.0, 2.3, 2.6), (2.3, 2.0, 2.6), (2.6, 2.3, 2.0)])
def test_amplitude_is_weakest_on_bit(amplitudes):
    record, _ = keying_record(amplitudes=amplitudes)
    assert keying_figures(record)["amplitude_v"] == pytest.approx(2.0 + SEED, abs=1e-6)


@pytest.mark.parametrize("options, errors", [
    ({}, 0),
    ({"amplitudes": (2.2, 2.4, 1.5)}, 1),
    ({"residue": {5: 0.1}}, 1),
    ({"residue": {5: 0.04}}, 0),
    ({"ok_glitch": (1800, 1810)}, 1),
    ({"ok_glitch": (1600, 1700)}, 0),
    ({"clocks": (12, 1, 1, 1)}, 1),
    ({"amplitudes": (1.7, 2.4, 2.2), "residue": {5: 0.1}, "ok_glitch": (2800, 2900)}, 2),
    ({"amplitudes": (2.2, 1.7, 2.2), "residue": {5: 0.1}, "ok_glitch": (1800, 1810)}, 3),
], ids=["clean", "weak-on", "residue", "small-residue", "late-glitch", "early-glitch",
        "late-flag", "two-in-one-bit", "three"])
def test_error_count(options, errors):
    record, _ = keying_record(**options)
    assert keying_figures(record)["errors"] == errors


def test_late_flag_latency():
    record, _ = keying_record(clocks=(12, 1, 1, 1))
    assert keying_figures(record)["ok_rise_ns"] == pytest.approx(264.75, abs=1e-6)


def test_missing_flag_gives_1000_ns():
    record, _ = keying_record(no_flag=(3,))
    figures = keying_figures(record)
    assert figures["ok_fall_ns"] == 1000.0
    assert figures["ok_fall_measured_ns"] == 1000.0
    assert figures["ok_rise_ns"] == pytest.approx(66.5, abs=1e-6)
    assert figures["errors"] == 1


def test_missing_detector_crossing_gives_1000_ns():
    record, _ = keying_record(no_cross=(3,))
    figures = keying_figures(record)
    assert figures["ok_fall_ns"] == 1000.0
    assert figures["ok_fall_measured_ns"] == pytest.approx(85.75, abs=1e-6)
    assert figures["errors"] == 0


def test_detector_sign_is_pk_minus_ref():
    record, _ = keying_record()
    record["pk"], record["ref"] = record["ref"], record["pk"]
    figures = keying_figures(record)
    assert figures["ok_rise_ns"] == 1000.0
    assert figures["ok_fall_ns"] == 1000.0


@pytest.mark.parametrize("seeds", [(SEED, 0.0), (SEED, 100e-6), (0.0, SEED), (SEED, -SEED)])
def test_on_edge_without_seed_fails(seeds):
    record, _ = keying_record(seeds=seeds)
    with pytest.raises(MeasureError, match="must be 30 uV"):
        keying_figures(record)


def test_seed_within_1_uv_passes():
    record, _ = keying_record(seeds=(30.5e-6, 29.5e-6))
    assert keying_figures(record)["errors"] == 0


@pytest.mark.parametrize("bits, message", [
    ("011011", "middle of bit 5"),
    ("11010", "middle of bit 0"),
    ("0110100", "does not cover"),
    ("01a010", "string of 0 and 1"),
])
def test_pattern_mismatch_fails(bits, message):
    record, _ = keying_record()
    with pytest.raises(MeasureError, match=message):
        keying_figures(record, bits=bits)


def test_data_glitch_fails():
    record, _ = keying_record(data_glitch=(1200, 1210))
    with pytest.raises(MeasureError, match="edges"):
        keying_figures(record)


def test_pattern_without_falling_edge_fails():
    record, _ = keying_record(bits="011111", detector_ns=(30,), clocks=(1,), delay_ns=(2.0,),
                              amplitudes=(2.2,) * 5)
    with pytest.raises(MeasureError, match="no falling"):
        keying_figures(record, bits="011111")


# Command line

def test_startup_command(startup_file):
    code, out, err = run_measure("startup", startup_file, "--vdd", VDD)
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == ["t90_ns"]
    assert figures["t90_ns"] == pytest.approx(exponential_t90(), abs=0.05)


def test_keying_command(keying_file):
    path, answers = keying_file
    code, out, err = run_measure("keying", path, "--vdd", VDD, "--bits", BITS, "--bit-ns", BIT_NS)
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == KEYING_NAMES
    for name, value in answers.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name
    assert figures["errors"] == 0


def test_keying_command_thresholds(capsys, keying_file):
    path, _ = keying_file
    arguments = ["keying", path, "--vdd", VDD, "--bits", BITS, "--bit-ns", BIT_NS]
    code, out, err = call_main(capsys, *arguments, "--on-min-v", 2.1)
    assert code == 0, err
    assert figures_of(out)["errors"] == 1
    code, out, err = call_main(capsys, *arguments, "--on-min-v", 1.0, "--off-max-v", 1e-6)
    assert code == 0, err
    assert figures_of(out)["errors"] == 3


@pytest.mark.parametrize("arguments", [["--help"], ["startup", "--help"], ["keying", "--help"]])
def test_help(capsys, arguments):
    code, out, _ = call_main(capsys, *arguments)
    assert code == 0
    assert "usage" in out


def assert_failed(result, reason=""):
    code, out, err = result
    assert code != 0
    assert not FIGURE.search(out), out
    assert reason in err and err.strip(), err


def mutate(source, target, change):
    lines = source.read_text().splitlines()
    target.write_text("\n".join(change(lines)) + "\n")
    return target


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return lines[:row] + ["  ".join(fields)] + lines[row + 1:]


STARTUP_DAMAGE = {
    "empty": (lambda lines: [], "empty"),
    "header-only": (lambda lines: lines[:1], "only 0 samples"),
    "no-header": (lambda lines: lines[1:], "not a header"),
    "few-samples": (lambda lines: lines[:6], "only 5 samples"),
    "truncated-row": (lambda lines: lines[:-1] + [lines[-1][:30]], "line 14402 has 2 fields"),
    "non-numeric": (lambda lines: replace_field(lines, 5000, 2, "1.2345e-0x"), "line 5001 has '1.2345e-0x'"),
    "long-row": (lambda lines: lines[:5000] + [lines[5000] + "  1.0e+00"] + lines[5001:],
                 "line 5001 has 5 fields"),
    "short-row": (lambda lines: lines[:5000] + [" ".join(lines[5000].split()[:3])] + lines[5001:],
                  "line 5001 has 3 fields"),
    "unnamed-column": (lambda lines: lines[:1] + [line + "  0.0" for line in lines[1:]],
                       "line 2 has 5 fields"),
    "missing-column": (lambda lines: [" ".join(line.split()[:3]) for line in lines], "no column iprim"),
    "nan-value": (lambda lines: replace_field(lines, 7000, 2, "nan"), "line 7001 has a non-finite vdiff"),
    "time-backwards": (lambda lines: lines[:101] + [lines[102], lines[101]] + lines[103:],
                       "does not increase at line 103"),
    "coarse-step": (lambda lines: lines[:1] + lines[1::3], "time step"),
    "ends-early": (lambda lines: lines[:11000], "outside the record"),
}

# Run these through a separate interpreter, and the rest in this one.
SUBPROCESS_DAMAGE = {"truncated-row", "non-numeric", "long-row", "missing-column"}


@pytest.mark.parametrize("damage", list(STARTUP_DAMAGE))
def test_damaged_startup_record_fails(capsys, tmp_path, startup_file, damage):
    change, reason = STARTUP_DAMAGE[damage]
    path = mutate(startup_file, tmp_path / "damaged.txt", change)
    runner = run_measure if damage in SUBPROCESS_DAMAGE else lambda *arguments: call_main(capsys, *arguments)
    assert_failed(runner("startup", path, "--vdd", VDD), reason)


def test_missing_record_fails(tmp_path):
    assert_failed(run_measure("startup", tmp_path / "absent.txt", "--vdd", VDD), "no such record")


def test_startup_current_command_fails(capsys, tmp_path):
    path = write_record(tmp_path / "current.txt", startup_record(start_current_a=10e-6))
    assert_failed(call_main(capsys, "startup", path, "--vdd", VDD), "|iprim| is 10.000 uA")


def test_keying_without_seed_command_fails(tmp_path):
    record, _ = keying_record(seeds=(SEED, 100e-6))
    path = write_record(tmp_path / "seed.txt", record)
    result = run_measure("keying", path, "--vdd", VDD, "--bits", BITS, "--bit-ns", BIT_NS)
    assert_failed(result, "vdiff is 100.000 uV")


def test_keying_missing_column_fails(capsys, tmp_path, keying_file):
    path, _ = keying_file
    drop_ok = lambda lines: [" ".join(line.split()[:-1]) for line in lines]  # noqa: E731
    damaged = mutate(path, tmp_path / "no-ok.txt", drop_ok)
    code, out, err = call_main(capsys, "keying", damaged, "--vdd", VDD, "--bits", BITS, "--bit-ns", BIT_NS)
    assert_failed((code, out, err), "no column ok")


def test_keying_wrong_bits_command_fails(capsys, keying_file):
    path, _ = keying_file
    arguments = ["keying", path, "--vdd", VDD]
    assert_failed(call_main(capsys, *arguments, "--bits", "011011", "--bit-ns", BIT_NS), "bit 5")
    assert_failed(call_main(capsys, *arguments, "--bits", BITS), "--bit-ns")
    assert_failed(call_main(capsys, *arguments, "--bits", BITS, "--bit-ns", "nan"), "bit time")
