# Thick-oxide and N-tip implant check

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

CELLS = ("sablo_core", "sablo_header", "sablo_tank", "sablo_detector", "sablo_comparator")

DIFF = (65, 20)
POLY = (66, 20)
NWELL = (64, 20)
PSDM = (94, 20)
HVI = (75, 20)
HVNTM = (125, 20)

# Slivers of boolean rounding stay far below this
AREA_TOLERANCE = 1e-4


class ImplantError(Exception):
    """A drawn cell that cannot be read or checked."""


@dataclass(frozen=True)
class Report:
    cell: str
    gates: int
    gate_area: float
    nmos_gate_area: float
    outside_hvi: float
    outside_hvntm: float

    @property
    def passed(self):
        return self.outside_hvi <= AREA_TOLERANCE and self.outside_hvntm <= AREA_TOLERANCE


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def layer(cell, pair):
    number, datatype = pair
    return cell.get_polygons(layer=number, datatype=datatype)


def subtract(polygons, cover):
    if not polygons:
        return []
    if not cover:
        return list(polygons)
    return gdstk.boolean(polygons, cover, "not")


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise ImplantError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise ImplantError(f"{path}: cannot read GDS ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise ImplantError(f"{path}: expected one top cell, found {len(tops)}")
    return tops[0].copy(tops[0].name).flatten()


def check_cell(path):
    cell = read_cell(path)

    # Find every gate, poly over diffusion
    diffusion, poly = layer(cell, DIFF), layer(cell, POLY)
    gates = gdstk.boolean(diffusion, poly, "and") if diffusion and poly else []
    if area(gates) <= AREA_TOLERANCE:
        raise ImplantError(f"{path}: cell {cell.name} has no gate")

    # Split off the NMOS gates, those outside n-well and p+ implant
    nmos = subtract(gates, layer(cell, NWELL) + layer(cell, PSDM))

    # Measure what each marker leaves uncovered
    return Report(
        cell=cell.name,
        gates=len(gates),
        gate_area=area(gates),
        nmos_gate_area=area(nmos),
        outside_hvi=area(subtract(gates, layer(cell, HVI))),
        outside_hvntm=area(subtract(nmos, layer(cell, HVNTM))),
    )


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="check every gate for hvi and every NMOS gate for hvntm")
    parser.add_argument("files", nargs="*", help="GDS files, one top cell each")
    parser.add_argument("--gds-dir", default="build/gds", help="folder of the drawn cells when no file is given")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    files = arguments.files or [str(Path(arguments.gds_dir) / f"{name}.gds") for name in CELLS]
    failed = False
    for path in files:
        try:
            report = check_cell(path)
        except ImplantError as error:
            print(f"implants: FAIL {error}")
            failed = True
            continue
        verdict = "pass" if report.passed else "FAIL"
        print(f"implants: {verdict} {report.cell} ({path}): {report.gates} gates, {report.gate_area:.2f} um2 of gate, "
              f"{report.nmos_gate_area:.2f} um2 of it NMOS; {report.outside_hvi:.3f} um2 outside hvi, "
              f"{report.outside_hvntm:.3f} um2 of NMOS gate outside hvntm")
        failed = failed or not report.passed
    print(f"implants: {'FAIL' if failed else 'pass'}, {len(files)} cells checked")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
