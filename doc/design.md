# The tia front end

`tia` is the first block of cicala: a shunt-feedback TIA for a 150 fF photodiode, followed by
a common-source post-stage whose drain load is peaked by an octagonal TopMetal2 spiral. The
photodiode drives IN. The core NMOS M1 amplifies into its rppd load RL, and the rppd RF feeds
X back to IN. X drives the gate of M3, which drains into RD in series with the spiral to VDD.
The spiral's LA end is on VDD, so only the capacitance at its LB end (net PK) loads the
peaking node.

## Cells

| Cell | Contents | Size |
|---|---|---|
| `spiral` | the spiral, its TopMetal1 underpass, the slotted Metal1 shield and the IND marker | 150 um x 150 um |
| `tia_core` | M1, M3, RL, RF and RD from the SG13_dev PCells, a ptap1 guard ring, the routing and the pads that meet the spiral's leads | 28.76 um x 83.47 um (the VSS run down to the shield's lead sets the height) |
| `tia` | both cells abutted at x = 0, where the core ends and the marker starts, with the port labels; no wiring of its own | 178.76 um x 150 um, 26,814 um2 |

The sizes in the table are those that `make views` prints and that `signoff run` reports as
`tia.area_um2`, from the run recorded at the end of this page.

## First-cut sizes

The sizes are the lead design of the review. They are kept in `designs/tia150.sized.toml`,
whose first line says that the file is not generated, until the optimiser writes it. The rppd lengths are
computed from the kit's sheet resistance at res_typ (260 Ohm per square) and its contact
resistance, and `tests/test_rppd_sim.py` holds each against an ngspice operating point of the
kit's model within 1 percent.

| Device | Model | Size | Role |
|---|---|---|---|
| M1 | sg13_lv_nmos | 30 fingers of 2 um, L = 0.13 um | core, gate IN, drain X |
| RL | rppd | w = 4 um, l = 2.81 um (200 Ohm) | core load, VDD to X |
| RF | rppd | w = 2 um, l = 3.2 um (450 Ohm) | feedback, X to IN |
| M3 | sg13_lv_nmos | 30 fingers of 2 um, L = 0.13 um | post-stage, gate X, drain OUT |
| RD | rppd | w = 4 um, l = 1.58 um (120 Ohm) | post-stage load, OUT to PK |
| L1 | spiral | 4 turns, w = 5 um, s = 2 um, d_out = 130 um, d_in = 78 um | peaking, LA at VDD, LB at PK |

The spiral is near the review's 2.5 nH lead. The inductance of the drawn geometry comes with
the spiral model, which is not built yet.

## Spiral

Each turn is an octagon of constant width whose diagonal sides lie on x + y = c and x - y = c
with c on the 5 nm grid, so every vertex is on the grid and every edge is at 0, 45 or 90
degrees. The step from one turn to the next is a square-cornered jog on the left flat, a
horizontal bar exactly w wide and s clear of its neighbours. We avoid a 45 degree jog because
the kit's LVS deck reads the smallest width and space anywhere in the core, and a diagonal jog
drawn at w reads as w/sqrt(2). The inner end drops through a 2 x 2 TopVia2 array onto a
TopMetal1 underpass, which leaves under the turns to the marker's left edge.

Both leads end on the left edge of the marker, where the core abuts:

| End | Layer | y on the left edge | Net |
|---|---|---|---|
| LA, outer end | TopMetal2 | 54.14 to 59.14 um | VDD |
| LB, underpass | TopMetal1 | 82.14 to 87.14 um | PK |
| shield tap | Metal1 | 5.0 to 10.0 um | VSS |

The shield is a square of Metal1 fingers from 5 to 145 um, 1.0 um wide with 0.8 um slots,
running across the spiral's current in each of the four quadrants. The fingers of a quadrant
are joined by a 2 um spine along its outer edge, and the spines are broken at the top right
corner, so that the merged shield is one piece with no hole around the centre. Note that the
far quadrants reach VSS only through this Metal1, and that the core's VSS metal could close a
loop around the spiral outside the cell, so the own shield rule (not written yet) must run on
the flattened `tia`: every finger must reach the VSS port, and no VSS metal may encircle the
centre. Fill-block
shapes over the marker keep fill out of the inductor. No device layer enters the marker; the
core keeps its devices 5 um left of it.

## What the kit's LVS deck reads

The deck reads w and s as the smallest width and space of the TopMetal2 in the core, nr_r as
the number of TopMetal2 pieces, and d from the edges of the core's extent that touch no pin,
less 2 (nr_r - 1) s + 2 nr_r w. With both leads in the middle of the left side, the left edge
and the two edges that meet it drop out, and only the right edge (d_out) is left. For the
first cut this gives w = 5 um, s = 2 um, d = 130 - 2 x 5 = 120 um and nr_r = 1.
`cicala.layout.spiral.deck_reading` computes the same reading from the drawn cell, and
`cicala.netlist` writes it onto the schematic's `inductor2` instance:

```
XL1 VDD PK VSS inductor2 w=5u s=2u d=120u nr_r=1
```

The true turn count, d_out and d_in stay in the design record, for the model. The deck numbers
the inductor's terminals by their lower left corner, so LA, which lies below LB, is its first
terminal.

## Core

One nmos PCell per transistor carries all of its fingers (ng = 30). Sources drop on Metal1 to
the ties, drains rise to Metal2 straps, and each gate is a poly bar with a contact on every
finger. RL and RD are turned so that one contact faces their transistor and the other faces
the spiral's side. A ptap1 guard ring of four 1 um PCells surrounds the devices, and a fifth
ties the substrate between the two transistors. Via stacks from TopMetal2 and TopMetal1 down to
Metal2 meet the spiral's leads exactly at the edge. The core is mirrored in y when LB lies
above LA, which is the case for the first cut, so that PK takes a straight run.

## Status

`signoff run signoff/tia.toml`, run by `.ci/run` in a clean clone on 2026-12-25, ends in
SIGNOFF OPEN. DRC and LVS pass for `tia_core` and `tia` (the kit's KLayout deck extracts `tia`,
because of the inductor), the area row passes at 26,814 um2, and the committed schematics
equal the rebuilt ones. The benches and the own extracted netlist of `tia` are not built yet,
so the remaining rows of the specification stand in `signoff/pending`.
