# Datasheet generator tests

import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "datasheet_project"
sys.path.insert(0, str(ROOT))

from sablo import datasheet  # noqa: E402
from sablo.datasheet import DatasheetError, Point, Summary, Value  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RUN = "command: {command}\ndate: 2026-12-25\ncommit: abc1234\n"


# Project builders

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def values_csv(lines):
    return "row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines)


def record(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def report(verdict, statuses, faults, figures=None):
    items = [{"name": name, "status": status, "text": "x"} for name, status in statuses.items()]
    checks = {"spec": {"status": "pass", "items": items}, "faults": {"items": faults},
              "drc": {"status": "pass"}, "lvs": {"status": "pass"}, "pex": {"status": "pass"},
              "lef": {"status": "pass"}}
    return json.dumps({"verdict": verdict, "checks": checks, "figures": figures or {}})


def signoff_runs(root):
    folder = root / "build/signoff/sablo"
    write(folder / "run.txt", RUN.format(command="signoff run signoff/sablo.toml"))
    write(folder / "spec/values.csv", values_csv([
        "amplitude,tt temp=-40,3.1,V,layout", "amplitude,tt temp=105,2.9,V,layout",
        "amplitude,slow temp=-40,2.4,V,layout", "amplitude,slow temp=105,2.25,V,layout",
        "amplitude,fast temp=-40,5.2,V,layout", "amplitude,fast temp=105,4.9,V,layout",
        "idd_enabled,tt,4.33,mA,layout", "idd_disabled,fast,6.05,uA,layout",
        "model_agreement,tt,0.1,%,layout", "model_agreement,fast,2.2,%,layout",
        "comparator_gate_stress,slow vdd=5.25,5.75,V,layout", "comparator_gate_stress,fast vdd=5.25,5.4,V,layout",
        "vth_current,tt vdd=2.7,0.0004,nA,layout", "flag_link_fault,slow primary=1,0.0003,V,layout",
        "current_header,fast vdd=5.25,12.3,mA,layout"]))
    write(folder / "report.json", report("OPEN", {
        "amplitude": "pass", "idd_enabled": "pass", "model_agreement": "pass",
        "comparator_gate_stress": "fail", "vth_current": "pass", "flag_link_fault": "pass",
        "current_header": "pass"}, [
        {"name": "ballast_length_decimal", "status": "pass", "text": "caught by spec:amplitude_typical: 1.76 V"},
        {"name": "replica_at_diode_width", "status": "fail", "text": "not caught"}]))
    time = np.arange(30001) * 20e-12
    envelope = np.minimum(30e-6 * np.exp(time / 3e-9), 3.0)
    record(folder / "spec/startup/tt/startup.dat", ["time", "data", "vdiff", "iprim"],
           [time, np.clip(time / 1e-9, 0, 1) * 3.3, envelope * np.cos(2 * np.pi * 300e6 * time), 0 * time])
    time = np.arange(20001) * 50e-12
    on = (time > 500e-9).astype(float)
    record(folder / "spec/keying/tt_temp_-40.0/keying.dat", ["time", "data", "vdiff", "pk", "ref", "clk", "ok"],
           [time, 3.3 * on, 3 * on * np.cos(2 * np.pi * 300e6 * time), 1.2 * on, 0 * time + 0.7, 0 * time, 3.3 * on])

    # Drawn cells
    folder = root / "build/signoff/sablo_drawn"
    write(folder / "run.txt", RUN.format(command="signoff run signoff/sablo_drawn.toml"))
    write(folder / "spec/values.csv", values_csv([
        "pair_gm,tt temp=-40,17.3,mS,layout", "pair_gm,slow temp=105,9.66,mS,layout",
        "tank_capacitance,tt,5.78,pF,layout", "tank_capacitance,fast,5.14,pF,layout"]))
    areas = {f"{cell}.area_um2": 100.0 * (index + 1) for index, cell in enumerate(datasheet.CELLS)}
    write(folder / "report.json", report("PASS", {"pair_gm": "pass", "tank_capacitance": "pass"}, [
        {"name": "ballast_missing_via", "status": "pass", "text": "caught by lvs:sablo_core: x; y"}],
        dict(areas, **{"sablo_core.wiring_fF": 280.0})))


def sweep_runs(root):
    from sablo import sweep_tables

    supply, trim, mismatch = [], [], []
    for corner in CORNERS:
        for vdd in sweep_tables.SUPPLIES:
            for temp in sweep_tables.TEMPERATURES:
                where = f"{corner} temp={temp} vdd={vdd}"
                supply += [f"{row},{where},{value},V,schematic" for row, value in (
                    ("supply_amplitude", 0.9 * vdd), ("model_supply_amplitude", 0.91 * vdd), ("supply_frequency", 300),
                    ("supply_idd", vdd + 1), ("supply_idd_start", 4 * vdd), ("supply_idd_peak", 6 * vdd),
                    ("supply_t90", 40 - vdd), ("model_supply_error", 1.1), ("model_supply_frequency", 301),
                    ("model_supply_frequency_error", 0.3))]
        for code in sweep_tables.CODES:
            trim += [f"{row},{corner} code={code},{value},V,schematic" for row, value in (
                ("trim_frequency", 330 - 10 * code), ("trim_amplitude", 3 - 0.1 * code),
                ("model_trim_frequency", 331 - 10 * code), ("model_trim_amplitude", 3.0), ("model_trim_error", 1.0),
                ("model_trim_frequency_error", 0.2))]
        for sample in (1, 2, 3):
            mismatch += [f"{row},{corner} sample {sample},{value + 0.01 * sample},V,schematic" for row, value in (
                ("mismatch_amplitude", 2.4), ("mismatch_t90", 40), ("mismatch_frequency", 300))]
    for name, lines in (("supply", supply), ("trim", trim), ("mismatch", mismatch)):
        write(root / f"build/studies/sweeps_{name}/run.txt", RUN.format(command=f"signoff sim sweeps {name}"))
        write(root / f"build/studies/sweeps_{name}/spec/values.csv", values_csv(lines))


def study_runs(root):
    logs = {
        "datasheet_detector/spec/detector/{corner}_temp_-40.0_vdd_2.7":
            "idle_margin_v = 0.32\nflag_amplitude_v = 1.1\n",
        "datasheet_noise/spec/comparator_noise/{corner}":
            "integration_ns = 1.8\nnoise_bandwidth_mhz = 278\ninput_pair_noise_mv = 0.8\ninput_noise_mv = 8.6\n",
        "datasheet_powerup/spec/powerup/{corner}_ramp_us_10":
            "idd_ramp_peak_ma = 0.025\nok_peak_v = 1.19\nok_glitches = 1\nok_high_ns = 48.8\nok_glitch_vdd_v = 1.17\n"
            "ok_settled_vdd_v = 1.19\nok_rise_ns = 29\nok_fall_ns = 88\namplitude_v = 3.06\nfailed = 0\n",
        "datasheet_comparator/spec/comparator/{corner}":
            "charge_steady_ff = 16.7\nclk_charge_ff = 4.3\ndelay_ns = 6.4\ngate_stress_v = 5.39\nerrors = 0\n",
        "datasheet_secondary/spec/link_fault/{corner}_primary_2.0":
            "frequency_mhz = 421\namplitude_v = 2.9\nok_high_max_v = 3.3\n",
        "mismatch_offset/spec/offset/{corner}_sample_1": "offset_mv = -10\n",
        "mismatch_offset/spec/offset/{corner}_sample_2": "offset_mv = 20\n",
    }
    for path, text in logs.items():
        for corner in CORNERS:
            write(root / "build/studies" / path.format(corner=corner) / "run.log", text)
    for folder in ("datasheet_detector", "datasheet_noise", "datasheet_powerup", "datasheet_comparator",
                   "datasheet_secondary", "mismatch_offset", "supply"):
        write(root / "build/studies" / folder / "run.txt", RUN.format(command=f"signoff sim {folder}"))
    package = root / "build/studies/supply/spec"
    for corner, temp in (("slow", -40.0), ("fast", 105.0)):
        where = f"{corner}_package_nh_1.0_package_ohm_0.5_temp_{temp}"
        write(package / f"startup/{where}/run.log", "idd_peak_ma = 33.3\nvdd_droop_mv = 110\n")
        write(package / f"keying/{where}/run.log", "vdd_droop_mv = 105\n")
        write(package / f"keying/{where}/post.log", "errors = 0\namplitude_v = 2.3\n")
    write(package / "values.csv", values_csv([
        "amplitude,slow package_nh=1 package_ohm=0.5 temp=-40,1.5,V,layout",
        "idd_enabled,fast package_nh=1 package_ohm=0.5 temp=105,12,mA,layout"]))


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    signoff_runs(root)
    sweep_runs(root)
    study_runs(root)
    return root


# Whole datasheet

def test_tables_and_readme_are_written_from_the_runs(project):
    datasheet.build(project)
    out = project / "doc/datasheet"
    for name in ("corners", "rows_specification", "rows_own", "rows_drawn", "area", "runs", "supply", "trim",
                 "mismatch", "flag", "offset", "comparator", "secondary", "package", "powerup"):
        assert (out / f"{name}.inc").read_text().startswith(".. Generated by sablo/datasheet.py"), name
    rows = (out / "rows_specification.inc").read_text()
    assert "     - 2.25 V\n     - 2.90 to 3.10 V\n     - 5.20 V\n" in rows
    assert "**not met** (stretch, gates nothing), not in ``signoff/pending``" in rows
    assert "extracted layout" in rows and "     - model against extracted layout\n" in rows
    own = (out / "rows_own.inc").read_text()
    assert "**not met**, pending as ``sablo:spec:comparator_gate_stress``" in own
    assert "slow, primary 1" in own
    assert "     - 1500\n" in (out / "area.inc").read_text()
    offset = (out / "offset.inc").read_text()
    assert "   * - slow\n     - 2\n     - 5.0\n     - 21.2\n     - 8.60\n" in offset
    assert "Rows of the start-up and keying benches missed through the package: amplitude." in \
        (out / "package.inc").read_text()
    assert "1, 49 ns in all, from VDD 1.17 V" in (out / "powerup.inc").read_text()
    assert "``make comparator-mismatch``" in (out / "runs.inc").read_text()
    for name in ("amplitude", "frequency", "startup", "keying"):
        assert (project / f"doc/datasheet_{name}.png").stat().st_size < datasheet.PICTURE_LIMIT_BYTES

    # README block, and nothing else of the README
    text = (project / "README.md").read_text()
    assert text.startswith("# Test case\n\nText before the block.\n") and text.endswith("Text after the block.\n")
    assert "Old results." not in text and "ends SIGNOFF OPEN" in text
    assert "`replica_at_diode_width` (signoff/sablo.toml) is **not caught**" in text
    assert "(signoff/sablo_drawn.toml) is caught: caught by lvs:sablo_core: x\n" in text
    assert "current_header" not in text.split("Not met")[0]


@pytest.mark.parametrize("removed, target", [
    ("build/signoff/sablo/report.json", "test"),
    ("build/studies/sweeps_trim/run.txt", "sweeps"),
    ("build/studies/datasheet_noise/spec/comparator_noise", "datasheet-runs"),
    ("build/studies/mismatch_offset/run.txt", "comparator-mismatch"),
    ("build/signoff/sablo/spec/startup/tt/startup.dat", "test"),
])
def test_missing_input_names_its_target(project, removed, target):
    path = project / removed
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(DatasheetError, match=f"make {target}"):
        datasheet.build(project)


@pytest.mark.parametrize("path, text, message", [
    ("build/signoff/sablo/spec/values.csv", "row,where,value\n", "header"),
    ("build/signoff/sablo/spec/values.csv", values_csv(["amplitude,nowhere,1,V,layout"]), "corner"),
    ("build/signoff/sablo/spec/values.csv", values_csv(["amplitude,tt,abc,V,layout"]), "finite number"),
    ("build/studies/datasheet_detector/run.txt", "command: x\ndate\n", "key: value"),
    ("build/studies/datasheet_comparator/spec/comparator/tt/run.log", "error: no convergence\n", "reports"),
    ("build/studies/datasheet_noise/spec/comparator_noise/tt/run.log", "input_noise_mv = 1\n", "has no"),
    ("build/studies/datasheet_powerup/spec/powerup/tt_ramp_us_10/run.log",
     "".join(f"{name} = 1\n" for name in ("idd_ramp_peak_ma", "ok_peak_v", "ok_glitches", "ok_high_ns",
                                         "ok_glitch_vdd_v", "ok_settled_vdd_v", "ok_rise_ns", "ok_fall_ns",
                                         "amplitude_v", "failed")), "failed checks"),
    ("README.md", "no markers\n", "exactly one results block"),
])
def test_garbled_input_fails(project, path, text, message):
    write(project / path, text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.build(project)


def test_main_reports_failure(project, capsys):
    (project / "signoff/pending").unlink()
    assert datasheet.main(["--root", str(project)]) == 1
    assert "datasheet: FAILED: signoff/pending is missing" in capsys.readouterr().err


# Pieces

def test_places_are_read_from_values_and_folders():
    corners = {"tt": {}, "slow": {}, "slow_passives_low": {}}
    assert datasheet.parse_place("slow code=2 temp=105", corners) == Point("slow", None, (("code", 2.0), ("temp", 105.0)))
    assert datasheet.parse_place("tt sample 3", corners) == Point("tt", 3)
    assert datasheet.parse_place("slow_passives_low_temp_-40.0_vdd_2.7", corners) == \
        Point("slow_passives_low", None, (("temp", -40.0), ("vdd", 2.7)))
    assert datasheet.parse_place("tt_ramp_us_10", corners) == Point("tt", None, (("ramp_us", 10.0),))
    assert datasheet.parse_place("tt_sample_3", corners) == Point("tt", 3)
    for garbled in ("ss temp=1", "tt temp", "tt_temp"):
        with pytest.raises(DatasheetError):
            datasheet.parse_place(garbled, corners)


def test_figures_are_read_from_a_log(tmp_path):
    write(tmp_path / "run.log", "a = 1.5\nb=2e-3\nmeas c = 3\nd = nan\ne = 4 from= 1 to= 2\n")
    assert datasheet.read_figures(tmp_path / "run.log") == {"a": 1.5, "b": 2e-3}


def summary(values, **row):
    return Summary(dict(row, name="x", figure="b.x", unit="V"), [Value("x", point, value, "V", "layout")
                                                                 for point, value in values], True, "", None)


def test_typical_is_the_tt_value_at_27_c_and_code_2():
    found = summary([(Point("tt", None, (("temp", -40.0),)), 1.0), (Point("tt", None, (("temp", 27.0),)), 2.0),
                     (Point("slow"), 0.5)])
    assert found.typical() == "2.00 V"
    assert summary([(Point("slow"), 0.5)]).typical() == "none at tt"
    found = summary([(Point("tt", None, (("code", 0.0),)), 3.0), (Point("tt", None, (("code", 2.0),)), 4.0)])
    assert found.typical() == "4.00 V"


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(order):
    found = summary([(Point("tt"), 1.0), (Point("slow"), 3.0), (Point("fast"), 2.0)][::order], min=0.5)
    assert (found.least().value, found.greatest().value) == (1.0, 3.0)
    assert datasheet.conditions_text(found) == ("tt, slow and fast" if order == 1 else "fast, slow and tt")


def test_numbers_and_limits_are_formatted():
    assert [datasheet.number(v) for v in (0, 0.00123, 2.345, 12.34, 1234.5)] == ["0", "0.00123", "2.35", "12.3", "1234"]
    assert datasheet.limit_text({"min": 5.05, "max": 6.6, "unit": "pF"}) == "5.05 to 6.6 pF"
    assert datasheet.limit_text({"max": 10, "unit": "%"}) == "at most 10%"
    assert datasheet.span([2.0, 1.0], "V") == "1.00 to 2.00 V"
