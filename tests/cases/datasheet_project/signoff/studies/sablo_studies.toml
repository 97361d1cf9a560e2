# Test case: study benches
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
name = "detector"
deck = "bench/detector.sp"

[[bench]]
name = "offset"
deck = "bench/offset.sp"

[[bench]]
name = "comparator_noise"
deck = "bench/comparator_noise.sp"

[[bench]]
name = "powerup"
deck = "bench/powerup.sp"

[[bench]]
name = "comparator"
deck = "bench/comparator.sp"

[[bench]]
name = "link_fault"
deck = "bench/link_fault.sp"
