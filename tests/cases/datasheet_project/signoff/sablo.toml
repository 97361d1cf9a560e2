# Test case: sign-off configuration with an own row
include = "signoff/sablo.limits.toml"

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
name = "standby"
deck = "bench/standby.sp"

[[bench]]
name = "comparator"
deck = "bench/comparator.sp"

[[bench]]
name = "model"
command = "python3 -m sablo.model"
cell = ["sablo_core", "sablo_tank", "sablo_header", "sablo_detector", "sablo_comparator"]

[[spec]]
name = "comparator_gate_stress"
figure = "comparator.gate_stress_v"
max = 5.5
unit = "V"
about = "largest gate-oxide voltage of a comparator device at 5.25 V"
at = {vdd = 5.25}
