Test case comparator_noise
.include ../cells/sablo_comparator.spice
.end
