# Implant check tests

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import check_implants  # noqa: E402
from check_implants import ImplantError, check_cell  # noqa: E402


def write_cell(folder, name, shapes):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for (number, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def nmos(hvi=True, hvntm=(-0.185, -0.185, 2.185, 5.185)):
    """A 2 x 5 um diffusion with one 0.5 um gate across it (2.5 um2 of gate)."""
    shapes = [(check_implants.DIFF, (0, 0, 2, 5)), (check_implants.POLY, (0.75, -0.13, 1.25, 5.13))]
    if hvi:
        shapes.append((check_implants.HVI, (-1, -1, 3, 6)))
    if hvntm:
        shapes.append((check_implants.HVNTM, hvntm))
    return shapes


def pmos(hvi=True):
    shapes = [(check_implants.DIFF, (10, 0, 12, 5)), (check_implants.POLY, (10.75, -0.13, 11.25, 5.13)),
              (check_implants.NWELL, (9.67, -0.33, 12.33, 5.33)), (check_implants.PSDM, (9.875, -0.125, 12.125, 5.125))]
    if hvi:
        shapes.append((check_implants.HVI, (9, -1, 13, 6)))
    return shapes


def test_complete_cell_passes(tmp_path):
    print("checking an NMOS under hvntm and a PMOS in its well, both under hvi")
    report = check_cell(write_cell(tmp_path, "complete", nmos() + pmos()))
    assert report.passed
    assert report.gate_area == pytest.approx(5.0)
    assert report.nmos_gate_area == pytest.approx(2.5)


def test_missing_hvntm_fails(tmp_path):
    print("checking an NMOS without hvntm")
    report = check_cell(write_cell(tmp_path, "no_tip", nmos(hvntm=None) + pmos()))
    assert not report.passed
    assert report.outside_hvntm == pytest.approx(2.5)
    assert report.outside_hvi == pytest.approx(0.0)


def test_half_covered_gate_fails(tmp_path):
    print("checking an NMOS whose hvntm stops halfway along the gate")
    report = check_cell(write_cell(tmp_path, "half_tip", nmos(hvntm=(-0.185, -0.185, 2.185, 2.5)) + pmos()))
    assert not report.passed
    assert report.outside_hvntm == pytest.approx(1.25)


def test_pmos_needs_no_hvntm(tmp_path):
    print("checking that a PMOS alone needs no hvntm")
    report = check_cell(write_cell(tmp_path, "pmos_only", pmos()))
    assert report.passed
    assert report.nmos_gate_area == pytest.approx(0.0)


@pytest.mark.parametrize("shapes, outside", [
    (nmos(hvi=False) + pmos(), 2.5),
    (nmos() + pmos(hvi=False), 2.5),
    (nmos(hvi=False) + pmos(hvi=False), 5.0),
])
def test_missing_hvi_fails(tmp_path, shapes, outside):
    print(f"checking a cell with {outside} um2 of gate outside hvi")
    report = check_cell(write_cell(tmp_path, "no_hvi", shapes))
    assert not report.passed
    assert report.outside_hvi == pytest.approx(outside)


def test_cell_without_gate_fails(tmp_path):
    print("checking a cell with diffusion and no poly")
    path = write_cell(tmp_path, "no_gate", [(check_implants.DIFF, (0, 0, 2, 5)), (check_implants.HVI, (-1, -1, 3, 6))])
    with pytest.raises(ImplantError, match="no gate"):
        check_cell(path)


def test_missing_file_fails(tmp_path):
    print("checking a file that does not exist")
    with pytest.raises(ImplantError, match="no such file"):
        check_cell(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    print("checking a file that is not GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(ImplantError):
        check_cell(path)


def test_main_exit_status(tmp_path, capsys):
    print("checking the exit status over good, bad and missing cells")
    good = write_cell(tmp_path, "good", nmos() + pmos())
    bad = write_cell(tmp_path, "bad", nmos(hvntm=None))
    assert check_implants.main([str(good)]) == 0
    assert check_implants.main([str(good), str(bad)]) == 1
    assert check_implants.main([str(good), str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out
