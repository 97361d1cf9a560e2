# Describing-function model tests

import math
import subprocess
import sys

import numpy as np
import pytest

from sablo import model

ROOT = model.ROOT


def hard_switch(peak_a, span_v=10.0, points=4001):
    voltage = np.linspace(-span_v, span_v, points)
    return voltage, peak_a * np.sign(voltage)


def test_fundamental_of_square_current():
    print("square current of 2 mA into a 1 V cosine")
    voltage, current = hard_switch(2e-3)
    assert model.fundamental(voltage, current, 1.0) == pytest.approx(4 / math.pi * 2e-3, rel=2e-3)


def test_fundamental_of_linear_current():
    print("linear 3 mS conductance has a fundamental of g A")
    voltage = np.linspace(-5, 5, 201)
    assert model.fundamental(voltage, 3e-3 * voltage, 2.0) == pytest.approx(6e-3, rel=1e-4)


def test_hard_switching_pair_into_850_ohm():
    print("2 mA hard switch against 850 ohm gives 2.16 V")
    voltage, current = hard_switch(2e-3)
    assert model.amplitude(voltage, current, 850.0, 5.0) == pytest.approx(2.16, abs=0.01)


def test_amplitude_follows_current_and_resistance():
    print("twice the current or twice the resistance doubles the amplitude")
    voltage, current = hard_switch(1e-3)
    base = model.amplitude(voltage, current, 850.0, 9.0)
    assert model.amplitude(voltage, 2 * current, 850.0, 9.0) == pytest.approx(2 * base, rel=5e-3)
    assert model.amplitude(voltage, current, 1700.0, 9.0) == pytest.approx(2 * base, rel=5e-3)


def test_large_current_clips_at_supply():
    print("20 mA would give 21.6 V, so the amplitude clips at the 3.3 V supply")
    voltage, current = hard_switch(20e-3, span_v=30.0)
    assert model.amplitude(voltage, current, 850.0, 3.3) == pytest.approx(3.3)
    voltage, current = hard_switch(20e-3, span_v=5.0)
    assert model.amplitude(voltage, current, 850.0, 3.3) == pytest.approx(3.3)


def header_line(voltage, pair_a, crowbar_a, width_v, vdd, header_ohm):
    """A pair that draws pair_a from the supply, crowbar_a more within width_v of the trip point, behind a resistive header."""
    supply_current = pair_a + crowbar_a * (np.abs(voltage) < width_v)
    return supply_current, vdd - header_ohm * supply_current


def test_clip_reads_header_at_cycle_current():
    print("10 mA cycle, 30 mA crowbar, 10 ohm header: the clip is 3.2 V, not the 2.9 V of the trip point")
    voltage, current = hard_switch(20e-3)
    supply_current, core_supply = header_line(voltage, 10e-3, 30e-3, 0.05, 3.3, 10.0)
    free, clipped, vcore = model.solve(voltage, current, 850.0, supply_current, core_supply)
    assert free > 10
    assert vcore == pytest.approx(3.2, abs=0.01)
    assert clipped == pytest.approx(vcore)


def test_cycle_current_is_the_mean_over_the_cycle():
    print("a supply current of 5 mA plus 1 mA per volt averages to 5 mA + 2/pi mA at 1 V of amplitude")
    voltage = np.linspace(-5, 5, 2001)
    supply_current = 5e-3 + 1e-3 * np.abs(voltage)
    core_supply = 3.3 - 10.0 * supply_current
    vcore, mean_current = model.cycle_supply(voltage, supply_current, core_supply, 1.0)
    assert mean_current == pytest.approx(5e-3 + 2e-3 / math.pi, rel=1e-3)
    assert vcore == pytest.approx(3.3 - 10.0 * mean_current, rel=1e-4)


def test_unclipped_figure_stands_beside_the_clip():
    print("a 2 mA pair settles at 2.16 V, under VCORE, so both figures agree")
    voltage, current = hard_switch(2e-3)
    supply_current, core_supply = header_line(voltage, 2e-3, 30e-3, 0.05, 3.3, 50.0)
    free, clipped, vcore = model.solve(voltage, current, 850.0, supply_current, core_supply)
    assert free == pytest.approx(2.16, abs=0.01)
    assert clipped == pytest.approx(free)
    crowbar_share = 2 / math.pi * math.asin(0.05 / free)
    assert vcore == pytest.approx(3.3 - 50.0 * (2e-3 + 30e-3 * crowbar_share), abs=2e-3)


@pytest.mark.parametrize("core_supply", [-1.0, float("nan")])
def test_bad_core_supply_in_sweep_fails(core_supply):
    print(f"a header line with VCORE {core_supply!r} must fail")
    voltage, current = hard_switch(2e-3)
    supply_current, line = header_line(voltage, 2e-3, 0.0, 0.05, 3.3, 10.0)
    line[5] = core_supply
    with pytest.raises(model.ModelError):
        model.solve(voltage, current, 850.0, supply_current, line)


