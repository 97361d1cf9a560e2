Test case startup
.include ../cells/sablo_top.spice
.end
