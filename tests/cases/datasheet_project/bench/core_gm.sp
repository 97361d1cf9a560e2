Test case core_gm
.include ../cells/sablo_core.spice
.end
