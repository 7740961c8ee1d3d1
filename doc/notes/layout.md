# Quadrature divider layout

## 1. Design

The quadrature divider is the one drawn block of ALLOQ. `layout/quad_divider.py` draws it with gdstk on the kit's layers (`libs.tech/klayout/tech/sg13g2.map`), and `make` writes `build/gds/quad_divider.gds`, which is never committed. The script draws every device itself after the geometry of the kit's own PCells (finger pitch, contact and gate spacing, the rppd heads with their contact bars, SalBlock and EXTBlock, the cap_cmim plates and Vmim array), and routes by hand on Metal1 to Metal4. It holds no router and no generator library. The picture is `doc/plots/quad_divider_layout.png` (`make plots`, drawn by `scripts/plot_layout.py` from the GDS that `make` builds).

The two latches stand in mirrored columns about a vertical centre line, the master (I) on the left and the slave (Q) on the right. Each column holds three rows of NMOS fingers, from the bottom: the clock switches, the data pair and the cross pair. In every row the two devices of the pair are interdigitated in the order ABBA ABBA, in source-drain-source units that share their sources, with a shorted dummy finger at each end (gate, source and drain on the row's source net). The gates of device A are joined by a poly bar above the row and those of device B by a bar below it, each with a Metal1 strap over a contact at every gate. Every diffusion has a Metal1 stripe as wide as its contacts, and Metal2 rails over the active pick up the stripes of one net each.

The tails sit below the latches in two rows of 8 um fingers, each tail in its own half of both rows (six units in the lower row and seven in the upper one), mirrored as the latches are. The bias diode is one finger of the same 8 um width at the end of the upper row, so the mirror ratio of 26 is a count of equal fingers. The load resistors sit above the latches, the clock gate resistors and the common-mode divider below the tails, and the two clock coupling caps at the bottom edge, clkp on the left and clkn on the right. The 20 um common-mode cap lies over the tails, with its Metal5 bottom plate on vss.

A p+ substrate ring on Metal1 surrounds the transistors, and two strips of it divide the tails from the latches and the master from the slave. Every NMOS lies within 4 um of a tie.

The outputs run on four Metal3 trunks on the centre line, in, ip, qp and qn from left to right, and end in pins at the top edge. Each latch's own outputs reach their trunks on their own side. The data pair gates need the other latch's outputs, and the two latches' tracks to them cross at the centre on Metal2, each on a track of its own above or below the data row, with the same structure on both sides. Because the divider's loop has one inversion, exact mirror symmetry of the connections is not possible, and the crossing is the one place where the I and Q nets are routed differently. The switched currents (tail, track and hold) reach their trunks on the outer side of each column, and the clock gates reach the clock switch bars on two trunks on each side, fed from two Metal4 lines under the resistors that run the width of the cell, so that gckp and gckn each have one trunk on each side.

## 2. Pins

The table gives the pins. Every pin is a labelled shape on the metal named, in the top cell.

| Pin | Layer | Place |
|---|---|---|
| clkp, clkn | TopMetal1 | bottom edge, top plates of the coupling caps |
| ip, in, qp, qn | Metal3 | top edge, ends of the output trunks |
| vdd | Metal3 | 2 um strap along the left edge, to the rail over the loads and the common-mode divider |
| vss | Metal3 | 2 um strap along the right edge, joined to the tails' source rails and the substrate ring |
| ibias | Metal2 | left edge, at the lower tail row |

## 3. Devices

The fingers follow the schematic, which gives the same finger counts and the kit's junction areas for them. The table gives each device group as drawn.

| Device | W / L (um) | Fingers | Arrangement |
|---|---|---|---|
| xmtm, xmts (tails) | 208 / 0.3 | 26 of 8 um | each tail in its half of two rows |
| xmdiode | 8 / 0.3 | 1 | end of the upper tail row |
| clock switches | 24 / 0.13 | 8 of 3 um | ABBA ABBA, dummies at both ends |
| data pairs | 32 / 0.13 | 8 of 4 um | ABBA ABBA, dummies at both ends |
| cross pairs | 24 / 0.13 | 8 of 3 um | ABBA ABBA, dummies at both ends |
| loads | rppd 4 / 4.04 | 1 | above each latch |
| clock gate resistors | rppd 0.5 / 10 | 1 | horizontal, below the tails |
| common-mode divider | rppd 0.5 / 7.5 and 0.5 / 38.2 | 1 | horizontal, below the tails |
| coupling caps | cap_cmim 12 / 12 | 1 | bottom edge |
| common-mode cap | cap_cmim 20 / 20 | 1 | over the tails |

Until this release the tails were 104 fingers of 2 um and the pairs 12 to 16 fingers of 2 um. Wider fingers keep the same W, L and matching (the kit's mismatch scales with the gate area), and give the extraction 165 transistors in place of about 390, which the transistor loop pays for in CPU time (doc/notes/bench_time.md).

## 4. Checks

The configuration `signoff/quad_divider.toml` (kind analog) checks the drawn block alone: KLayout DRC with the kit's deck and its extra rules, Magic extraction and netgen LVS against `netlists/quad_divider.sp`, and extraction of capacitance only. Antenna and density rules are not run, and no LEF is written, because the cell is placed by hand at the level above. Its one row, `divider_range`, runs the `quad_divider` bench (`benches/quad_divider.sp`) on the extracted cell at tt, slow and fast. The bench drives each drain with 0.235 V about vdd behind 100 Ohm, which is the least swing of the vco bench, at 6.85 and 7.15 GHz, and loads every output with 75 fF of MIM, the input load of four lane buffers and a converter from the hand AC runs of doc/notes/divider.md, section 2.

In `signoff/alloq.toml` the divider's `[[cell]]` entry names the GDS with `parasitics = "c"`, so every bench of that configuration and the transistor loop simulate the extraction in place of the schematic. The schematic lost its estimated wire loads with the drawing.

## 5. Results

The table gives the checks and the figures of `signoff run signoff/quad_divider.toml` (extracted layout).

| Item | tt | slow | fast |
|---|---|---|---|
| DRC, kit deck and extra rules | no violation | | |
| LVS | the schematic's 26 devices (15 transistors, 8 resistors, 3 caps) and 9 ports match, the layout's 149 fingers merged and its 16 shorted dummies dropped | | |
| Cell area (boundary) | 3101 um2 (43.5 by 71.3 um) | | |
| divider_range, division at 6.85 and 7.15 GHz, least drive | right | right | right |
| Output swing at 7.15 GHz, least drive, peak differential | 0.341 V | 0.191 V | 0.379 V |
| Supply power at 7.0 GHz | 5.34 mW | 4.42 mW | 6.07 mW |

The extraction gives the wiring capacitance below (sum over every coupling of the net, from `signoff extract signoff/quad_divider.toml`). The schematic carried 5 fF on each output and 3 fF on each clock gate as estimates.

| Net | Wiring (fF) | Largest couplings (fF) |
|---|---|---|
| in, ip, qp, qn | 20.61, 20.95, 20.49, 21.14 | vss 4.7 to 5.3, the pair's other output 4.5, track 3.7 to 4.2, hold 3.2 to 4.1 |
| trackm, tracks | 16.65, 16.66 | outputs 7.9, tail 4.0 |
| holdm, holds | 14.85, 14.91 | outputs 7.3, tail 2.8 |
| tailm, tails | 36.0, 36.3 | vss 22.0 |
| gckp, gckn | 21.9, 21.9 | vss 10.5, each other 4.8 |

The I pair (in and ip) carries 41.56 fF and the Q pair 41.63 fF. Within a pair the outputs differ by 0.34 fF (in and ip) and 0.65 fF (qp and qn), which is the crossing of section 1.

The wires are sized for capacitance on the signal nets and for current on the supplies. The table gives the DC current that the widest-loaded wire of each kind carries at tt. The kit's electromigration limits are given in its process specification, which was not read here (no PDF text tool is on the machine), so no wire was checked against them.

| Wire | Width (um) | DC current (mA) | Current density (mA/um) |
|---|---|---|---|
| vdd and vss straps, Metal3 | 2.0 | 4.4 | 2.2 |
| rail over the loads, Metal2 | 2.0 | 4.2 | 2.1 |
| tail source rails, Metal2 (four) | 1.2 | 1.1 each | 0.9 |
| tail trunks, Metal3 | 0.8 | 2.1 | 2.6 |
| output trunks, Metal3, fan to the rows | 0.36 | 1.05 mean, 2.1 peak | 2.9 mean |
| output rails in the rows, Metal2 | 0.4 | under 1.05 mean | under 2.6 mean |

## 6. Design failures

The failures met while drawing are listed in order, each with the run that showed it and its repair.

1. The first extraction carried 26 fF on each output and 15 fF between gckp and gckn, and the divider alone at slow with 0.235 V on each drain gave 17 edges for 19 at 7.47 GHz (quad_divider bench, slow). The schematic divides there. Removing the wiring of any one group (clock gates, outputs, or tail, track and hold) by hand from the extracted netlist restored division at 7.4 GHz, so the loss is the sum. The diffusion stripes were narrowed from 0.26 um to the contact width, with 0.21 um landings only under via1, the output rails from 0.6 and 0.8 um to 0.4 um, the output trunks set 1.2 um apart and the clock trunks and lines 1.5 um apart. The outputs then carried 20.4 to 21.1 fF and the clock gates 4.8 fF to each other. A sweep at slow with the least drive divided right up to 7.3 GHz and not at 7.4 GHz, against 7.47 GHz and more for the schematic. The oscillator reaches 7.372 GHz at slow only at its top code, where its swing is larger than the least swing, so the row holds the channel range, 6.85 to 7.15 GHz, at the least drive at every corner, and the `divider` bench of `signoff/alloq.toml` holds 6.55 and 7.47 GHz at 0.5 V on each drain (rows divider_low and divider_high).
2. The load resistors stood 0.8 um apart, and their SalBlock 0.40 um, under the 0.42 um of rule Sal.b (DRC). They now stand 1.0 um apart.
3. Single via pads of 0.29 um on Metal2 to Metal4 broke the 0.144 um2 least area (M2.d, M3.d, M4.d). Every pad is now at least 0.40 um square.
4. Two and three via1 landings on one stripe left notches of 0.12 um (M1.b, 272 places). One landing now spans all the vias of a rail on a stripe.
5. The diode's outer drain stripe missed its gate bar by a 0.06 um notch, so the end dummy became a device with a floating drain (LVS: 16 transistors for 15, and M1.b). One Metal1 plate now joins both drain stripes to the bar.
6. The tails first alternated master and slave units along both rows, so each tail's rail crossed the whole row and each tail node carried 39 fF of wiring. In halves of their own they carry 36 fF, and their rails no longer run over the other tail's fingers.

7. With the extracted divider the loop bench stopped at slow: its first-edge run, with the reference held until 8.5 ns, saw no fb edge (`signoff sim signoff/alloq.toml loop --corner slow`). The mmd's clock from the converter began only at 3.29 ns at slow, against 1.31 ns at tt and 0.71 ns at fast, and a hand run of the same deck to 22 ns gave fb edges at 10.20, 13.94 and 18.18 ns, so the mmd did not stall. The schematic divider gave the first fb edge at 5.81 ns there (doc/notes/loop.md, section 12). The extracted wiring is the one change between the two runs, and where in the divider and converter the start is lost was not traced further. The reference of the first-edge run is now held until 12.5 ns at every corner (`HOLD_REFERENCE` in alloq/loop.py), 2.3 ns beyond the latest first edge.

8. The loop bench with the extracted divider locks at tt (7.70 ps against 5.35 ps with the schematic divider) and counts and corrects right at slow and fast, but its comparison with the model moved: step_gain_scale 1.254, 1.584 and 1.153 at tt, slow and fast, and step_error_pct 21.14 % at slow. At tt the two runs differ by a slow drift of the oscillator that the extracted divider makes larger (doc/notes/loop.md, section 18). The rows stand in `signoff/pending`, and the repair of the comparison was not made here.

## 7. Layout fault

The fault `layout_twist_swap` (`tests/cases/layout_twist_swap.patch`, a patch applied to a copy, whose first lines say that it is a deliberate test bug) swaps the two tracks that bring ip and in to the slave's data pair, the slip that the crossing of section 1 invites. The layout stays clean in DRC, and the divider's loop becomes one with no inversion, which latches. `signoff run signoff/quad_divider.toml` must fail its `lvs` check with it. A hand run of the check on the patched layout reported the slave's data pair wired to in and ip the wrong way round.
