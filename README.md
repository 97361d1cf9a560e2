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

Every figure below was made by `signoff run signoff/sablo.toml` on 2026-12-25 at commit 8e656bf. The core, header and tank were simulated from their extracted layout (Magic, capacitance only), and the detector and comparator from their schematics with estimated wire loads. The sign-off command labels such a mixed run "schematic", since not every cell is extracted. The corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, res and cap high) and fast (ff, 5.25 V, 105 C, res and cap low), and rows that ask for every corner also run at both ends of the temperature range.

| Figure | Row | Limit | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| Differential peak amplitude, 3.3 V, 27 C, tt | `amplitude_typical` | at least 2.7 V | 3.06 V | tt | extracted core, header, tank |
| Differential peak amplitude, every corner, -40 and 105 C | `amplitude` | at least 1.8 V | 2.25 V | slow, 105 C | extracted core, header, tank |
| Peak abs(Vgs) of a core device at 5.25 V | `vgs_peak` | at most 5.5 V | 5.26 V | fast, -40 C | extracted core, header, tank |
| Enable edge to 90% of final amplitude | `startup_time` | at most 150 ns | 47.0 ns | slow, 105 C | extracted core, header, tank |
| Flag rise after the on edge, worst clock phase | `flag_latency_on` | at most 250 ns | 67.0 ns | slow, 105 C | extracted core, header, tank |
| Flag fall after the off edge, worst clock phase | `flag_latency_off` | at most 250 ns | 117.3 ns | slow, -40 C | extracted core, header, tank |
| Frequency pushing, 2.7 to 5.25 V, 27 C | `pushing` | at most 4% | 0.30% | fast | extracted core, header, tank |
| Enabled supply current, 3.3 V, 27 C, tt | `idd_enabled` | at most 10 mA | 4.33 mA | tt | extracted core, header, tank |
| Disabled supply current, 5.25 V, 105 C, ff (stretch) | `idd_disabled` | at most 5 uA | 4.47 uA | fast | extracted core, header, tank |
| Keying bits in error, every corner, -40 and 105 C | `function` | 0 | 0 | every corner | extracted core, header, tank |
| Keying bits in error, 10 mismatch samples at tt | `function_typical` | 0 | 0 | every sample | extracted core, header, tank |
| Model amplitude against the transistors, -40, 27 and 105 C | `model_agreement` | at most 10% | 2.19% | fast, -40 C | model against extracted core, header, tank |
| Trim device gate peak at 5.25 V, codes 0 and 2 | `trim_vgs_peak` | at most 5.5 V | 5.33 V | slow, 105 C | extracted core, header, tank |
| Lowest tank node at 5.25 V, on and off edges | `tank_node_low` | at least -0.3 V | -0.125 V | fast, -40 C | extracted core, header, tank |
| Lowest tank node over every keying edge | `tank_node_low_keying` | at least -0.3 V | -0.125 V | fast, -40 C | extracted core, header, tank |
| Largest gate-oxide voltage of a comparator device at 5.25 V | `comparator_gate_stress` | at most 5.5 V | 5.75 V, **not met** | slow, 105 C | comparator schematic |

The last four rows are the project's own, and the others are the specification's. The comparator stress row is not met and stands in `signoff/pending`, so the run ends SIGNOFF OPEN. The flag latencies are the worse of the measured latency and the latency at the worst clock phase (detector crossing plus one clock period plus the clock-to-flag delay), because every data edge of a bench meets the same clock phase.

`signoff run signoff/sablo_drawn.toml` (kind analog) judges the drawn cells alone on the same day. Each is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in netgen, and holds its block rows on the extracted netlist. The planted layout fault (a ballast drain bar drawn without its via1 cuts) is caught by LVS.

| Drawn cell | Area | Extracted wiring | Block row | Figure (worst) |
|---|---|---|---|---|
| `sablo_core` | 1723 um2 (51.4 x 33.5 um) | 280 fF | `pair_gm`, gm_n + gm_p at the trip point, at least 7.5 mS | 9.66 mS (slow, 105 C) |
| `sablo_header` | 850 um2 (43.2 x 19.7 um) | 165 fF | `header_drop` at 2.7 V under the 3.2 mA core current, at most 0.1 V | 0.086 V (slow, 105 C) |
| | | | `header_on`, DATA edge to VCORE 90% settled at 2.7 V, at most 15 ns | 1.94 ns (slow, 105 C) |
| `sablo_tank` | 11453 um2 (116.7 x 98.2 um) | 898 fF | `tank_capacitance`, code 2, 5.05 to 6.6 pF | 5.14 pF (fast) to 6.46 pF (slow), 5.78 pF at tt |
| | | | `tank_quality`, code 2, at least 500 | 1057 (fast) |
| all three | 14026 um2 | | goal `drawn_area_um2`, at most 20000 um2 | |

The block benches of the detector and comparator were run with `signoff sim` on their schematics on the same day.

| Block figure | Value | Corners | Command |
|---|---|---|---|
| Smallest differential amplitude that raises the flag, carrier on the trip point | 0.94 to 0.98 V at 2.7 V, 1.42 to 1.50 V at 5.25 V | tt, slow, fast, -40 and 105 C | `make detector` |
| Comparator supply charge a clock cycle, steady decision | 10.2 fF (slow) to 15.6 fF (fast), against a 15 fF budget that the fast corner misses | tt 3.3 V, slow 2.7 V, fast 5.25 V | `make comparator` |
| Comparator supply charge a clock cycle, decision toggling | 19.2 to 25.1 fF, which includes the 50 fF OK load and both latch flips | tt 3.3 V, slow 2.7 V, fast 5.25 V | `make comparator` |
| Comparator clock-to-flag delay | 3.2 to 6.3 ns | tt 3.3 V, slow 2.7 V, fast 5.25 V | `make comparator` |

