Test case tank
.include ../cells/sablo_tank.spice
.end
