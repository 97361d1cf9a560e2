* SABLO carrier oscillator

.subckt sablo_top VDD VSS DATA CLK VTH TRIM0 TRIM1 OUTP OUTN OK
xheader VDD VCORE DATA VSS sablo_header
xcore VCORE OUTP OUTN VSS sablo_core
xtank OUTP OUTN TRIM0 TRIM1 VDD VSS sablo_tank
xdetector OUTP OUTN VTH PKP PKN REF VDD VSS sablo_detector
xcomparator PKP PKN REF CLK OK VDD VSS sablo_comparator

* Estimated wiring between blocks
cwire_vcore VCORE VSS 40f
cwire_outp OUTP VSS 30f
cwire_outn OUTN VSS 30f
cwire_pkp PKP VSS 5f
cwire_pkn PKN VSS 5f
cwire_ref REF VSS 5f

.ends sablo_top
