# SABLO describing-function amplitude model

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
INDUCTANCE_H = 45e-9
SWEEP_SPAN = 1.3
SWEEP_POINTS = 521
ANGLE_POINTS = 721
NOMINAL_CODE = 2
TRIM_OHM = 10e3


class ModelError(Exception):
    """The model cannot give a figure from these inputs."""


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def fundamental(voltage, current, amplitude):
    """First Fourier coefficient of i(A cos theta) for the differential I-V curve i(v)."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if amplitude <= 0:
        return 0.0
    if amplitude > voltage.max() * (1 + 1e-9) or -amplitude < voltage.min() * (1 + 1e-9):
        raise ModelError(f"the I-V sweep ends at {voltage.min():.3g} and {voltage.max():.3g} V, inside the amplitude {amplitude:.3g} V")
    theta = np.linspace(0, 2 * np.pi, ANGLE_POINTS)
    drive = np.interp(amplitude * np.cos(theta), voltage, current)
    return float(np.trapezoid(drive * np.cos(theta), theta) / np.pi)


def unclipped_amplitude(voltage, current, resistance):
    """Amplitude at which the fundamental current times the tank resistance equals the amplitude, or inf past the sweep."""
    if not resistance > 0:
        raise ModelError(f"the tank resistance must be positive, not {resistance!r}")
    voltage, current = sorted_curve(voltage, current)
    reach = min(voltage.max(), -voltage.min())

    # Find where the loop gain falls through one, from the smallest amplitude up
    def excess(level):
        return fundamental(voltage, current, level) * resistance - level

    grid = np.linspace(reach * 1e-3, reach, 400)
    values = [excess(level) for level in grid]
    if values[0] <= 0:
        return 0.0
    crossing = next((index for index, value in enumerate(values) if value <= 0), None)
    if crossing is None:
        return math.inf
    low, high = grid[crossing - 1], grid[crossing]
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return float(0.5 * (low + high))


def amplitude(voltage, current, resistance, supply):
    """The describing-function amplitude, clipped at the core supply."""
    check_supply(supply)
    return float(min(unclipped_amplitude(voltage, current, resistance), supply))


def cycle_supply(voltage, supply_current, core_supply, level):
    """Core supply at the mean supply current of a cycle of the given amplitude.

    The sweep pairs each supply current with the VCORE that the header leaves at it, which
    is the header's own load line. It is read at the current averaged over one cycle, not at
    the crowbar current of the trip point.
    """
    voltage, supply_current, core_supply = (np.asarray(values, float) for values in (voltage, supply_current, core_supply))
    if not (len(voltage) == len(supply_current) == len(core_supply)) or len(voltage) < 5:
        raise ModelError("the supply sweep has too few or unequal columns")
    if not all(np.all(np.isfinite(values)) for values in (voltage, supply_current, core_supply)):
        raise ModelError("the supply sweep has non-finite points")
    for value in core_supply:
        check_supply(value)
    order = np.argsort(voltage)
    voltage, supply_current, core_supply = voltage[order], supply_current[order], core_supply[order]
    if level > voltage.max() * (1 + 1e-9) or -level < voltage.min() * (1 + 1e-9):
        raise ModelError(f"the supply sweep ends inside the amplitude {level:.3g} V")

    # Average the supply current over one cycle
    theta = np.linspace(0, 2 * np.pi, ANGLE_POINTS)
    mean_current = float(np.trapezoid(np.interp(level * np.cos(theta), voltage, supply_current), theta) / (2 * np.pi))

    # Read the header load line at that current
    by_current = np.argsort(supply_current, kind="stable")
    return float(np.interp(mean_current, supply_current[by_current], core_supply[by_current])), mean_current


def solve(voltage, current, resistance, supply_current, core_supply):
    """Unclipped amplitude, and the amplitude clipped at VCORE of its own cycle."""
    free = unclipped_amplitude(voltage, current, resistance)
    reach = min(np.max(voltage), -np.min(voltage))
    level = min(free, reach)
    for _ in range(20):
        vcore, _ = cycle_supply(voltage, supply_current, core_supply, level)
        settled = min(free, vcore)
        if abs(settled - level) < 1e-6:
            break
        level = settled
    return free, settled, vcore


def trim_code(value):
    """The trim code as an integer from 0 to 3, from a number or its text."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"the trim code must be 0, 1, 2 or 3, not {value!r}") from None
    if not (math.isfinite(number) and number.is_integer() and 0 <= number <= 3):
        raise ModelError(f"the trim code must be 0, 1, 2 or 3, not {value!r}")
    return int(number)


