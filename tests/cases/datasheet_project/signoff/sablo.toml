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

[[bench]]
name = "detector"
deck = "bench/detector.sp"

[[bench]]
name = "link_fault"
deck = "bench/link_fault.sp"

[[spec]]
name = "vth_current"
figure = "detector.vth_current_na"
max = 1
unit = "nA"
about = "current drawn from VTH through 1 Mohm"
at = {vdd = [2.7, 5.25]}

[[spec]]
name = "flag_link_fault"
figure = "link_fault.ok_high_max_v"
max = 0.5
unit = "V"
about = "highest OK voltage over a DATA-high bit with the primary open or shorted"
at = {primary = [0, 1]}

[[spec]]
name = "current_header"
figure = "startup.i_header_vcore_avg_ma"
max = 15.9
unit = "mA"
about = "average current of the header switch at 5.25 V"
at = {vdd = 5.25}
