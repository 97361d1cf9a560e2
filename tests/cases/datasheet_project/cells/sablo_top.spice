* Test case: top level
.subckt sablo_top VDD VSS DATA CLK VTH TRIM0 TRIM1 OUTP OUTN OK
xheader VDD VCORE DATA VSS sablo_header
xcore VCORE OUTP OUTN VSS sablo_core
xtank OUTP OUTN TRIM0 TRIM1 VDD VSS sablo_tank
xdetector OUTP OUTN VTH PK REF VSS sablo_detector
xcomparator PK REF CLK OK VDD VSS sablo_comparator
cwire PK VSS 5f
.ends sablo_top
