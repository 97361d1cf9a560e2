Test case detector
.include ../cells/sablo_detector.spice
.include ../cells/sablo_header.spice
.include ../cells/sablo_core.spice
xdetector outp outn vth pk ref 0 sablo_detector
.end
