Design notes
============

Each entry is a design failure met while building SABLO, with its cause and the fix that was kept.

Set trim unit Q of 65
   A 100 kohm bias resistor across each unit MIM loaded the set unit, whose resistor then runs from the tank node to VSS. The bias resistors were raised to 200 kohm (unit 1) and 100 kohm (unit 2), which keeps a 100 ns settling time, and the switches were widened to 290 and 590 um. The set unit Q is now 126 at ss, 2.7 V, -40 C.

Tank bench common mode collapsed
   Large bias resistors from a vdd/2 source could not hold the tank nodes in the ``tank`` bench, because a set unit draws DC current through its bias resistors to VSS. The bench now feeds the common mode through 100 uH chokes.

Replica current above 1 uA at res low
   The first 2 Mohm replica resistor drew 1.24 uA from VTH at 5.25 V with res low. It is now 3.2 Mohm, 16 times the PK droop resistor.

PK charged too slowly
   With 10 um tank diodes PK took 7.7 ns to reach 95% of its step at the slow corner, 105 C, with 1.8 V of amplitude. The diodes are now 16 um.

Idle detector margin of 0.2 V
   With the replica at the tank diodes' current density, an idle PK (carrier absent, nodes at VCORE/2) sits only 0.2 V below REF at 2.7 V, because body effect lets PK follow about 0.75 of the tank common mode. A replica run at 1/29 of the density restored 0.3 V but raised the flag threshold to 1.7 V of differential amplitude at 5.25 V, 105 C, too close to the 1.8 V limit. The matched replica was kept, since 0.2 V is ten times the comparator offset, and its flag threshold is 0.68 to 0.76 V at 2.7 V and 1.19 to 1.28 V at 5.25 V (``detector`` bench, schematic, tt, slow and fast corners).

Set trim gate kicked above VDD
   At 5.25 V, ff, -40 C, the tank common-mode step at the enable edge coupled through the 590 um switch into TRIM1, which is fed through 10 kohm, and lifted it to 5.45 V against the 5.5 V rating. A 1.8 pF MIM hold on TRIM1 and 0.9 pF on TRIM0 inside the tank cell bring the set gate to 5.33 V and keep a cleared gate under 0.3 V.
