# Datasheet script tests

import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "datasheet_project"

# Put the project root on the path so that a plain pytest run finds the package.
sys.path.insert(0, str(ROOT))

from sablo import datasheet  # noqa: E402
from sablo.datasheet import DatasheetError, Point, Row, Summary, Value  # noqa: E402

CORNERS = {"tt": (3.3, 27.0), "slow": (2.7, -40.0), "fast": (5.25, 105.0)}
RUN = "command: {command}\ndate: 2026-12-25\ncommit: abc1234\n"
CELL_SIZES = {"sablo_core": (50.0, 30.0), "sablo_header": (40.0, 20.0), "sablo_tank": (100.0, 90.0)}
CHARGES_FF = {"tt": (16.7, 4.3), "slow": (14.6, 4.1), "fast": (20.9, 4.6)}
OFFSETS_MV = {"tt": [-10.0, 0.0, 20.0], "slow": [5.0, -5.0, 15.0], "fast": [1.0, 2.0, 3.0]}


# Project builders

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def values_csv(lines):
    return "row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines)


def table_md(rows):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for about, status in rows:
        about = about.replace("|", "\\|")
        lines.append(f"| {about} | x | 1 | V | tt | 1 | 1 | {status} |")
    return "\n".join(lines) + "\n"


def signoff_run(root):
    folder = root / "build/signoff/sablo"
    write(folder / "run.txt", RUN.format(command="signoff run signoff/sablo.toml"))
    lines = [
        "amplitude,tt temp=-40,3.1,V,schematic",
        "amplitude,tt temp=105,2.9,V,schematic",
        "amplitude,slow temp=-40,2.4,V,schematic",
        "amplitude,slow temp=105,2.25,V,schematic",
        "amplitude,fast temp=-40,5.2,V,schematic",
        "amplitude,fast temp=105,4.9,V,schematic",
        "idd_enabled,tt,4.33,mA,schematic",
        "idd_disabled,fast,4.47,uA,schematic",
        "model_agreement,tt,0.1,%,schematic",
        "model_agreement,slow,0.3,%,schematic",
        "model_agreement,fast,2.2,%,schematic",
        "comparator_gate_stress,tt vdd=5.25,5.6,V,schematic",
        "comparator_gate_stress,slow vdd=5.25,5.75,V,schematic",
        "comparator_gate_stress,fast vdd=5.25,5.65,V,schematic",
        "vth_current,tt vdd=2.7,0.0004,nA,schematic",
        "vth_current,fast vdd=5.25,0.0006,nA,schematic",
        "flag_link_fault,tt primary=0,0.0002,V,schematic",
        "flag_link_fault,slow primary=1,0.0003,V,schematic",
        "current_header,fast vdd=5.25,12.3,mA,schematic",
    ]
    write(folder / "spec/values.csv", values_csv(lines))
    write(folder / "spec/table.md", table_md([
        ("differential peak tank amplitude at every corner, at both ends of the temperature range",
         "met on the schematic"),
        ("supply current while oscillating at 3.3 V, 27 C, typical process",
         "met on the schematic"),
        ("supply current keyed off, with peak |Vgs| in the text", "met on the schematic (stretch)"),
        ("describing-function amplitude against the transistors", "met on the schematic"),
        ("largest gate-oxide voltage of a comparator device at 5.25 V", "missed on the schematic"),
        ("current drawn from VTH through 1 Mohm", "met on the schematic"),
        ("highest OK voltage over a DATA-high bit with the primary open or shorted",
         "met on the schematic"),
        ("average current of the header switch at 5.25 V", "met on the schematic"),
    ]))
    write(folder / "report.json", json.dumps({"verdict": "OPEN", "checks": {"faults": {"items": [
        {"name": "ballast_length_decimal", "status": "pass",
         "text": "caught by spec:amplitude_typical: 1.76 V (at least 2.7) at tt"},
        {"name": "replica_at_diode_width", "status": "fail", "text": "not caught"},
    ]}}}))

    # Records for the pictures
    step = 20e-12
    time = np.arange(30001) * step
    data = np.clip(time / 1e-9, 0, 1) * 3.3 * (time < 500e-9)
    envelope = np.minimum(30e-6 * np.exp(time / 3e-9), 3.0)
    vdiff = envelope * np.cos(2 * np.pi * 300e6 * time)
    vdiff[time >= 500e-9] = 0.0
    iprim = np.zeros_like(time)
    save_record(folder / "spec/startup/tt/startup.dat", ["time", "data", "vdiff", "iprim"],
                [time, data, vdiff, iprim])
    time = np.arange(3001) * 1e-9
    on = ((time // 500e-9).astype(int) % 2 == 1).astype(float)
    carrier = 3.0 * on * np.cos(2 * np.pi * 300e6 * time)
    clock = 3.3 * ((time // 10e-9) % 2)
    columns = [time, 3.3 * on, carrier, 1.2 * on, np.full_like(time, 0.7), clock, 3.3 * on]
    save_record(folder / "spec/keying/tt_temp_-40/keying.dat",
                ["time", "data", "vdiff", "pk", "ref", "clk", "ok"], columns)


def save_record(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def drawn_run(root):
    folder = root / "build/signoff/sablo_drawn"
    write(folder / "run.txt", RUN.format(command="signoff run signoff/sablo_drawn.toml"))
    write(folder / "spec/values.csv", values_csv([
        "pair_gm,tt temp=-40,17.3,mS,layout",
        "pair_gm,slow temp=105,9.66,mS,layout",
        "pair_gm,slow temp=-40,12.5,mS,layout",
        "tank_capacitance,tt,5.78,pF,layout",
        "tank_capacitance,slow,6.46,pF,layout",
        "tank_capacitance,fast,5.14,pF,layout",
    ]))
    write(folder / "spec/table.md", table_md([
        ("small-signal gm of the pair", "met"),
        ("array capacitance at code 2", "met"),
    ]))
    report = {
        "verdict": "PASS",
        "checks": {
            "drc": {"status": "pass"},
            "lvs": {"status": "pass"},
            "spec": {"status": "pass"},
            "faults": {"status": "pass", "items": [
                {"name": "ballast_missing_via", "status": "pass",
                 "text": "caught by lvs:sablo_core: x"}]},
        },
        "figures": {"sablo_core.wiring_fF": 280.0, "sablo_header.wiring_fF": 165.0,
                    "sablo_tank.wiring_fF": 898.0},
    }
    write(folder / "report.json", json.dumps(report))


def layout(root):
    import gdstk

    for cell, (width, height) in CELL_SIZES.items():
        library = gdstk.Library()
        top = library.new_cell(cell)
        top.add(gdstk.rectangle((-1, -2), (width - 1, height - 2), layer=68, datatype=20))
        path = root / f"build/gds/{cell}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        write(root / f"doc/{cell}.png", "picture")


def sweeps(root):
    supply, trim, mismatch = [], [], []
    for corner in CORNERS:
        offset = {"tt": 0.0, "slow": -0.5, "fast": 0.5}[corner]
        for vdd in (2.7, 5.25):
            for temp in (-40, 27, 105):
                where = f"{corner} temp={temp} vdd={vdd}"
                amplitude = 0.9 * vdd + offset - 0.001 * temp
                supply += [
                    f"supply_amplitude,{where},{amplitude},V,schematic",
                    f"supply_frequency,{where},{300 + vdd},MHz,schematic",
                    f"supply_idd,{where},{vdd + 1},mA,schematic",
                    f"supply_idd_start,{where},{vdd * 4 + temp / 100},mA,schematic",
                    f"supply_idd_peak,{where},{vdd * 6},mA,schematic",
                    f"supply_t90,{where},{40 - vdd},ns,schematic",
                    f"model_supply_amplitude,{where},{amplitude * 1.01},V,schematic",
                ]
        for code in range(4):
            trim += [
                f"trim_frequency,{corner} code={code},{330 - 10 * code},MHz,schematic",
                f"trim_amplitude,{corner} code={code},{3 - 0.1 * code},V,schematic",
                f"model_trim_frequency,{corner} code={code},{331 - 10 * code},MHz,schematic",
            ]
        for sample in (1, 2, 3):
            mismatch += [
                f"mismatch_amplitude,{corner} sample {sample},{2.4 + 0.01 * sample},V,schematic",
                f"mismatch_t90,{corner} sample {sample},{40 + sample},ns,schematic",
                f"mismatch_frequency,{corner} sample {sample},{300 + 0.1 * sample},MHz,schematic",
            ]
    for name, lines in (("supply", supply), ("trim", trim), ("mismatch", mismatch)):
        folder = root / f"build/studies/sweeps_{name}"
        write(folder / "run.txt", RUN.format(command=f"signoff sim sweeps {name}"))
        write(folder / "spec/values.csv", values_csv(lines))


def study_logs(root):
    folder = root / "build/studies/datasheet_detector"
    write(folder / "run.txt", RUN.format(command="signoff sim detector"))
    for corner in CORNERS:
        for vdd in (2.7, 5.25):
            for temp in (-40.0, 105.0):
                flag = 0.3 * vdd + (0.02 if temp > 0 else 0.0)
                write(folder / f"spec/detector/{corner}_temp_{temp}_vdd_{vdd}/run.log",
                      f"margin_idle         =  3.2e-01 from=  1.0e-07 to=  2.0e-07\n"
                      f"idle_margin_v = 3.2e-01\nflag_amplitude_v = {flag:.6e}\n")
    folder = root / "build/studies/datasheet_noise"
    write(folder / "run.txt", RUN.format(command="signoff sim comparator_noise"))
    for corner, noise in (("tt", 2.4), ("slow", 8.6), ("fast", 2.2)):
        write(folder / f"spec/comparator_noise/{corner}/run.log",
              f"integration_ns = 1.8\nnoise_bandwidth_mhz = 278\n"
              f"input_pair_noise_mv = {noise / 3:.4e}\ninput_noise_mv = {noise:.4e}\n")
    folder = root / "build/studies/datasheet_powerup"
    write(folder / "run.txt", RUN.format(command="signoff sim powerup"))
    for corner in CORNERS:
        glitches = 1 if corner == "tt" else 0
        write(folder / f"spec/powerup/{corner}_ramp_us_10/run.log", "\n".join([
            "idd_ramp_peak_ma = 2.5e-02", "ok_peak_v = 1.19", f"ok_glitches = {glitches}",
            "ok_high_ns = 48.8", "ok_glitch_vdd_v = 1.175", "ok_settled_vdd_v = 1.19",
            "ok_settled_ns = 0", "ok_rise_ns = 29", "ok_fall_ns = 88", "amplitude_v = 3.06",
            "failed = 0", ""]))
    time = np.arange(1181) * 10e-9
    vdd = np.clip(time / 10e-6, 0, 1) * 3.3
    zero = np.zeros_like(time)
    save_record(folder / "spec/powerup/tt_ramp_us_10/powerup.dat",
                ["time", "vdd", "data", "ok", "pk", "ref"], [time, vdd, zero, zero, zero, 0.3 * vdd])
    folder = root / "build/studies/mismatch_offset"
    write(folder / "run.txt", RUN.format(command="signoff sim offset"))
    for corner, offsets in OFFSETS_MV.items():
        for sample, offset in enumerate(offsets, 1):
            write(folder / f"spec/offset/{corner}_sample_{sample}/run.log",
                  f"offset_mv = {offset}\nhysteresis_mv = 2.2\n")
    folder = root / "build/studies/datasheet_comparator"
    write(folder / "run.txt", RUN.format(command="signoff sim comparator"))
    for corner, (charge, clock) in CHARGES_FF.items():
        write(folder / f"spec/comparator/{corner}/run.log", "\n".join([
            f"charge_steady_ff = {charge}", "charge_toggle_ff = 30", f"clk_charge_ff = {clock}",
            "idd_ua = 2.5", "delay_ns = 6.4", "gate_stress_v = 3.4", "errors = 0", ""]))
    folder = root / "build/studies/datasheet_secondary"
    write(folder / "run.txt", RUN.format(command="signoff sim link_fault"))
    for corner, vdd in (("tt", 3.3), ("slow", 2.7), ("fast", 5.25)):
        write(folder / f"spec/link_fault/{corner}_primary_2.0/run.log",
              f"frequency_mhz = {419 + vdd}\namplitude_v = {0.9 * vdd}\nok_high_max_v = {vdd}\n")
    folder = root / "build/studies/supply"
    write(folder / "run.txt", RUN.format(command="signoff sim startup keying"))
    for corner in ("slow", "fast"):
        for temp in (-40.0, 105.0):
            where = f"{corner}_package_nh_1.0_package_ohm_0.5_temp_{temp}"
            droop = 110 if corner == "fast" else 26
            write(folder / f"spec/startup/{where}/run.log",
                  f"idd_peak_ma = {droop / 3.3:.1f}\nidd_start_ma = 25\nvdd_droop_mv = {droop}\n")
            write(folder / f"spec/keying/{where}/run.log", f"vdd_droop_mv = {droop - 5}\n")
            write(folder / f"spec/keying/{where}/post.log", "errors = 0\namplitude_v = 2.3\n")
    write(folder / "spec/table.md", table_md([
        ("differential peak tank amplitude at every corner, at both ends of the temperature range",
         "met on the schematic"),
        ("supply current while oscillating at 3.3 V, 27 C, typical process",
         "missed on the schematic")]))


def make_project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    signoff_run(root)
    drawn_run(root)
    layout(root)
    sweeps(root)
    study_logs(root)
    return root


@pytest.fixture
def project(tmp_path):
    return make_project(tmp_path)


# Whole datasheet

def test_datasheet_is_written_from_the_runs(project):
    datasheet.build(project)
    text = (project / "doc/datasheet.rst").read_text()
    assert text.startswith(".. Generated by sablo/datasheet.py")

    # Specification table
    assert "every corner at its own supply, -40 and 105 C" in text
    assert "2.25 V" in text and "5.20 V" in text and "2.90 to 3.10 V" in text
    assert "**not met**, pending as ``sablo:spec:comparator_gate_stress``" in text
    assert "extracted core, header and tank; detector and comparator schematic" in text
    assert "model against extracted core, header and tank; detector and comparator" in text
    assert "met (stretch)" in text
    assert "comes from run *sign-off*" in text
    assert ("``ballast_length_decimal`` makes ``amplitude_typical`` fail with 1.76 V against at "
            "least 2.7 V at tt and ``replica_at_diode_width`` is **not caught** (not caught).") in text
    assert "in a copy of the project and catches each" not in text
    assert ("   * - *sign-off*\n     - ``make test``\n"
            "     - ``signoff run signoff/sablo.toml``\n") in text

    # Area, offset and noise
    assert "| 11300" not in text and "     - 11300" in text
    assert "     - 3.3\n     - 15.3\n" in text
    assert "   * - slow\n     - 8.60\n     - 2.87\n" in text

    # Pins, supply through a package and link faults
    assert "at most 4.6 fF x VDD drawn a cycle (run *comparator*" in text
    assert "drives gates only, at most 0.0006 nA drawn" in text
    assert "VDD droops by at most 110 mV under a peak current of 33.3 mA" in text
    assert "every row of the start-up and keying benches still holds" in text
    assert "the core runs at 422 to 424 MHz" in text and "OK stays high" in text
    assert "OK stays low over a whole DATA-high bit, at most 0.0003 V" in text

    # Power-up
    assert "At tt, OK pulses high while VDD passes 1.2 V, where" in text
    assert "   * - tt\n     - 10 us\n     - 1.19\n     - 1, 49 ns in all, from VDD 1.18 V\n" in text

    # Pictures
    for name in ("amplitude", "frequency", "startup", "keying", "powerup"):
        path = project / f"doc/datasheet_{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 150_000


def test_readme_block_is_rewritten_and_nothing_else(project):
    before = (project / "README.md").read_text()
    datasheet.build(project)
    after = (project / "README.md").read_text()
    assert "Old results." not in after
    head, tail = before.split("Old results.\n")
    assert after.startswith(head) and after.endswith(tail)
    assert "`comparator_gate_stress`" in after
    assert "is not met and stands in `signoff/pending`, so the run ends SIGNOFF OPEN" in after
    assert "| at least 1.8 V | 2.25 V | slow, 105 C |" in after
    assert "| at most 5.5 V | 5.75 V, **not met** | slow | schematic |" in after
    assert "1500 um2 (50.0 x 30.0 um)" in after
    assert "5.14 pF (fast) to 6.46 pF (slow), 5.78 pF at tt" in after
    assert "9.66 mS (slow, 105 C)" in after
    assert "caught by LVS" in after
    assert "`ballast_length_decimal` makes `amplitude_typical` fail" in after
    assert "`current_header`" not in after
    assert "holds one row of the project's own on the currents" in after


def test_caught_figure_is_reworded():
    assert (datasheet.caught_figure("1.786052 V (at most 1.56) at slow temp=105 vdd=5.25")
            == "1.79 V against at most 1.56 V at slow, 105 C, 5.25 V")
    assert datasheet.caught_figure("garbled") == "garbled"


def test_report_without_faults_fails(project):
    report = project / "build/signoff/sablo/report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(datasheet.DatasheetError, match="faults check"):
        datasheet.build(project)


def test_readme_without_markers_fails(project):
    (project / "README.md").write_text("# Test case\n")
    with pytest.raises(DatasheetError, match="results block"):
        datasheet.build(project)


@pytest.mark.parametrize("removed, target", [
    ("build/signoff/sablo/run.txt", "make test"),
    ("build/signoff/sablo_drawn/spec/values.csv", "make test"),
    ("build/studies/sweeps_trim/run.txt", "make sweeps"),
    ("build/studies/datasheet_noise", "make datasheet-runs"),
    ("build/studies/mismatch_offset/run.txt", "make mismatch"),
    ("build/studies/datasheet_comparator/run.txt", "make datasheet-runs"),
    ("build/studies/supply/spec/table.md", "make supply"),
    ("build/gds/sablo_tank.gds", "make layout"),
    ("doc/sablo_header.png", "make plots"),
])
def test_missing_input_names_its_target(project, removed, target):
    path = project / removed
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(DatasheetError, match=target):
        datasheet.build(project)
    assert not (project / "doc/datasheet.rst").exists()


def test_row_missed_through_the_package_is_named(project):
    path = project / "build/studies/supply/spec/table.md"
    path.write_text(path.read_text().replace("| met on the schematic |", "| missed on the schematic |"))
    datasheet.build(project)
    text = (project / "doc/datasheet.rst").read_text()
    assert "``amplitude`` is missed and 0 keying bits are in error" in text
    assert "Decouple VDD beside the IP." in text


def test_row_without_figure_fails(project):
    path = project / "build/signoff/sablo/spec/values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("idd_enabled")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="idd_enabled"):
        datasheet.build(project)


def test_garbled_values_fail(project):
    path = project / "build/signoff/sablo/spec/values.csv"
    path.write_text(path.read_text().replace("4.33,mA", "four,mA"))
    with pytest.raises(DatasheetError, match="line 8"):
        datasheet.build(project)


def test_garbled_layout_fails(project):
    (project / "build/gds/sablo_core.gds").write_bytes(b"not a stream")
    with pytest.raises(DatasheetError, match="sablo_core.gds: cannot read"):
        datasheet.build(project)


def test_unknown_status_fails(project):
    path = project / "build/signoff/sablo/spec/table.md"
    path.write_text(path.read_text().replace("missed on the schematic", "not run"))
    with pytest.raises(DatasheetError, match="comparator_gate_stress has the status 'not run'"):
        datasheet.build(project)


def test_noise_log_without_figure_fails(project):
    path = project / "build/studies/datasheet_noise/spec/comparator_noise/slow/run.log"
    path.write_text("error: 1 checks failed, so input_noise_mv is not printed\n")
    with pytest.raises(DatasheetError, match="input_noise_mv"):
        datasheet.build(project)


def test_failed_detector_run_fails(project):
    path = project / "build/studies/datasheet_detector/spec/detector/slow_temp_-40.0_vdd_2.7/run.log"
    path.write_text("error: PK never rose through REF\nflag_amplitude_v = -1\n")
    with pytest.raises(DatasheetError, match="PK never rose"):
        datasheet.build(project)


def test_main_reports_failure(project, capsys):
    (project / "build/signoff/sablo/run.txt").unlink()
    assert datasheet.main(["--root", str(project)]) == 1
    assert "make test" in capsys.readouterr().err


# Parts

def test_where_is_read():
    corners = set(CORNERS)
    assert datasheet.parse_where("slow code=2 temp=105 vdd=5.25", corners) == Point(
        "slow", None, (("code", 2.0), ("temp", 105.0), ("vdd", 5.25)))
    assert datasheet.parse_where("tt sample 3", corners) == Point("tt", 3, ())
    for text in ("", "typical temp=27", "tt temp", "tt temp=hot", "tt temp=nan"):
        with pytest.raises(DatasheetError):
            datasheet.parse_where(text, corners)


def test_folder_is_read():
    corners = {"tt", "slow", "slow_passives_low"}
    assert datasheet.parse_folder("slow_temp_-40.0_vdd_2.7", corners) == Point(
        "slow", None, (("temp", -40.0), ("vdd", 2.7)))
    assert datasheet.parse_folder("slow_passives_low_ramp_us_10", corners) == Point(
        "slow_passives_low", None, (("ramp_us", 10.0),))
    assert datasheet.parse_folder("tt_sample_12", corners) == Point("tt", 12, ())
    assert datasheet.parse_folder("tt", corners) == Point("tt", None, ())
    for name in ("fast_temp_27", "tt_temp", "tt_27"):
        with pytest.raises(DatasheetError):
            datasheet.parse_folder(name, corners)


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tflag = 1.18e-06\nmargin_idle = 3.2e-01 from= 1e-07\n"
                   "flag_amplitude_v = 9.8e-01\nnoise = nan\nrunning the transient\n")
    assert datasheet.read_figures(log) == {"tflag": 1.18e-06, "flag_amplitude_v": 0.98}


def summary_of(values, minimum=None, maximum=None):
    row = Row("row", "startup.x_v", minimum, maximum, "V", "about", False, False)
    config = datasheet.load_config(CASE, "signoff/sablo.toml")
    points = [Value("row", Point(corner, None, (("temp", temp),)), value, "V", "schematic")
              for corner, temp, value in values]
    return Summary(row, config, points, True, "schematic", None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_bound_in_either_order(order):
    values = [("tt", 27.0, 3.0), ("slow", -40.0, 2.2), ("fast", 105.0, 5.1)][::order]
    assert summary_of(values, minimum=1.8).worst()[0].value == 2.2
    assert summary_of(values, maximum=5.5).worst()[0].value == 5.1
    both = summary_of(values, minimum=1.8, maximum=5.5).worst()
    assert [value.value for value in both] == [2.2, 5.1]
    assert datasheet.worst_place(summary_of(values, minimum=1.8)) == "slow, -40 C"


def test_typical_is_the_tt_value_at_27_c():
    values = [("tt", -40.0, 3.1), ("tt", 27.0, 3.0), ("tt", 105.0, 2.9), ("slow", -40.0, 2.2)]
    assert summary_of(values, minimum=1.8).typical() == "3.00 V"
    assert summary_of([values[0], values[2]], minimum=1.8).typical() == "2.90 to 3.10 V"


def test_sources_name_the_cells():
    config = datasheet.load_config(CASE, "signoff/sablo.toml")
    every = ["sablo_core", "sablo_tank", "sablo_header", "sablo_detector", "sablo_comparator"]
    assert datasheet.transistor_source(config, every) == (
        "extracted core, header and tank; detector and comparator schematic")
    assert datasheet.transistor_source(config, ["sablo_comparator"]) == "schematic"
    assert datasheet.transistor_source(config, ["sablo_core", "sablo_header"]) == (
        "extracted core and header")
    assert datasheet.transistor_source(config, every, schematic_only=True) == "schematic"
    assert datasheet.bench_cells(CASE, config, "startup") == [
        "sablo_core", "sablo_header", "sablo_tank", "sablo_detector", "sablo_comparator"]
    assert datasheet.bench_cells(CASE, config, "comparator") == ["sablo_comparator"]
    assert datasheet.cells_phrase(config, every) == (
        "the extracted core, header and tank with the detector and comparator schematics")
    assert datasheet.cells_phrase(config, ["sablo_detector"]) == "the detector schematic"


def test_numbers_and_limits_are_formatted():
    assert [datasheet.number(v) for v in (0, 3.0564, 47.0158, 117.268, 1057.02, -0.124677)] == [
        "0", "3.06", "47.0", "117.3", "1057", "-0.125"]
    row = Row("r", "b.f", 5.05, 6.6, "pF", "", False, False)
    assert datasheet.limit_text(row) == "5.05 to 6.6 pF"
    assert datasheet.limit_text(Row("r", "b.f", None, 4, "%", "", False, False)) == "at most 4%"
    row = Row("r", "b.f", 1.8, None, "V", "", False, False)
    assert datasheet.limit_text(row) == "at least 1.8 V"


def test_run_stamp_must_be_complete(tmp_path):
    write(tmp_path / "run/run.txt", "command: make x\ndate: 2026-12-25\n")
    with pytest.raises(DatasheetError, match="commit"):
        datasheet.read_run(tmp_path, "run", "x")
