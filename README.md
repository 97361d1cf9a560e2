# SABLO carrier oscillator

SABLO is the carrier oscillator of an isolated ECG acquisition chip, in SKY130 on 5 V devices. A tailless NMOS/PMOS complementary cross-coupled pair drives the primary of the on-chip isolation transformer at about 300 MHz. A PMOS header keys it on and off with 2 Mb/s data, a MIM array with two static trim pins sets the tank capacitance, and a diode peak detector with a StrongARM comparator raises a carrier-OK flag while the tank swings.

```
 VDD ─┬──────────────────────────────┬───────────────────────┐
      │ sablo_header                 │                       │
DATA ─┤ inverter ─ GATE ─ PMOS       │                       │
      └──────────────┬───────────────┘                       │
                   VCORE                                     │
              sablo_core (N and P cross pairs, drain ballast)│
             OUTP ═════════════════ OUTN ── transformer      │
              ║  sablo_tank (MIM array, TRIM1:0)  primary    │
              ║                     ║                        │
         sablo_detector  (two diodes ── PK, replica ── REF)  │
                    VTH ─┘     PK, REF                       │
                           sablo_comparator (StrongARM + SR) ┤
                    CLK ─┘           └── OK                  │
 VSS ────────────────────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

## What sets the design apart

With no tail source, the amplitude of a complementary pair follows supply, threshold and tank loss. At high supply the pair switches hard and drives the tank like a bridge, so each node would swing past the rails and over the 5.5 V gate rating. SABLO places a kit poly ballast resistor (about 79 ohm) between the joined drains and the tank node on each side, with the cross-coupled gates on the tank nodes. Near the trip point the pair is saturated and the ballast carries the same current, so it costs no start-up gm. Once the pair is in triode at high supply, the ballast adds to the bridge resistance and bounds both the amplitude and the node peak, which is the core's peak |Vgs|.

The flag compares the tank peak with a ratiometric threshold (VTH, 0.6 of VDD) from the chip. Two diode-connected NMOS charge PK to the larger node peak less one diode drop, and a replica diode at the same current density sets REF to VTH less one diode drop. The comparator therefore sees the node peak against VTH with the diode drop and its body effect cancelled, so one threshold serves from 2.7 to 5.25 V.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `sablo_core` | VCORE OUTP OUTN VSS | NMOS and PMOS cross-coupled pairs, fingered, and one ballast resistor per side |
| `sablo_tank` | OUTP OUTN TRIM0 TRIM1 VDD VSS | fixed MIM capacitance with alternating top plates, two switched units (1x and 2x) with pull-downs and tank-node bias, trim gate holds |
| `sablo_header` | VDD VCORE DATA VSS | PMOS header and its inverter driver |
| `sablo_detector` | OUTP OUTN VTH PK REF VSS | two tank diodes, a replica diode, two droop resistors, two MIM holds |
| `sablo_comparator` | PK REF CLK OK VDD VSS | PMOS-input StrongARM, SR latch, output inverter |
| `sablo_top` | VDD VSS DATA CLK VTH TRIM0 TRIM1 OUTP OUTN OK | the blocks and the estimated wire loads between them |

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 5.25 V | one supply for every block |
| DATA | input | VDD logic | high turns the carrier on |
| CLK | input | VDD logic, 50 MHz | comparator clock |
| VTH | input | 0.6 VDD | detector threshold |
| TRIM1, TRIM0 | input | static VDD logic | code 0 to 3, code 2 is nominal |
| OUTP, OUTN | analog | 0 to VCORE | tank nodes, to the transformer primary |
| OK | output | VDD logic | carrier-OK flag |

## Running it

You need ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and the project's sign-off command `signoff`, which the project does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

```
make startup     # whole-circuit start-up at the typical corner, prints its figures
make test        # unit tests, then signoff run on every configuration in signoff/
```

Other targets: `make gmid` writes the gm/ID tables of the 5 V devices into `build/gmid/`, `make tank` prints each trim code's capacitance and Q at the slow corner at 2.7 and 5.25 V, `make detector` prints the smallest amplitude that raises the flag, and `make comparator` prints the comparator's switched charge per cycle and its delay.

Every bench is a plain ngspice deck in `bench/` that instantiates `sablo_top` with the bench transformer model (`bench/transformer.spice`). Every start-up begins from a 30 uV seed source in series with the primary. Edge-matched figures come from `sablo/measure.py`, run after the deck.

## Documents

- `doc/design_review.rst` lists the cases found in the review of the plan and what covers each.
- `doc/design_notes.rst` keeps each design failure with its cause and fix.
- `signoff/pending` lists every row not met yet and every part not built yet.
