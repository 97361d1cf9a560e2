Test case offset
.include ../cells/sablo_comparator.spice
.end