def trim_levels(code):
    """TRIM1 and TRIM0 of a code, each 0 or 1."""
    code = trim_code(code)
    return code // 2, code % 2


def error_pct(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        raise ModelError(f"cannot compare {predicted!r} with {simulated!r}")
    return 100 * abs(predicted - simulated) / simulated


def check_supply(supply):
    if supply is None or not math.isfinite(supply) or supply <= 0:
        raise ModelError(f"the core supply must be a positive voltage, not {supply!r}")


def sorted_curve(voltage, current):
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if len(voltage) < 5 or len(voltage) != len(current) or not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ModelError("the I-V sweep has too few or non-finite points")
    order = np.argsort(voltage)
    return voltage[order], current[order]


def equation_nine(supply, threshold):
    """Equation (9) of "An expression for oscillation amplitude of NMOS/PMOS complementary cross-coupled LC-tank oscillator", section II."""
    return 2 * math.sqrt(math.pi ** 2 / 16 * (supply / 2 + threshold) ** 2 + abs(supply ** 2 / 4 - supply * threshold))


def run_deck(text, folder, name):
    """Run one ngspice deck in the folder and return its output, or fail."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        raise ModelError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output)
    if not found:
        raise ModelError(f"ngspice printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def header_lines(header, netlist):
    return f"* {header.name}\n.include {header}\n.include {netlist}\n.include {ROOT / 'cells/sablo_top.spice'}\n.include {ROOT / 'bench/transformer.spice'}\n"


def core_sweep(header, netlist, vdd, folder):
    """Differential current of header and core against a floating differential voltage."""
    span = SWEEP_SPAN * vdd
    text = header_lines(header, netlist) + f"""
vdd vdd 0 {vdd}
vdata data 0 {vdd}
xheader vdd vcore data 0 sablo_header
xcore vcore outp outn 0 sablo_core
vdrive outp outn 0
* A lone finger of the pair gives the threshold, because an extracted core renames its devices.
vprobe probe 0 {vdd / 2}
xprobe probe probe 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.control
dc vdrive {-span} {span} {2 * span / (SWEEP_POINTS - 1)}
let drive = i(vdrive)
let supply_core = v(vcore)
let supply_current = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata core_sweep.dat drive supply_core supply_current
op
print @m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[vth]
.endc
.end
"""
    output = run_deck(text, folder, "core_sweep")
    rows = np.loadtxt(folder / "core_sweep.dat", skiprows=1)
    if rows.ndim != 2 or rows.shape[0] < SWEEP_POINTS // 2:
        raise ModelError("the core sweep wrote too few points")
    if rows.shape[1] < 4:
        raise ModelError("the core sweep wrote too few columns")
    threshold = printed(output, "@m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[vth]")
    return rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 2], threshold


def tank_run(header, netlist, vdd, code, folder, with_core):
    """Resonance and parallel resistance of the tank, with the trim code biased as on the chip."""
    core = "vdata data 0 {vdd}\nxheader vdd vcore data 0 sablo_header\nxcore vcore outp outn 0 sablo_core\n".format(vdd=vdd) if with_core else ""
    trim1, trim0 = trim_levels(code)
    text = header_lines(header, netlist) + f"""
vdd vdd 0 {vdd}
vtrim1 trim1_source 0 {vdd * trim1}
rtrim1 trim1_source trim1 {TRIM_OHM:g}
vtrim0 trim0_source 0 {vdd * trim0}
rtrim0 trim0_source trim0 {TRIM_OHM:g}
xtank outp outn trim0 trim1 vdd 0 sablo_tank
{core}* Common-mode feeds; 1 ohm each breaks their DC loop through the primary, whose
* operating point would be singular (ngspice then falls back to a slow transient
* operating point that can leave the biased core off balance).
lcommonp bias commonp 100u
rcommonp commonp outp 1
lcommonn bias commonn 100u
rcommonn commonn outn 1
vbias bias 0 {vdd / 2}
iprobe outn outp dc 0 ac 1
xprimary outp outn seed 0 transformer
vseed seed outn 0
.control
ac lin 2001 200meg 400meg
let impedance = v(outp) - v(outn)
let admittance = 1/impedance
let conductance = real(admittance)
let susceptance = imag(admittance)
meas ac resonance when susceptance=0
meas ac loss find conductance at=resonance
.endc
.end
"""
    output = run_deck(text, folder, "tank_core" if with_core else "tank")
    return printed(output, "resonance"), 1 / printed(output, "loss")


TRANSISTOR_CONTROL = """.control
save v(outp) v(outn)
tran 50p 500n
let vdiff = v(outp) - v(outn)
let vdiff_abs = abs(vdiff)
meas tran transistor max vdiff_abs from=400n to=500n
meas tran period20 trig vdiff val=0 rise=1 td=400n targ vdiff val=0 rise=21 td=400n
.endc"""


def transistor_deck(bench_text, vdd, code):
    """The start-up bench at this supply and trim code, cut to the amplitude and period measures."""
    body = bench_text.split("\n", 1)[1]
    body = body.replace(".include ../cells/sablo_top.spice", "").replace(".include transformer.spice", "")
    body, count = re.subn(r"(?m)^\.param vdd=\S+ code=\S+[ \t]*$", f".param vdd={vdd} code={trim_code(code)}", body)
    if count != 1:
        raise ModelError(f"the start-up bench has {count} lines '.param vdd=... code=...', not one")
    body, count = re.subn(r"(?ms)^\.control\b.*?^\.endc\b", lambda _: TRANSISTOR_CONTROL, body)
    if count != 1:
        raise ModelError(f"the start-up bench has {count} control blocks, not one")
    return body


def transistor_run(header, netlist, vdd, code, folder):
    """Differential peak and frequency of the whole circuit, from the start-up bench's stimulus."""
    body = transistor_deck((ROOT / "bench/startup.sp").read_text(), vdd, code)
    output = run_deck(header_lines(header, netlist) + body, folder, "transistors")
    period = printed(output, "period20") / 20
    if period <= 0:
        raise ModelError(f"the transistor run gave a period of {period!r} s")
    return printed(output, "transistor"), 1 / period


def main(argv=None):
    parser = argparse.ArgumentParser(description="describing-function amplitude of the SABLO core")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None)
    parser.add_argument("--code", default=os.environ.get("SIGNOFF_CODE", str(NOMINAL_CODE)))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    args = parser.parse_args(argv)
    try:
        if args.vdd is None or args.vdd <= 0:
            raise ModelError(f"the supply must be a positive voltage, not {args.vdd!r}")
        code = trim_code(args.code)
        for what in ("header", "netlist"):
            if not getattr(args, what) or not Path(getattr(args, what)).is_file():
                raise ModelError(f"no {what} file: {getattr(args, what)!r}")
        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()

        # Sweep the pair, then the tank alone and with the core
        progress("sweeping the core I-V")
        voltage, current, supply_current, core_supply, threshold = core_sweep(header, netlist, args.vdd, folder)
        progress(f"running the tank at code {code}")
        _, resistance = tank_run(header, netlist, args.vdd, code, folder, with_core=False)
        frequency, _ = tank_run(header, netlist, args.vdd, code, folder, with_core=True)

        # Solve, then compare with the transistors
        free, predicted, vcore = solve(voltage, current, resistance, supply_current, core_supply)
        progress(f"tank {resistance:.1f} ohm, VCORE {vcore:.3f} V over the cycle, Vtn {threshold:.3f} V")
        progress(f"running the whole circuit at code {code}")
        simulated, simulated_frequency = transistor_run(header, netlist, args.vdd, code, folder)
        if simulated <= 0:
            raise ModelError("the transistor circuit did not oscillate")
        error = error_pct(predicted, simulated)
        frequency_error = error_pct(frequency, simulated_frequency)
    except (ModelError, OSError, ValueError) as failure:
        print(f"model: FAILED: {failure}", file=sys.stderr)
        return 1
    print(f"amplitude_v = {predicted:.6g}")
    if math.isfinite(free):
        print(f"unclipped_amplitude_v = {free:.6g}")
    else:
        progress("the unclipped solution lies beyond the sweep")
    print(f"cycle_vcore_v = {vcore:.6g}")
    print(f"transistor_amplitude_v = {simulated:.6g}")
    print(f"amplitude_error_pct = {error:.6g}")
    print(f"frequency_mhz = {frequency / 1e6:.6g}")
    print(f"transistor_frequency_mhz = {simulated_frequency / 1e6:.6g}")
    print(f"frequency_error_pct = {frequency_error:.6g}")
    print(f"tank_resistance_ohm = {resistance:.6g}")
    print(f"equation_nine_v = {equation_nine(vcore, threshold):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
