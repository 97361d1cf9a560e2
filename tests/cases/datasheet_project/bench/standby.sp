Test case standby
.include ../cells/sablo_top.spice
.end
