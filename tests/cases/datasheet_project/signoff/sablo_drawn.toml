# Test case: drawn cells
kind = "analog"
kit = "sky130"

[library]
cells = ["sablo_core", "sablo_header", "sablo_tank"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.7
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 5.25
temp = 105
res = "low"
cap = "low"

[[bench]]
name = "core_gm"
deck = "bench/core_gm.sp"

[[bench]]
name = "tank"
deck = "bench/tank.sp"

[[spec]]
name = "pair_gm"
figure = "core_gm.gm_sum_ms"
min = 7.5
unit = "mS"
about = "small-signal gm of the pair"
cell = "sablo_core"
at = {temp = [-40, 105]}

[[spec]]
name = "tank_capacitance"
figure = "tank.c_code2_pf"
min = 5.05
max = 6.6
unit = "pF"
about = "array capacitance at code 2"
cell = "sablo_tank"

[[goal]]
figure = "drawn_area_um2"
max = 20000
value = "sablo_core.area_um2 + sablo_header.area_um2 + sablo_tank.area_um2"