The supply current at the enable edge is 24 to 26 mA for the first 20 ns at the fast corner (33 mA peak) against 12 mA while oscillating. Fed through 1 nH and 0.5 ohm with no decoupling capacitor, VDD droops by at most 110 mV and every row still holds (`make supply`, schematic), so the IP needs no decoupling of its own.

`doc/verification.rst` gives the runs at the crossings of the ranges, the supply through a package and the longer mismatch runs. The 30-sample keying run at the slow corner shows a comparator fault with both inputs near VSS, which stands open in `signoff/pending` as `comparator_low_input`.

## What sets the design apart

With no tail source, the amplitude of a complementary pair follows supply, threshold and tank loss. At high supply the pair switches hard and drives the tank like a bridge, so each node would swing past the rails and over the 5.5 V gate rating. SABLO places a kit poly ballast resistor (about 79 ohm) between the joined drains and the tank node on each side, with the cross-coupled gates on the tank nodes. Near the trip point the pair is saturated and the ballast carries the same current, so it costs no start-up gm. Once the pair is in triode at high supply, the ballast adds to the bridge resistance and bounds both the amplitude and the node peak, which is the core's peak |Vgs|.

The flag compares the tank peak with a ratiometric threshold (VTH, 0.6 of VDD) from the chip. Two diode-connected NMOS charge PK to the larger node peak less one diode drop, and a replica diode at the same current density sets REF to VTH less one diode drop. The comparator therefore sees the node peak against VTH with the diode drop and its body effect cancelled, so one threshold serves from 2.7 to 5.25 V.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `sablo_core` | VCORE OUTP OUTN VSS | NMOS and PMOS cross-coupled pairs, fingered and common-centroid, and a ballast of two parallel resistors per side |
| `sablo_tank` | OUTP OUTN TRIM0 TRIM1 VDD VSS | fixed MIM capacitance with alternating top plates, two switched units (1x and 2x) with pull-downs and tank-node bias, trim gate holds |
| `sablo_header` | VDD VCORE DATA VSS | PMOS header, its inverter driver and the 48 kohm pull-up that opens it over about 40 ns |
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

You need ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, pytest and gdstk, KLayout's Python module for the layout pictures, and the project's sign-off command `signoff`, which the project does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

```
make layout      # draws the core, header and tank into build/gds/
make startup     # whole-circuit start-up at the typical corner, prints its figures
make test        # layout, unit tests, then signoff run on every configuration in signoff/
```

Other targets: `make gmid` writes the gm/ID tables of the 5 V devices into `build/gmid/`, `make tank` prints each trim code's capacitance and Q at the slow corner at 2.7 and 5.25 V, `make detector` prints the smallest amplitude that raises the flag, and `make comparator` prints the comparator's switched charge per cycle and its delay. `make plots` writes the pictures of the drawn cells into `doc/`. `make supply` runs the start-up and keying benches with VDD through a 1 nH, 0.5 ohm package. `make crossings` and `make mismatch` run the studies in `signoff/studies/sablo_studies.toml`, which CI does not run, and keep their logs in `build/studies/`.

`signoff/sablo.toml` (kind models) holds every row on the whole circuit, with the core, header and tank simulated from their extracted layout. `signoff/sablo_drawn.toml` (kind analog) runs DRC, LVS, extraction and the block benches of the drawn cells, and plants a layout fault from `tests/faults/`. The layout is one gdstk script, `layout/sablo_layout.py`, and its cells are shown in `doc/sablo_core.png`, `doc/sablo_header.png` and `doc/sablo_tank.png`.

Every bench is a plain ngspice deck in `bench/` that instantiates `sablo_top` with the bench transformer model (`bench/transformer.spice`). Every start-up begins from a 30 uV seed source in series with the primary. Edge-matched figures come from `sablo/measure.py`, run after the deck.

## Model

`sablo/model.py` predicts the amplitude by describing function. At each corner it sweeps the header and core in DC against a floating differential voltage to 1.3 VDD either way, takes the tank's parallel resistance from an AC run of `sablo_tank` with the transformer at code 2, and solves for the amplitude at which the fundamental of the pair's current times that resistance equals the amplitude. It clips that figure at VCORE, read on the header's load line (VCORE against supply current, from the same sweep) at the supply current averaged over the solved cycle, and prints the unclipped figure beside it. The frequency comes from the same AC run with the biased core added. It runs as the `model` bench, simulates the whole circuit in the same run, and prints the error. Equation (9) of Zhang, Ma and Zhao, "An expression for oscillation amplitude of NMOS/PMOS complementary cross-coupled LC-tank oscillator", section II, is printed beside it as `equation_nine_v`. It reads 3.89 V at tt against 3.06 V on the transistors, because it holds neither the tank loss nor the drain ballast.

## Documents

- `doc/design_review.rst` lists the cases found in the review of the plan and what covers each.
- `doc/design_notes.rst` keeps each design failure with its cause and fix.
- `doc/verification.rst` records the runs outside sign-off: crossings of the ranges, the supply through a package and the mismatch runs.
- `doc/sablo_core.png`, `doc/sablo_header.png` and `doc/sablo_tank.png` show the drawn cells.
- `signoff/pending` lists every row not met yet and every part not built yet.