def test_small_gain_does_not_oscillate():
    print("a 1 mS pair against 850 ohm has a loop gain under one")
    voltage = np.linspace(-5, 5, 201)
    assert model.amplitude(voltage, 1e-3 * voltage, 850.0, 3.3) == 0.0


def test_soft_limit_lands_between():
    print("a tanh pair settles where g(A) R equals one")
    voltage = np.linspace(-8, 8, 3201)
    current = 4e-3 * np.tanh(voltage / 0.5)
    found = model.amplitude(voltage, current, 850.0, 9.0)
    assert model.fundamental(voltage, current, found) * 850.0 == pytest.approx(found, rel=1e-3)
    assert 4 / math.pi * 4e-3 * 850.0 * 0.9 < found < 4 / math.pi * 4e-3 * 850.0


@pytest.mark.parametrize("supply", [-3.3, 0.0, None, float("nan")])
def test_bad_supply_fails(supply):
    print(f"supply {supply!r} must fail")
    voltage, current = hard_switch(2e-3)
    with pytest.raises(model.ModelError):
        model.amplitude(voltage, current, 850.0, supply)


def test_bad_resistance_fails():
    print("a zero tank resistance must fail")
    voltage, current = hard_switch(2e-3)
    with pytest.raises(model.ModelError):
        model.amplitude(voltage, current, 0.0, 3.3)


def test_garbled_sweep_fails():
    print("a sweep with a nan or too few points must fail")
    voltage, current = hard_switch(2e-3)
    current[10] = np.nan
    with pytest.raises(model.ModelError):
        model.amplitude(voltage, current, 850.0, 3.3)
    with pytest.raises(model.ModelError):
        model.amplitude([0.0, 1.0], [0.0, 1e-3], 850.0, 3.3)


def test_short_sweep_fails():
    print("an amplitude beyond the sweep must fail rather than extrapolate")
    voltage, current = hard_switch(2e-3, span_v=1.0)
    with pytest.raises(model.ModelError):
        model.fundamental(voltage, current, 2.0)


def test_equation_nine_at_known_point():
    print("equation (9) at 3.3 V and Vtn 0.72 V")
    a1 = math.pi / 4 * (1.65 + 0.72)
    b1 = math.sqrt(abs(1.65 * (1.65 - 1.44)))
    assert model.equation_nine(3.3, 0.72) == pytest.approx(2 * math.hypot(a1, b1))


@pytest.mark.parametrize("arguments", [["--vdd", "-3.3"], []])
def test_command_fails_without_supply_or_files(arguments, tmp_path):
    print(f"command with {arguments} must fail and print no figure")
    done = subprocess.run([sys.executable, "-m", "sablo.model", *arguments, "--header", str(tmp_path / "none"),
                           "--netlist", str(tmp_path / "none"), "--folder", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "=" not in done.stdout


@pytest.mark.parametrize("code, levels", [(0, (0, 0)), (1, (0, 1)), (2, (1, 0)), (3, (1, 1)), ("3.0", (1, 1))])
def test_trim_levels_of_each_code(code, levels):
    print(f"code {code!r} sets TRIM1, TRIM0 to {levels}")
    assert model.trim_levels(code) == levels


@pytest.mark.parametrize("code", [-1, 4, 1.5, "two", None, float("nan")])
def test_bad_code_fails(code):
    print(f"code {code!r} must fail")
    with pytest.raises(model.ModelError):
        model.trim_code(code)


def test_transistor_deck_takes_supply_and_code():
    print("the start-up bench at 4.2 V and code 1, cut to the amplitude and period measures")
    deck = model.transistor_deck((ROOT / "bench/startup.sp").read_text(), 4.2, 1)
    assert ".param vdd=4.2 code=1\n" in deck
    assert "code=2" not in deck
    assert deck.count(".control") == 1
    assert "meas tran period20" in deck and "wrdata" not in deck


def test_transistor_deck_without_parameter_line_fails():
    print("a bench with no '.param vdd=... code=...' line must fail")
    text = (ROOT / "bench/startup.sp").read_text().replace(".param vdd=3.3 code=2", ".param vdd=3.3")
    with pytest.raises(model.ModelError):
        model.transistor_deck(text, 3.3, 2)


def test_error_against_transistors():
    print("3.3 V against 3.0 V is 10 percent, in either order of size")
    assert model.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert model.error_pct(2.7, 3.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.error_pct(3.0, 0.0)


@pytest.mark.parametrize("option, environment", [(["--code", "4"], {}), ([], {"SIGNOFF_CODE": "-1"})])
def test_command_fails_on_bad_code(option, environment, tmp_path):
    print(f"command with {option} and {environment} must fail and print no figure")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    done = subprocess.run([sys.executable, "-m", "sablo.model", "--vdd", "3.3", *option, "--header", str(header),
                           "--netlist", str(header), "--folder", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", **environment})
    assert done.returncode != 0
    assert "trim code" in done.stderr
    assert "=" not in done.stdout
