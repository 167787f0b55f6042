# Own layout rules

The kit's DRC deck leaves three things that the block depends on unchecked or only partly checked, so cicala measures them itself in KLayout Python (`cicala.rules`). `make rules` runs all three on `tia` and on the nine corner spirals of the generator's range (`make views` and `cicala.layout.corners` draw them), writes one report a layout to `build/rules/NAME.txt`, and exits non-zero when a limit is broken or a rule can't run, for example on a missing file, cell or layer. CI runs it after `make test`.

Each rule reports its figures with the limit, the margin and a point in um, not only a pass or a fail, so a shrinking margin shows before it breaks.

## Ground shield

The spiral sits over a patterned Metal1 shield: fingers in four quadrants across the spiral's current, on spines tied to VSS, with no path of metal around the centre. A shield that is missing, solid, floating or closed into a ring lets the substrate or the shield itself carry eddy current, and neither DRC, LVS nor the extracted netlist notices, because the netlist ties the spiral's capacitors to VSS by construction (finding R10 of the design review, case S1 of `doc/design_review.rst`). The rule runs on the flattened `tia`, so metal of the core counts too.

| Figure | How it is measured | Limit |
|---|---|---|
| coverage | The footprint is the area that the winding encloses: the TopMetal2 inside the marker closed across its spaces, its centre filled and the leads opened away. The shield's Metal1 inside the marker, closed across its slots, must cover it. | at least 90 percent |
| slots | gaps of at most 1 um between parallel Metal1 edges that run side by side for more than 2.5 um, counted the same way on the generator's planned shield for the record's spiral | at least the planned count |
| fingers cut from VSS | The metal stack from Metal1 to TopMetal2 is connected through its vias (`klayout.db.LayoutToNetlist`), and every piece of shield metal must be on the net of the VSS label. The fingers of a piece that is not are counted. | 0 |
| loops around the centre | The VSS net's metal of every layer seen from above, merged: a hole of it that holds the spiral's centre, or metal over the centre, is a loop. Two VSS shapes that cross on different layers without a via count as joined, so the rule may report a loop that is not there, never the reverse. | 0 |

The two shield faults of `signoff/tia.toml` are patches of the generator: `shield_deleted` draws no shield and fails on coverage, and `shield_slots_closed` merges the fingers into one plate and fails on the slot count and on the loop. Each is run with `make views rules`. The tests also cut one quadrant's spine, cut one finger, and add a ring that closes only through the core's VSS strips. The rule fails on each of these, and holds on the same ring left open at the core.

## LU.b

Every part of an N+ area outside NWell must lie within 20 um (LU_b) of a substrate tie, which is p+ Activ outside NWell. The kit's deck grows the ties by 20 um in octagon steps and flags an N+ area only if no part of it touches them, so an area that starts near a tie and runs past 20 um passes there. The rule finds, for each N+ area, the smallest radius at which the ties grown by a 256-sided disc cover the whole area, by bisection to 1 nm, and reports the largest. Its error is within 4 nm at 20 um.

The spiral cells hold a ptap under their VSS stub and no transistor, so the rule states that they hold no N+ area and measures nothing there. On `tia`, an N+ area with nothing to measure is an error.

## Wide-line spacing

| Class | Wide line | Parallel run | Space |
|---|---|---|---|
| M1.e | Metal1 wider than 0.3 um | over 1 um | at least 0.22 um |
| M2.e to M5.e | Metal2 to Metal5 wider than 0.39 um | over 1 um | at least 0.24 um |
| M1.f to M5.f | wider than 10 um | over 10 um | at least 0.6 um |
| TM2.bR | TopMetal2 wider than 5 um | over 50 um | at least 5 um |

The wide part of a layer is the metal opened by half the width, as in the kit's deck, and the space is measured from it to all metal of the layer with the run as the least projection. The deck's check is shielded, so it misses two wide lines side by side with a third shape between and a notch inside one merged polygon, and every spiral is one polygon. Ours is not shielded. The deck also leaves TopMetal2 unchecked inside the inductor marker, and leaves TM2.bR to its recommended rules. Ours measures everywhere. For each class the rule searches up to 2 um past the limit and reports the least space found. Where no wide line exists or no space lies within the search, it says so and gives the search distance as a lower bound.

A probe of the rule on spirals drawn at the edge of the range found a fault in the generator. An octagon's diagonal sides are rounded up to the grid, so a 5 um track comes out 5.003 um wide there, a wide line. At s = 2 um and d_out = 150 um its diagonals run 56 um beside the next turn and broke TM2.bR at 2 um. The generator now refuses a track whose drawn diagonal is wider than 5 um at a space under 5 um wherever the second turn's sides pass 50 um. The range corner `spiral_n4_w5_tight` (d_out = 100 um, a 36 um run) is still drawn, and the test of the generator's limits now draws 4.995 um at 2 um where it drew 5 um.

