# Floorplan wiring tests

import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import sablo_layout  # noqa: E402

CAPACITOR = re.compile(r"^(cwire_\w+)\s+(\S+)\s+(\S+)\s+([0-9.]+)f\b", re.MULTILINE)


@pytest.fixture(scope="module")
def plan():
    print("drawing the cells and placing the floorplan")
    cells = sablo_layout.draw_cells()
    placed, routes = sablo_layout.floorplan(cells)
    return placed, routes, sablo_layout.wire_capacitance()


def test_top_capacitors_equal_the_routes(plan):
    print("comparing the wiring capacitors of cells/sablo_top.spice with the floorplan's routes")
    _, routes, figures = plan
    capacitors = {name: (node, other, float(value))
                  for name, node, other, value in CAPACITOR.findall((ROOT / "cells/sablo_top.spice").read_text())}
    expected = {f"cwire_{route.name}": route for route in routes}
    assert sorted(capacitors) == sorted(expected)
    for name, route in expected.items():
        node, other, value = capacitors[name]
        print(f"{name}: {value:.2f} fF in the schematic, {route.capacitance(figures):.3f} fF routed")
        assert (node, other) == (route.net, "VSS")
        assert value == pytest.approx(route.capacitance(figures), abs=0.0051)


def test_out_routes_are_symmetric(plan):
    print("checking that OUTP and OUTN carry equal wiring")
    _, routes, figures = plan
    outp = sorted((route.start, route.end, route.layer, route.length(), route.width) for route in routes
                  if route.net == "OUTP")
    outn = sorted((route.start, route.end, route.layer, route.length(), route.width) for route in routes
                  if route.net == "OUTN")
    assert outp == outn
    assert sum(route.capacitance(figures) for route in routes if route.net == "OUTP") == pytest.approx(
        sum(route.capacitance(figures) for route in routes if route.net == "OUTN"))


def test_blocks_do_not_overlap(plan):
    print("checking that no two blocks of the floorplan overlap")
    placed, _, _ = plan
    boxes = [block.box() for block in placed.values()]
    for index, (ax0, ay0, ax1, ay1) in enumerate(boxes):
        for bx0, by0, bx1, by1 in boxes[index + 1:]:
            assert ax1 <= bx0 or bx1 <= ax0 or ay1 <= by0 or by1 <= ay0


def test_nominal_capacitance_figures():
    print("reading the nominal metal capacitance of the kit's Magic technology file")
    figures = sablo_layout.wire_capacitance()
    assert figures["met1"][:2] == (25.78, 40.57)
    assert figures["met4"][:2] == (8.42, 36.68)


def test_route_capacitance_known_answer():
    print("checking a 10 by 1 um metal4 route and an L of two such legs")
    figures = {"met4": (8.42, 36.68)}
    straight = sablo_layout.Route("test", "X", "a", "b", "met4", 1.0, [(0.0, 0.0), (10.0, 0.0)])
    assert straight.length() == pytest.approx(10.0)
    assert straight.capacitance(figures) == pytest.approx((10 * 8.42 + 22 * 36.68) / 1000)
    bent = sablo_layout.Route("test", "X", "a", "b", "met4", 1.0, [(0.0, 0.0), (10.0, 0.0), (10.0, 10.0)])
    assert bent.length() == pytest.approx(20.0)
    assert bent.capacitance(figures) == pytest.approx((20 * 8.42 + 42 * 36.68) / 1000)


def test_route_width_known_answer():
    print("sizing metal3 for 12.34 mA average and metal4 for 43.98 mA rms")
    assert sablo_layout.route_width("met3", (12.34, 16.57)) == pytest.approx(3.7)
    assert sablo_layout.route_width("met4", (0.64, 43.98)) == pytest.approx(6.0)


def test_rectangles_of_a_ring():
    print("cutting a 3 um square with a 1 um hole into rectangles")
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (3, 3)), gdstk.rectangle((1, 1), (2, 2)), "not")
    boxes = sablo_layout.rectangles(ring)
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) == 8_000_000
    assert sorted(boxes) == [(0, 0, 3000, 1000), (0, 1000, 1000, 2000), (0, 2000, 3000, 3000),
                             (2000, 1000, 3000, 2000)]
