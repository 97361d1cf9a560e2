* SABLO carrier oscillator

.subckt sablo_top VDD VSS DATA CLK VTH TRIM0 TRIM1 OUTP OUTN OK
xheader VDD VCORE DATA VSS sablo_header
xcore VCORE OUTP OUTN VSS sablo_core
xtank OUTP OUTN TRIM0 TRIM1 VDD VSS sablo_tank
xdetector OUTP OUTN VTH PKP PKN REF VDD VSS sablo_detector
xcomparator PKP PKN REF CLK OK VDD VSS sablo_comparator

* Wiring between blocks
* Each route of the floorplan as its capacitance to substrate, computed by layout/sablo_layout.py
* from the floorplan (doc/floorplan_routes.inc), which prints these lines
cwire_outp_pad OUTP VSS 1.24f $ met4, 6.49 x 6.00 um, sablo_tank to pad
cwire_outp_core OUTP VSS 1.78f $ met3, 17.07 x 1.30 um, sablo_core to sablo_tank
cwire_outp_detector OUTP VSS 7.04f $ met4, 90.28 x 0.50 um, pad to sablo_detector
cwire_outn_pad OUTN VSS 1.24f $ met4, 6.49 x 6.00 um, sablo_tank to pad
cwire_outn_core OUTN VSS 1.78f $ met3, 17.07 x 1.30 um, sablo_core to sablo_tank
cwire_outn_detector OUTN VSS 7.04f $ met4, 90.28 x 0.50 um, pad to sablo_detector
cwire_vcore VCORE VSS 0.77f $ met3, 3.65 x 3.70 um, sablo_header to sablo_core
cwire_pkp PKP VSS 3.07f $ met2, 37.70 x 0.30 um, sablo_detector to sablo_comparator
cwire_ref REF VSS 0.61f $ met2, 7.23 x 0.30 um, sablo_detector to sablo_comparator
cwire_pkn PKN VSS 3.07f $ met2, 37.70 x 0.30 um, sablo_detector to sablo_comparator

.ends sablo_top