## Figures

Figures of the commands that `make rules` runs, on 2026-12-26 on the record of 37b4241, with `tia` drawn from it by the generator of that commit and the spiral's marker 5.6 um past its first side. Every rule holds on all ten layouts. Spaces in um, with the margin and whether the place lies inside the marker.

| Layout | Coverage (percent) | Slots (planned) | Fingers cut | Loops | LU.b (um) | M1.e | M2.e | TM2.bR |
|---|---|---|---|---|---|---|---|---|
| tia | 93.16 | 164 (164) | 0 | 0 | 4.165 at (-12.738, 33.660) | 0.37, +0.15 | 0.76, +0.52 | no line wider than 5 um |
| spiral_n2_w2_open | 91.93 | 132 (132) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | no line wider than 5 um |
| spiral_n6_w2_full | 91.93 | 132 (132) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | no line wider than 5 um |
| spiral_n8_w2_full | 93.89 | 184 (184) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | no line wider than 5 um |
| spiral_n8_w2_small | 92.73 | 148 (148) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | no line wider than 5 um |
| spiral_n2_w30_open | 98.39 | 736 (736) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | 5.000, +0.000, inside |
| spiral_n6_w20_full | 98.52 | 780 (780) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | 5.000, +0.000, inside |
| spiral_n8_w16_full | 98.66 | 860 (860) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | 5.000, +0.000, inside |
| spiral_n4_w5_tight | 95.12 | 228 (228) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | none under 7 um with a run over 50 um |
| spiral_square_n3_w4 | 94.38 | 232 (232) | 0 | 0 | no N+ | 0.80, +0.58, inside | no wide line | no line wider than 5 um |

M3.e to M5.e on `tia` find no space under 2.24 um beside their small wide pads, and no layout has a line wider than 10 um on Metal1 to Metal5. On the spirals the Metal1 figure is the shield's 0.8 um slot beside its 1 um fingers. The three widest corners keep TM2.bR with no margin, because the generator draws them at exactly 5 um of space.

## Checks against hand measurements on tia

The hand figures below were worked from boxes printed with klayout on `tia` as drawn from the same record. The rule's figures beside them are those of the table above, except the upper N+ area's, which comes from the rule's list of every area (`cicala.rules.latchup.distances`).

| Rule | Hand measurement | Rule |
|---|---|---|
| LU.b | The lower N+ area, M1's (x -18.495 to -10.545, y 33.225 to 37.225), lies between the guard ring's inner edge at y 29.495 and a tie strip whose bottom is at y 37.825, and the strip runs over all of it. Its farthest points lie midway, at y 33.66 inside the area, (37.825 - 29.495) / 2 = 4.165 um from both. The upper area, M3's (x -18.495 to -9.525, y 39.725 to 43.725), sits between the strip's top at 38.825 and the ring at 44.325, so its farthest point lies midway, 5.5 / 2 = 2.75 um. | 4.165 um, upper area 2.75 um |
| M1.e | The VSS rail (y 37.825 to 38.825, 1 um wide) and a 0.3 um strip from y 39.195 run side by side for 8.42 um, 39.195 - 38.825 = 0.370 um apart. | 0.37 um |
| shield coverage | A regular octagon 71.5 um across flats has 2 (sqrt 2 - 1) 71.5^2 = 4,235 um2. The winding's sides step in by an eighth of the 4 um pitch at every side, from 37.75 um to 34.25 um from the centre, and an octagon on those sides holds 4,289 um2. Below the LA lead the left side steps 4 um in to the second turn, which takes off 9 um2, so the footprint is about 4,280 um2. The fingers stop short of the four half-diagonals and leave a strip about 2.08 um wide open along each. The four strips are 143 um long in all, so 143 x 2.08 = 297 um2 is open, or 93.1 percent covered. | 4,280 um2, 93.16 percent |

The tests hold these to 5 nm, 10 nm, 3 percent and 2 points respectively (`tests/test_rules_latchup.py`, `tests/test_rules_spacing.py`, `tests/test_rules_shield.py`). The redraw for the record of 37b4241 (an 8-turn spiral of d_out 71.5 um, M1 of 15 fingers and M3 of 17, all 4 um wide) moved the core, so the boxes in these tests and the ring of the shield rule's tests were measured again. The marker grew from 85.7 to 86.7 um square, and the core's guard ring now spans y 28.495 to 45.325 with its left side at x -20.095. LU.b fell from 4.41 to 4.165 um, because the tie strip now lies 8.33 um over the ring's bottom strip where it lay 8.82 um over it. M1.e stays at 0.37 um. Coverage rose from 93.08 to 93.16 percent with the larger footprint.
