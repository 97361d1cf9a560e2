# Tests of the sweep tables for the verification document

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sablo import sweep_tables  # noqa: E402
from sablo.sweep_tables import SweepError  # noqa: E402

SUPPLY_ROWS = ("supply_amplitude", "supply_frequency", "supply_idd", "supply_idd_start", "supply_idd_peak",
               "supply_t90", "model_supply_amplitude", "model_supply_error", "model_supply_frequency",
               "model_supply_frequency_error")
TRIM_ROWS = ("trim_amplitude", "trim_frequency", "model_trim_amplitude", "model_trim_error",
             "model_trim_frequency", "model_trim_frequency_error")


def write_values(folder, lines):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return folder


def supply_lines(skip=None):
    lines = []
    for row in SUPPLY_ROWS:
        for corner in sweep_tables.CORNERS:
            for temp in sweep_tables.TEMPERATURES:
                for vdd in sweep_tables.SUPPLIES:
                    if (row, corner, temp, vdd) == skip:
                        continue
                    # Amplitude equals the supply less 0.01 V a degree above -40 C.
                    value = vdd - 0.01 * (temp + 40) if row.endswith("amplitude") else 1.0
                    lines.append(f"{row},{corner} temp={temp} vdd={vdd},{value},V,schematic")
    return lines


def test_supply_table_gives_each_temperature_and_the_worst_error(tmp_path):
    table = sweep_tables.read_values(write_values(tmp_path / "supply", supply_lines()))
    text = sweep_tables.supply_tables(table)
    # tt at 2.7 V: 2.70 at -40 C, 2.03 at 27 C, 1.25 at 105 C
    assert "   * - tt, 2.7 V\n     - 2.70, 2.03, 1.25\n     - 1.0\n" in text
    assert text.count(".. list-table::") == 2


def test_missing_supply_point_fails(tmp_path):
    lines = supply_lines(skip=("supply_t90", "fast", 105, 5.25))
    table = sweep_tables.read_values(write_values(tmp_path / "supply", lines))
    with pytest.raises(SweepError, match="supply_t90"):
        sweep_tables.supply_tables(table)


def test_value_that_is_not_a_number_fails(tmp_path):
    folder = write_values(tmp_path / "trim", ["trim_amplitude,tt code=0,failed,V,schematic"])
    with pytest.raises(SweepError, match="no number"):
        sweep_tables.read_values(folder)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SweepError, match="make sweeps"):
        sweep_tables.read_values(tmp_path / "sweeps_trim")


def test_trim_table_takes_the_error_as_its_size(tmp_path):
    lines = [f"{row},{corner} code={code},{-0.5 if row.endswith('error') else 300 - code},V,schematic"
             for row in TRIM_ROWS for corner in sweep_tables.CORNERS for code in sweep_tables.CODES]
    text = sweep_tables.trim_table(sweep_tables.read_values(write_values(tmp_path / "trim", lines)))
    assert "   * - slow, code 3\n     - 297.00\n     - 297.0\n     - 297.00\n     - 0.50\n" in text


def test_mismatch_table_names_the_worst_sample(tmp_path):
    lines = []
    for corner in ("slow", "fast"):
        for sample in (1, 2, 3):
            lines.append(f"mismatch_amplitude,{corner} sample {sample},{2.4 + 0.01 * sample},V,schematic")
            lines.append(f"mismatch_t90,{corner} sample {sample},{30 + sample},ns,schematic")
            lines.append(f"mismatch_frequency,{corner} sample {sample},{285 + 0.01 * sample},MHz,schematic")
    text = sweep_tables.mismatch_table(sweep_tables.read_values(write_values(tmp_path / "mismatch", lines)))
    assert "2.410 (sample 1)" in text
    assert "33.0 (sample 3)" in text
    assert "285.01 to 285.03" in text


# Crossings

SUPPLIES = {"sf": 2.7, "fast_low_supply": 2.7}


def write_run(root, bench, name, run_log, post_log=None):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def crossing_runs(root, keying_error_line=""):
    for name, temp in (("sf_temp_-40_vdd_5.25", -40), ("sf_temp_105_vdd_5.25", 105)):
        hot = temp > 0
        write_run(root, "startup", name,
                  f"amplitude_v         =  {4.9 if hot else 5.1}e+00 at=  4.7e-07\n"
                  f"frequency_mhz = {300.5 if hot else 299.5}\ntank_low_v = -0.1\nvgs_peak_v = 5.2\n",
                  f"t90_ns = {30 if hot else 22}\n")
        write_run(root, "keying", name, "tank_low_v = -0.17\n" + keying_error_line,
                  f"ok_rise_ns = {48 if hot else 40}\nok_fall_ns = 101\nerrors = 0\n")


def test_crossing_table_gives_the_range_over_temperature(tmp_path):
    crossing_runs(tmp_path / "skewed")
    text = sweep_tables.crossing_table([tmp_path / "skewed"], SUPPLIES)
    assert ("   * - sf, 5.25 V\n     - 4.90 to 5.10\n     - 5.20\n     - 22.0 to 30.0\n"
            "     - 299.5 to 300.5\n     - -0.170\n     - 40.0 to 48.0, 101.0\n     - 0") in text


def test_crossing_run_that_reports_an_error_fails(tmp_path):
    crossing_runs(tmp_path / "skewed", keying_error_line="error: PK never rose through REF\n")
    with pytest.raises(SweepError, match="PK never rose"):
        sweep_tables.crossing_table([tmp_path / "skewed"], SUPPLIES)


def test_crossing_run_without_a_figure_fails(tmp_path):
    write_run(tmp_path / "skewed", "startup", "sf_temp_-40_vdd_2.7", "amplitude_v = 2.4\n")
    with pytest.raises(SweepError, match="vgs_peak_v"):
        sweep_tables.read_runs(tmp_path / "skewed", "startup", SUPPLIES, ("amplitude_v", "vgs_peak_v"))


def test_crossing_folder_of_an_unknown_corner_fails(tmp_path):
    write_run(tmp_path / "skewed", "startup", "nokit_temp_-40", "amplitude_v = 2.4\n")
    with pytest.raises(SweepError, match="names no corner"):
        sweep_tables.read_runs(tmp_path / "skewed", "startup", SUPPLIES, ("amplitude_v",))
