Test case link fault
.include ../cells/sablo_top.spice
.end
