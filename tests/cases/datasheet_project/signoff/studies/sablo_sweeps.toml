# Test case: sweep benches
kind = "models"
kit = "sky130"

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

[library]
cells = ["sablo_core", "sablo_tank", "sablo_header", "sablo_detector", "sablo_comparator"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "sablo_core"
layout = "build/gds/{cell}.gds"

[[cell]]
name = "sablo_header"
layout = "build/gds/{cell}.gds"

[[cell]]
name = "sablo_tank"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "startup"
deck = "bench/startup.sp"

[[bench]]
name = "startup_trim"
deck = "bench/startup.sp"

[[bench]]
name = "model"
command = "python3 -m sablo.model"
cell = ["sablo_core", "sablo_tank", "sablo_header", "sablo_detector", "sablo_comparator"]
