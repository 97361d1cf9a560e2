# Test case: corners and rows of a small specification
kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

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

[[spec]]
name = "amplitude"
figure = "startup.amplitude_v"
min = 1.8
unit = "V"
about = "differential peak tank amplitude at every corner, at both ends of the temperature range"
at = {temp = [-40, 105]}

[[spec]]
name = "idd_enabled"
figure = "startup.idd_ma"
max = 10
unit = "mA"
about = "supply current while oscillating at 3.3 V, 27 C, typical process"
corners = ["tt"]
reason = "test case"

[[spec]]
name = "idd_disabled"
figure = "standby.idd_ua"
max = 5
unit = "uA"
about = "supply current keyed off, with peak |Vgs| in the text"
corners = ["fast"]
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.amplitude_error_pct"
max = 10
unit = "%"
about = "describing-function amplitude against the transistors"
