Test case powerup
.include ../cells/sablo_top.spice
.end
