Test case comparator
.include ../cells/sablo_comparator.spice
.end
