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
| `spiral` | the spiral, its TopMetal1 underpass, the slotted Metal1 shield and the IND marker | 86.7 um x 86.7 um |
| `tia_core` | M1, M3, RL, RF and RD from the SG13_dev PCells, a ptap1 guard ring, the routing and the pads that meet the spiral's leads | 20.125 um x 44.755 um (the VSS run down to the shield's lead sets the height) |
| `tia` | both cells abutted at x = 0, where the core ends and the marker starts, with the port labels; no wiring of its own | 106.825 um x 86.7 um, 9,262 um2 |

The sizes in the table are the bounding boxes of the cells in the GDS that `make views` writes
from the record (read with klayout.db on the record of 37b4241), and `make views` prints the same
area for `tia` (9,262 um2).

## Sizes

The sizes are written by `make size` (`cicala.optimise`) into `designs/tia150.sized.toml`,
whose first lines name the command and commit that made it, and `doc/sizing.md` reports that
run. The optimiser minimises the estimated area of `tia`, the bounding box of the spiral's
marker and the core as the generator places them (`cicala.area`). It holds every constraint at
each of the 17 members of the corner set, and each member at three readings of the spiral: the
model's own, the slow spiral (the Greenhouse inductance) and the fast spiral (the current sheet's
inductance held flat across the band, where the model's ladder gives up the track's internal
inductance, with Magic's capacitance where it is the larger), 51 cases in all.

| Row | Limit | At the specification's corners | At the crossings |
|---|---|---|---|
| transimpedance | at least 54 dBOhm | 1 dB guard band, or the room for mismatch | 0.3 dB, or the room for mismatch |
| bandwidth | at least 5 GHz | 10 percent guard band, or the room for mismatch | 4 percent, or the room for mismatch |
| height over the -3 dB line at 5 GHz | at least 0 dB | the room for mismatch | the room for mismatch |
| peaking | at most 1.5 dB | 0.3 dB guard band | the limit |
| noise | at most 1.2 uA | 10 percent guard band | the limit |
| supply current | at most 10 mA | 10 percent guard band | the limit |
| area | at most 50,000 um2 | the limit | |
| M3 headroom | VDS at least 0.2 V over VDS,sat | at every member | |
| spiral self-resonance | 3.5 times the bandwidth target, with the fast spiral's capacitance | once a design | |

The room for mismatch is measured, not assumed. Every candidate of a sizing runs 40 mismatch
samples of the ac bench at tt, ss_hot, ff_cold, ss_hot_slow_spiral, ss_hot_low and
ss_hot_low_bcs, and the room of each case and figure is the drop from the nominal to the
worst sample, or three sigmas where that is larger (`cicala.rooms`). `make size` writes the
drops of its last candidates to `designs/tia150.rooms.toml`, and the next sizing holds them.
The height over the -3 dB line matters because the samples raise the 100 MHz transimpedance,
and with it the -3 dB line, while the response at 5 GHz hardly moves. A response that runs
flat just above -3 dB then loses a gigahertz of bandwidth for a few tenths of a decibel. On top
of all this the fast model keeps its own largest error against extracted runs (1 percent of
bandwidth, 0.05 dB of transimpedance and height, 0.12 dB of peaking, 2 percent of noise, 1 percent
of supply current). The fast model reads the peaking 0.08 to 0.11 dB under the extracted runs of
the last two records (`doc/fastmodel.md` and `doc/sizing.md`, Kept design), which the peaking's
margin covers.

The search runs in two stages. The first is one optuna study for each turn count from 2 to 8,
600 trials each with the TPE sampler and the committed seed, of which the last 200 step from the
least feasible area found so far (or from the least violation while none is feasible). The
studies run in parallel, one a worker. A study judges the fast spiral by an estimate of Magic's
capacitance from the drawn TopMetal2 (`cicala.shunt_estimate`: plate area, free edges, and
facing edges whose fringe grows with the space, fitted to Magic's extraction of 80 random
spirals, 5.8 percent rms and 11.9 percent at worst on 40 more), because the model's own
capacitance is up to 41 percent off Magic's and would rank small spirals of many turns far too
well. Only a trial that holds with the estimate is solved again with Magic's reading.

Each study's first trial is a hand design of its turn count (`cicala.hand`), so no study starts
from the record that the sizing replaces. The hand design sizes the core from the typical
member's gm/ID table: half of the held supply current (over 1.3, the spread of the rppd core's
current over the members) in each stage, M1 at the densest current whose gm/ID times VDD - VGS
gives the core the gain that the held transimpedance and bandwidth ask of a feedback stage
(Zt BW = A / (2 pi C)), RL and RF from that operating point, and M3 with RD at a post-stage gain of
1.7. Its spiral has the range's least track and space and the least d_out whose typical bandwidth
reaches the held one. No hand design holds every constraint, but each is a start from which the
descent finds feasible designs.

The second stage is a deterministic descent from each study's least feasible area, or from its
hand design where it has none. The descent steps d_out down on its 0.5 um grid, first by 4 um
and by a step that doubles while the levels hold (up to 16 um), and once a level finds no
feasible design it bisects between the least level that held and the greatest that missed. At
each level it re-solves the other variables for the largest worst-case margin by linear
programming over the measured slopes of every member's constraints inside a trust region, with
single and discrete steps where those stall on a design that misses. A level that misses is tried
once more with one more turn, its track narrowed to keep the inner diameter, and once from each
turn count with one more turn at about the same inductance and d_out free. Within a level the
fast spiral takes the estimate scaled to Magic's reading at the level's start, and the level's
result is judged again with Magic's own reading, or solved again from a scale taken at itself
where that reading refuses it. Once the start holds, and again at the least d_out, every
combination of the two finger widths is tried at the same total widths, because the area is a
bounding box that one narrower row may not shrink. At the least d_out linear programming steps
and single steps then lower the area. A descent makes at most 9,000 evaluations. The Greenhouse
sum and Magic's reading of each drawn geometry are cached for the sizing.

A feasible design must also meet every point of the 135-point cube in the fast model, at all three
spiral readings, before it is drawn. The best five of all evaluations of both stages, from two turn
counts where two are feasible, are drawn, extracted and simulated at all 17 members and at
sign-off's two spiral corners, with their mismatch samples, and the smallest that meets every
row with its guard band and every sample at the plain limit is kept. When none does, the rooms
of the cases that missed are raised to what the five showed and the search runs again, up to
three rounds.

The record comes from `make size` on 37b4241 (`doc/sizing.md`). None of the seven studies found a
feasible trial, so every descent started from its hand design. The descents from the hand designs
of 2 to 5 turns each found a feasible design, between 9,262 and 9,456 um2, and those of 6, 7 and 8
turns found none near their start. The five candidates are all 8 turns of 2 um at d_out = 71.5 um.
All five held every row and every mismatch sample after extraction, and the least of them,
9,262 um2, was kept. The whole sizing took 757 s
on 4 workers besides the tables, over the plan's 10 minutes (`cicala:optimiser:sizing_budget`).
The record was sized with the rooms for mismatch that the candidates of an earlier sizing on the
same commit measured, and `designs/tia150.rooms.toml` holds those of its own candidates, so a
`make size` on a fresh clone starts from those.

The benchmark's whole sizings with five fixed seeds (`scripts/benchmark_sizing.py`,
`doc/sizing.md`, Seed spread) were run at 188ee78, with the spiral model of that time, and all
kept 9,044 um2. They have not been run with the present model. The descent alone from the five
fixed starts of `tests/cases/descent_starts.toml` (3 to 7 turns, tracks of 2 to 4 um) ended within
3 percent of their least area then, but under the present constraints four of the five find no
feasible design and one ends at 10,140 um2 with its evaluations spent, a listed miss
(`cicala:tests:optimise:five_start_descent`). `make size` reached the record only from the hand
designs of 2 to 5 turns, so whether the answer hangs on the start is open again.

The fast model reads the kept design's bandwidth 1.4 to 2.4 percent under the extracted runs and
its peaking up to 0.09 dB under them (`doc/sizing.md`, Kept design), within the targets of
5 percent and 0.2 dB.

| Device | Model | Size | Role |
|---|---|---|---|
| M1 | sg13_lv_nmos | 15 fingers of 4 um, L = 0.13 um | core, gate IN, drain X |
| RL | rppd | w = 1.9 um, l = 0.805 um (146 Ohm) | core load, VDD to X |
| RF | rppd | w = 0.5 um, l = 0.83 um (561 Ohm) | feedback, X to IN |
| M3 | sg13_lv_nmos | 17 fingers of 4 um, L = 0.13 um | post-stage, gate X, drain OUT |
| RD | rppd | w = 2.8 um, l = 0.5 um (71 Ohm) | post-stage load, OUT to PK |
| L1 | spiral | 8 turns, w = 2 um, s = 2 um, d_out = 71.5 um | peaking, LA at VDD, LB at PK |

The sizes are copied from the record of the sizing run named in `doc/sizing.md`. The rppd
lengths are computed from the kit's sheet resistance at res_typ (260 Ohm per square) and its
contact resistance, and `tests/test_rppd_sim.py` holds each against an ngspice operating
point of the kit's model within 1 percent. The spiral model gives 2.236 nH at DC and 2.224 nH at
5 GHz (2.158 nH by the Greenhouse sum), 7.60 Ohm at DC and 8.32 Ohm at 5 GHz at 27 C, 27.1 fF of
shunt capacitance (Magic reads 54.4 fF) and a self-resonance of 28.8 GHz with LB grounded, or
20.5 GHz with Magic's capacitance (`python -m cicala.spiral` and `make model` for the record of
37b4241). RF sits at the kit's narrowest rppd, RD at its shortest body, M1 and M3 at the shortest
length and the widest finger of the tables, and the spiral at the most turns and the least track
and space of the range (`doc/sizing.md`, Bounds of the range).

The kept spiral resonates over the plan's budget of four times the bandwidth target (20 GHz) even
with Magic's capacitance, and the sizing holds 3.5 times (17.5 GHz) with it, the value that its
inputs kept while no design of the earlier searches held four times.

The first cut is kept as
`tests/cases/first_cut.sized.toml`, because the hand calculations of the tests use its sizes,
and the record of f9c5d8f as `tests/cases/record_f9c5d8f.sized.toml`, because the cube test needs
a design that misses at 1.26 V.

## Spiral

The spiral has no jogs. It is one TopMetal2 track that starts on the left side of the outer
turn and winds clockwise inward, and every side keeps its direction while its distance from
the centre shrinks by (w + s)/8 from one side to the next. After eight sides the track is
exactly one pitch further in, so the same side of two turns is always s apart and the corners
are simply the crossings of consecutive side lines. Axis sides sit on the 5 nm grid, and the
diagonal sides lie on x + y = c and x - y = c with c on the grid, so every vertex is a grid
point and every edge is at 0, 45 or 90 degrees. The diagonal width and pitch are rounded up
to the grid, so no width or space anywhere is under w or s and the deck reads the drawn w
and s.

With this drawing the first side's outer edge lies (d_out + w + s)/2 from the centre and the
right side's outer edge d_out/2, so d_out is the outer diameter across flats averaged over the
outer turn, and d_in = d_out - 2 n w - 2 (n - 1) s likewise. For the record's spiral the first
side is at 37.75 um and the right side at 35.75 um.

The inner end is a horizontal face on the left side of the innermost turn, placed just past
that side's lower corner so that the whole w x w landing is straight track. TopVia2 of
0.9 um, as many as the landing holds with 0.5 um of enclosure (one on the record's 2 um
track), drop from it onto a TopMetal1 underpass, which leaves under the turns to the marker's
left edge. The outer end is placed at the same angle from the centre as the inner end where
LA's pin can still sit a space below LB's, so the winding sweeps n turns (8.000 for the
record's spiral). The generator checks every drawing with the deck's own width measure
(projection, as the deck reads w) and a space check at s, and refuses a geometry whose ends
find no room, with the reason.

The same code draws the square, and for the Greenhouse sweep only the hexagon, whose 60
degree edges cannot be signed off on TopMetal2. A design record may ask for an octagon or a
square. In the sweep's mode the inner end of the fullest spirals, whose innermost side is too
short for a landing, may also be cut back by a horizontal face across the last two sides or
the last quarter turn, and faces that meet a side at 45 or 60 degrees are accepted there.
Each side is built as the part of its strip between the mitres at its two corners, so the
drawing stays correct where a side of the inner turn shrinks to a point.

Both leads end on the left edge of the marker, where the core abuts:

| End | Layer | y on the left edge | Net |
|---|---|---|---|
| LA, outer end | TopMetal2 | 32.87 to 34.87 um | VDD |
| LB, underpass | TopMetal1 | 41.125 to 43.125 um | PK |
| shield tap | Metal1 | 0.6 to 5.6 um | VSS |

The marker is a square centred on the spiral, 5.6 um past the first side's outer edge on
every side (86.7 um for the record's spiral). The 5.6 um comes from the shield. It reaches
5 um past the winding, and a Metal1 line wider than 10 um outside the marker needs 0.6 um from
it (M1.f). That is more than the 5 um that a TopMetal2 line wider than 5 um needs from the
turns (TM2.bR), which the kit's deck checks only from TopMetal2 outside the marker, so the
spiral keeps that space on its own side of the edge. The LA lead spans the same 5.6 um, because
the kit's LVS takes the inductor's pins on the marker's edge. The margin was 10 um before
47ceac5, 4.4 um more than any rule needs, and the trim took the previous record's block from
244.74 um x 200.4 um (49,046 um2) to 235.94 um x 191.6 um (45,206 um2).

The marker stays a square centred on the spiral because the model reads the turns along a ray
from the marker's centre. The top, right and bottom of the marker therefore lie (w + s)/4,
(w + s)/2 and 3 (w + s)/4 further from the winding than the margin needs, each side rounded to
the 5 nm grid. For the record's spiral (w + s = 4 um) nothing rounds, and they are 1, 2 and
3 um. `python -m cicala.layout.spiral --overheads` lists what the marker adds around a
design's spiral, with the rule or reason for each. For the spiral in the record of 37b4241:

| Item | um | Rule or reason |
|---|---|---|
| LA lead, marker's left edge to the first side | 5.6 | the kit's LVS takes the pins on the marker's edge |
| shield past the winding | 5 | the outer rim's fringe ends on the shield |
| shield to the marker edge | 0.6 | M1.f |
| VSS tap, marker's left edge to the shield | 0.6 | joins tia_core's VSS pad across that space |
| TopMetal2 to the left edge | 5.6 | the margin, over TM2.bR's 5 um |
| TopMetal2 to the top edge | 6.6 | the margin and (w + s)/4 |
| TopMetal2 to the right edge | 7.6 | the margin and (w + s)/2 |
| TopMetal2 to the bottom edge | 8.6 | the margin and 3 (w + s)/4 |

The shield's overhang is kept. The coverage rule counts the footprint only and would hold
without it, but the outer rim's fringe, 9.73 um above the shield, lands on Metal1 only where the
shield reaches past the rim, and the model takes the shield as a plane under every free edge
(The spiral model, Capacitance). We checked the margin with the kit's DRC deck, recommended
rules included, on the previous record's spiral (3 turns, d_out = 173 um) with 6 um of TopMetal2 and 12 um of Metal1 laid against
the left, top and right edges of the marker from outside. The deck finds nothing. Moved 0.1 um
into the marker, the Metal1 breaks M1.f on all three edges.

The shield is a square of Metal1 fingers from 0.6 um inside the marker's edges (0.6 to 86.1 um
for the record's spiral), 1.0 um wide with 0.8 um slots,
running across the spiral's current in each of the four quadrants. The fingers of a quadrant
are joined by a 2 um spine along its outer edge, and the spines are broken at the top right
corner, so that the merged shield is one piece with no hole around the centre. Note that the
far quadrants reach VSS only through this Metal1, and that the core's VSS metal could close a
loop around the spiral outside the cell, so the own shield rule runs on the flattened `tia`:
every finger must reach the VSS port, and no VSS metal may encircle the centre
(`doc/rules.md`). Fill-block
shapes over the marker keep fill out of the inductor. No device layer enters the marker; the
core keeps its devices 5 um left of it.

## The generator's range

The generator draws 2 to 8 turns (`TURNS` in `cicala.layout.spiral`) with w from 2 um to
29.995 um and s from 2 um, or from 5 um where a drawn side wider than 5 um runs beside the next
turn for more than 50 um (TM2.bR). The diagonal sides of an octagon come out up to a grid step wider than w, 5.003 um at w = 5 um, so
at a 2 um space the generator refuses w = 5 um once the second turn's sides pass 50 um
(d_out over about 135 um). The own spacing rule found this (`doc/rules.md`): the generator
once drew such spirals, whose diagonal sides broke TM2.bR. It refuses anything wider than
29.995 um, because an octagon's diagonal
sides are rounded up to the grid and at w = 30 um come to 30.003 um, over the 30 um that
TopMetal2 may have without slits (Slt.c). It also refuses a marker over 400 um, the largest
GatPoly nofill block (GFil.i), so 6 turns of the widest track do not fit. At 8 turns and
s = 5 um the widest track is 16.485 um, because a 400 um marker leaves the inner turn of a
wider one no room for the landing.

The kit's TM2.a found a fault at the small end of the range, on the first 8 turn corner drawn
near the least d_in. The generator checked the track's width in projection only, so at
d_in = 6.1 um and w = s = 2 um its end face stopped 1.645 um past the inner turn's last corner,
and the track was narrower than 2 um there. This happened with 2 um tracks at every number of
turns for d_in from about 5.9 um to 6.9 um. The generator now checks TM2.a as the deck does and
refuses those spirals. At 8 turns of 2 um it draws from d_in = 6.96 um, and every spiral that
drew cleanly before is drawn as it was.

Nine corners of this range are drawn as standalone cells by `cicala.layout.corners` and run
through the kit's DRC and LVS in CI (`make spirals`, which runs `signoff run signoff/spirals.toml --only
drc,lvs,rebuilt`). Each cell carries short lead stubs left of the marker with the port labels
and a ptap1 under the VSS stub, as the core's pads and ring do in `tia`, because the deck
counts all TopMetal1 and TopMetal2 inside the marker as the inductor.

| Cell | Shape | n | w (um) | s (um) | d_out (um) | d_in (um) | rho | deck w / s / d (um) |
|---|---|---|---|---|---|---|---|---|
| spiral_n2_w2_open | octagon | 2 | 2 | 2 | 60 | 48 | 0.111 | 2 / 2 / 56 |
| spiral_n6_w2_full | octagon | 6 | 2 | 2 | 60 | 16 | 0.579 | 2 / 2 / 56 |
| spiral_n8_w2_full | octagon | 8 | 2 | 2 | 80 | 20 | 0.600 | 2 / 2 / 76 |
| spiral_n8_w2_small | octagon | 8 | 2 | 2 | 67 | 7 | 0.811 | 2 / 2 / 63 |
| spiral_n2_w30_open | octagon | 2 | 29.995 | 5 | 300 | 170.02 | 0.277 | 29.995 / 5 / 240.015 |
| spiral_n6_w20_full | octagon | 6 | 20 | 5 | 330 | 40 | 0.784 | 20 / 5 / 290 |
| spiral_n8_w16_full | octagon | 8 | 16 | 5 | 367.8 | 41.8 | 0.796 | 16 / 5 / 335.8 |
| spiral_n4_w5_tight | octagon | 4 | 5 | 2 | 100 | 48 | 0.351 | 5 / 2 / 90 |
| spiral_square_n3_w4 | square | 3 | 4 | 2 | 100 | 68 | 0.190 | 4 / 2 / 92 |

The deck reads nr_r = 1 for all nine. In the run of `make spirals` on 2026-12-25, DRC passed
for all nine cells and LVS matched one device and three ports in each, with the parameters
above, and so they did in `signoff run signoff/spirals.toml --only drc,lvs,rebuilt` at 00b8343,
after the marker was trimmed. The corner spiral_n8_w16_full was drawn at d_out = 359 um until
then, and its d_out now puts the trimmed marker at exactly 400 um again. A square drew LA's pin
at the bottom of the core's extent at first, so the deck dropped every edge and read d = 0; the
generator now keeps LA above the extent's bottom edge.

The Greenhouse sums of the three 8 turn corners lie within 6 percent of the current sheet at
the turns and diameters read back from their GDS (`tests/test_greenhouse.py`).

| Cell | Turns read | Greenhouse (nH) | Current sheet (nH) | Difference |
|---|---|---|---|---|
| spiral_n8_w2_full | 8.000 | 2.908 | 3.064 | -5.11 percent |
| spiral_n8_w2_small | 7.998 | 1.817 | 1.889 | -3.82 percent |
| spiral_n8_w16_full | 8.000 | 10.735 | 10.563 | +1.63 percent |

## What the kit's LVS deck reads

The deck reads w and s as the smallest width and space of the TopMetal2 in the core, nr_r as
the number of TopMetal2 pieces, and d from the edges of the core's extent that touch no pin,
less 2 (nr_r - 1) s + 2 nr_r w. With both leads on the left side, the left edge
and the two edges that meet it drop out, and only the right edge (d_out) is left. For the
record's spiral this gives w = 2 um, s = 2 um, d = 71.5 - 2 x 2 = 67.5 um and nr_r = 1.
`cicala.layout.spiral.deck_reading` computes the same reading from the drawn cell, and
`cicala.netlist` writes it onto the schematic's `inductor2` instance:

```
XL1 VDD PK VSS inductor2 w=2u s=2u d=67.5u nr_r=1
```

The true turn count, d_out and d_in stay in the design record, for the model. The deck numbers
the inductor's terminals by their lower left corner, so LA, which lies below LB, is its first
terminal.

## Core

One nmos PCell per transistor carries all of its fingers (ng = 14 for M1 and 18 for M3). Sources drop on Metal1 to
the ties, drains rise to Metal2 straps, and each gate is a poly bar with a contact on every
finger. RL and RD are turned so that one contact faces their transistor and the other faces
the spiral's side. A ptap1 guard ring of four 1 um PCells surrounds the devices, and a fifth
ties the substrate between the two transistors. The PCell centres its contacts along a tie, so
where the end of one tie abuts another, the two rows of contacts can come closer than Cnt.b
(0.18 um). The generator therefore makes the ring's sides up to 0.34 um longer and the middle
tie up to 0.34 um shorter, until the end contacts keep 0.1 um from the tie's end, which with the
0.08 um of a 1 um tie makes Cnt.b. Before 8fca4b2 the ring of the 16,304 um2 record broke Cnt.b at
its four inner corners by 10 nm. Via stacks from TopMetal2 and TopMetal1 down to
Metal2 meet the spiral's leads exactly at the edge. The core is mirrored in y when LB lies
above LA, which is the case for the record's spiral, so that PK takes a straight run.

## Spiral model

`cicala.spiral` reads the `spiral` cell back from the GDS, measures it and writes the
`inductor2` subcircuit: Ls and Rs0 in series with one R-L branch that carries the track's internal
inductance, the underpass and the vias as fixed resistors, each resistor with the kit's
temperature coefficient of its metal, Cs for the underpass, and Cox1 and Cox2 to the shield, with
the kit deck's reading of the cell as the defaults of its formal parameters. The subcircuit holds
the current sheet's inductance, so its resistance stays under eq. 4 in band. `doc/model.md`
explains the model and its checks. For the record's spiral at 27 C the subcircuit has 2.236 nH
and 7.595 Ohm at DC and 2.224 nH and 8.316 Ohm at 5 GHz, where the current sheet gives 2.236 nH
and eq. 4 17.25 Ohm, with 0.41 fF of Cs, 27.1 fF of Cox and a self-resonance of 28.8 GHz with LB
grounded. At -40 C it has 5.944 Ohm at DC and 6.769 Ohm at 5 GHz (`python -m cicala.spiral` and
`make model` for the record of 37b4241).

Magic does not agree with the model's shunt capacitance. Extracted alone with the kit's
technology, the first-cut `spiral` cell gives 26.3 fF in all, against the model's 62.3 fF,
which is about the area term of the drawn metal alone. The kit's Magic technology reads the
fill-block layers over the marker as obstruction metal on every level, and those shapes take
most of the fringe. Without the fill-block layers Magic gives 89.4 fF, because it then counts
the full fringe of every track.
Both figures are from runs of `cicala.magic` on the first-cut cell on 2026-12-25, the second on
a copy with the fill-block layers deleted, and the test that holds the model within 20 percent
of Magic stays in as a listed miss (`cicala:tests:model:magic_capacitance`).

Neither reading of L or C can be taken as the true one, so the model file carries a second
reading of each, and two global parameters of the model file select them. Both are 0 by
default.

| Parameter | At 1 | Record's spiral (`make views` for the record of 37b4241) |
|---|---|---|
| `spiral_l` | every inductance of the ladder is scaled to the Greenhouse sum over the drawn winding (the slow spiral) | 2.158 nH against 2.236 nH, a factor of 0.965 |
| `spiral_c` | Cfast1 and Cfast2 add, at LA and LB, the difference up to Magic's extraction of the `spiral` cell without its fill-block layers (the fast spiral) | 54.4 fF against 27.1 fF, so Cfast1 and Cfast2 are 13.6 fF each |

The fast spiral takes the larger of the two capacitances, so a spiral whose Magic reading is
under the model's keeps the model's. The record's spiral reads twice the model's capacitance in
Magic. Cfast1 and Cfast2 do not
scale with shunt, because the extracted netlist sets shunt=0 and carries Cox1 and Cox2 as plain
capacitors beside the instance. `make views` makes both readings each time it writes the
model: the Greenhouse sum is read from the same GDS, and Magic runs on a copy of the `spiral`
cell in `build/models/magic/`, which takes about half a second. A `[[corner]]` of
`signoff/tia.toml` sets either through `params`. `tests/test_spiral_corners.py` runs one AC point of the
extracted netlist's spiral through `signoff sim` at each setting. On the current record the
slow spiral lowers L at 1 GHz by 3.5 percent (Greenhouse factor 0.965), over the 3 percent that
the test asks of the two readings before it holds each to 0.2 percent, and the fast spiral raises
the capacitance at each end from 13.6 fF to 27.2 fF, so the path that adds capacitance is
exercised too.

## Extracted netlist

Magic cannot extract the inductor, so `tia` is signed off on `build/pex/tia.spice`, which
`make pex` composes:

1. `signoff extract signoff/tia.toml tia_core` writes Magic's netlist of the core, with its
   devices and 36.8 fF of wiring capacitance (`tia_core.wiring_fF` of the run below).
2. `cicala.pex` copies that subcircuit, finds the nets that the spiral's LA and LB pins land
   on (a KLayout connectivity run on `tia` with everything inside the marker cut away, so the
   spiral cannot join the two), and places one `inductor2` between them with shunt=0.
3. The model's Cox1 and Cox2 stand beside it as plain capacitors to VSS.

```
.subckt tia IN OUT VDD VSS
Xcore IN OUT PK VDD VSS tia_core
XL1 VDD PK VSS inductor2 w=2u s=2u d=67.5u nr_r=1 shunt=0
Cox1_l1 VDD VSS 1.35512e-14
Cox2_l1 PK VSS 1.35512e-14
.ends tia
```

The schematic's instance leaves shunt at 1, so schematic runs see the same capacitance.
`signoff/tia.toml` names the composed file as the extracted netlist of `tia` and the model file
in `spice.include`, and `models/inductor2.spice` is the committed copy of the model, checked
against the rebuilt one.

## Benches

Each bench in `benches/` drives IN with a current source (no DC photocurrent) with 150 fF
across it, loads OUT with 100 fF, and prints its figures as `name = value`.

| Bench | Figures | How |
|---|---|---|
| `ac.sp` | `zt_db`, `bw_ghz`, `peaking_db`, `gd_ripple_ps` | AC from 100 MHz to 50 GHz at 100 points a decade; the -3 dB point is a `meas` whose failure voids the run; group delay from 100 MHz to 5 GHz |
| `noise.sp` | `in_rms_ua` | input-referred noise from 1 MHz to 5 GHz in 1 MHz steps, integrated as a power (`set sqrnoise`) |
| `op.sp` | `idd_ma`, `m3_headroom_v` | current out of VDD at the operating point; VDS of M3 less its VDS,sat, from a one-finger replica of M3 set to M3's gate and drain voltages by a second operating point |
| `psrr.sp` | `psrr_db` | 1 V of AC on VDD, IN loaded only by the photodiode capacitance, at 1 GHz |
| `inductance` (`cicala.inductance_bench`) | `peaking_sheet_db`, `peaking_greenhouse_db`, `peaking_sheet_eq4_db`, `bw_greenhouse_eq4_ghz` and the rest of each reading | the block with the spiral's reactance at the current sheet or the Greenhouse sum, flat across the band, and its resistance the model's or eq. 4's at the corner's temperature, by superposition of two AC runs |

The noise sweep is linear because ngspice's decade sweep of a noise analysis ends short of
5 GHz. `tests/test_benches.py` runs each bench through `cicala.bench`, which composes a run
folder the way signoff does, on small circuits in `tests/cases/` with a known answer: an ideal
1 kOhm transimpedance (60.0 dBOhm, 1.061 GHz, the group delay of one pole), an RLC with
Q = 1.5 (4.03 dB of peaking), the noise of a 1 kOhm resistor (0.288 uA), a 1.2 kOhm supply
resistor (1.000 mA) and a 90/10 Ohm divider (20.0 dB). A circuit with no crossing below
50 GHz voids the ac run.

The inductance bench is a command of its own, because the model's ladder cannot hold the current
sheet's L flat while its resistance rises as eq. 4 does (`doc/model.md`, Ladder), and the block
must hold at either reading of the spiral. It runs the extracted netlist twice at a corner, with
1 A of AC into IN and with 1 A into the spiral's LB net (PK), and measures the spiral's own series
impedance through a 0 V source at LA. The block is linear about its operating point, and LA is
on VDD, which is AC ground, so a spiral of another series impedance Z_r in place of the model's Z_m
is an admittance Y = 1/Z_r - 1/Z_m from PK to ground, and the transimpedance becomes
v_out - v_out' Y v_pk / (1 + v_pk' Y), where v_out and v_pk are the first run's and v_out' and v_pk'
the second's. Z_r takes the underpass's Cs across it as the model does. The readings of L (the
current sheet and the Greenhouse sum) and eq. 4's loss come from the drawn spiral in
`build/gds/spiral.gds`. The header that signoff hands a command sets the corner's parameters before
it includes the model file, whose own `.param` line would reset them, so the bench sets them
again at the end of its decks. On the record of 188ee78, superposition and a direct AC run of the
block with 198 pH in series with the spiral lay 4.6e-8 dB apart, and
`tests/test_inductance_bench.py` holds the bench against a hand calculation of a transconductor
into a series R-L, with and without Cs, at both readings and at 85 C.

The op bench is generated from the record (`cicala.netlist`), because its replica of M3 must
carry M3's finger width and L, and signoff's rebuilt check holds the committed copy to it. The
replica sits on voltage sources of its own, so `idd_ma` does not change (4.805 mA at ss_hot for the first cut
with and without it, `signoff sim signoff/tia.toml op --corner ss_hot` on 2026-12-25). It reads
M3's gate voltage at IN rather than at X, because signoff renames `xdut.xcore.x` to a flat name
on an extracted cell and our extracted `tia` keeps `tia_core` as a subcircuit. No DC current
flows in RF, so the two are equal.

## Crossings and the fast model

The corner set (`designs/corners.toml`) holds the specification's three corners and fourteen
crossings of their ranges. `make crossings` runs the ac, noise and op benches once at every
member on the extracted netlist and writes `doc/crossings.md`. In the run named there, every
crossing meets every row. The least transimpedance is 54.97 dBOhm with ss transistors, bcs
passives, 85 C and 1.14 V (ss_hot_low_bcs), the least bandwidth 6.19 GHz at ss, 85 C, 1.14 V
with wcs passives (ss_hot_low), the most supply current 9.86 mA at ff, 85 C, 1.26 V with bcs
passives (ff_hot_high), and the most peaking 1.08 dB at ff, -40 C, 1.26 V (ff_cold_high).

Sign-off holds the ends of the supply as rows of `signoff/tia.toml` with `at = {vdd = ...}` on
the kept corners ss_hot_bcs, ss_hot and ff_hot, so the specification's own rows go on gating at
1.2 V. The mismatch samples run where the tail is longest: at the specification's three
corners, at 1.14 V on ss_hot and ss_hot_bcs, and with the slow spiral at ss_hot. The inductance
bench's rows hold the peaking at ff_cold and ff_cold_fast_spiral, each at 1.2 V and 1.26 V, with
the spiral's reactance at the current sheet and at the Greenhouse sum and its resistance the
model's, and with the current sheet and eq. 4's resistance. They hold the bandwidth with the
Greenhouse sum and eq. 4's resistance at ss_hot at 1.2 V and 1.14 V, with 40 mismatch samples at
1.14 V. Peaking is greatest at 1.26 V with Magic's capacitance, and bandwidth least at 1.14 V. The record of
f9c5d8f missed three of these cases (53.97 dBOhm at ss_hot_bcs and 1.14 V, 10.07 mA at ff_hot
and 1.26 V, and 4.60 GHz in the worst slow-spiral sample), which is why the block was re-sized.

`make cube` solves the fast model at all 135 points of the cube of the ranges (every process,
-40, 27 and 85 C, 1.14, 1.2 and 1.26 V, and the passives at wcs, typ and bcs together), at the
model's spiral and at both second readings, and writes `doc/cube.md`. In the run named there,
every point meets every row at every reading, and every row is worst at a named crossing. The
least bandwidth lies at ss_hot_low with the slow spiral (5.85 GHz in the fast model, which reads
this design's bandwidth 1.4 to 2.4 percent under its extracted runs), and the most peaking at
ff_cold_high with the fast spiral (1.26 dB in the fast model, which reads the peaking up to
0.09 dB under the extracted runs). The sizing checks every candidate on the same cube before it
is drawn.

`cicala.fastmodel` predicts the same figures from the gm/ID tables, the kit's rppd model and
the spiral model, by nodal analysis over frequency, with the wiring capacitance of each net
scaled by device width from one extraction of `tia_core` (`designs/wiring.toml`, fitted to the
first cut by `make wiring`). `doc/fastmodel.md` (`make fastmodel`) holds it against the
extracted runs of the record design and of a second design, and `doc/sizing.md` against each
of the five candidates of the sizing. Over 30 designs drawn from the whole range of the sizing
(`make fastmodel-range`, 90 pairs of design and corner), the median error is under 0.01 dB of
transimpedance and 0.1 percent of bandwidth. Four designs miss the test's 0.3 dB or 5 percent
and are listed misses. In three of them M3 sits in triode, which the sizing's 0.2 V headroom
limit rules out, and the tables' 0.1 V steps of VDS are too coarse for its gm and gds there.
The fourth has a response that falls only 0.67 and 0.90 dB per GHz at its -3 dB point at tt and
ss_hot, so a tenth of a decibel of level moves its bandwidth by 2.4 and 3.2 percent. These
figures are from the run of the design list on 37b4241, with the spiral model that holds the
current sheet in band, and `make fastmodel-range` asks for no mismatch samples
since then, because the sizing's mismatch cases name members that the range's corner set does
not hold.

## Faults

Three faults are planted in copies of the design record, and `signoff run` rebuilds the
schematics, the layout and the extracted netlist from each (`make schematics pex`). Three more
are planted in the spiral model's source, and each must fail a named test of
`make check-model` (`doc/model.md`). The last two are planted in the spiral generator, and
`make views rules` must fail the own shield rule on `tia` (`doc/rules.md`).

| Fault | Patch | Must fail | Caught by, in the run below |
|---|---|---|---|
| `feedback_resistor_halved` | RF from 561 to 280.5 Ohm, widened from 0.5 um to 0.8 um so that it is 0.603 um long | `spec:transimpedance` | 48.74 dBOhm at ss_hot_bcs |
| `spiral_outer_turn_removed` | 7 turns, d_out from 71.5 um to 63.5 um at the same d_in (1.59 nH) | `spec:bandwidth` | 4.46 GHz at ss_hot_slow_spiral |
| `spiral_inner_turn_removed` | 7 turns at the same d_out of 71.5 um (2.17 nH) | `spec:bandwidth_slow_spiral_mismatch` | not caught, listed |
| `model_coefficients_swapped` | square and octagon rows of Table 1 swapped | `test_each_shape_against_hand_calculation` | FAILED |
| `fill_factor_inverted` | (d_out + d_in)/(d_out - d_in) in place of the fill factor | `test_fill_factor_against_hand_calculation` | FAILED |
| `eddy_term_dropped` | the series resistance without the eddy term | `test_eddy_term_at_5_ghz_on_a_10_mohm_cm_substrate` | FAILED |
| `shield_deleted` | no shield drawn | `rules: FAIL tia shield: coverage of the spiral's footprint` | coverage 0 percent of the 4,280 um2 footprint |
| `shield_slots_closed` | every slot closed, so the fingers merge into one plate | `rules: FAIL tia shield: slots` | 0 slots of 164 planned, and one loop of VSS metal around the centre |

The inductances are the model's, printed by the build of each fault. Without its outermost turn
the bandwidth with the slow spiral at ss_hot falls from 6.16 GHz to 4.46 GHz. The innermost of
eight turns carries only 2.8 percent of the inductance (2.236 to 2.174 nH), and without it every
row still holds. A run of the spec rows on the faulted record (`signoff run signoff/tia.toml --only
spec` on the record of 37b4241 with the patch applied) gave 5.98 GHz nominal at
ss_hot_slow_spiral and 5.31 GHz in the slow spiral's worst mismatch sample, against 6.16 GHz and
5.50 GHz for the record. With eq. 4's resistance and the Greenhouse sum its worst sample at ss_hot
and 1.14 V is 5.07 GHz, the nearest that any row comes. The fault therefore stands in
`signoff/pending` (`tia:faults:spiral_inner_turn_removed`), and the design is not weakened to
catch it. It names the slow spiral's mismatch row.

## Other photodiodes and bandwidth targets

The same inputs with a 300 fF photodiode (`designs/tia300.toml`) give `tia300`, sized by `make
size DESIGN=tia300` into `designs/tia300.sized.toml` and `doc/sizing_tia300.md`. Under the
constraints of this sizing (the spiral's readings, the measured rooms for mismatch, the cube
and the spiral's self-resonance) the two-stage search found no feasible design at a5a2867. None
of its seven studies had a feasible trial, and every descent ended with no feasible design near
its start. The transimpedance was missed by 6,377 of its 7,035 evaluations and the
self-resonance by 5,333. `designs/tia300.sized.toml` is still the record of the earlier
constraints (29,673 um2, made at 5b41ef8), which its first lines name. `tia300` is not signed off
as a block.

`make tradeoff` sizes both photodiodes at 5, 6, 7 and 8 GHz and writes `doc/tradeoff.md`. With
the two-stage search at a5a2867, before the hand-design starts and the descent of 188ee78, it met
5 GHz for 150 fF at 23,881 um2 and found no feasible trial at 6, 7 or 8 GHz for 150 fF, where the
greatest bandwidth found was 5.71 GHz at ss_hot_low, and none at any target for 300 fF. Neither
`make tradeoff` nor `make size DESIGN=tia300` has been run with the search of 188ee78 or with the
spiral model that holds the current sheet in band, so both
stay listed as `cicala:optimiser:tradeoff_no_design` and `cicala:tia300:resize`.

## Status

`signoff run signoff/tia.toml` ends in SIGNOFF OPEN on the record of `doc/sizing.md`, drawn at
37b4241 (run in main on 2026-12-26): DRC and LVS pass for `tia_core` and `tia`, pex and every
bench run on the extracted netlist, every row of spec holds, and seven of the eight faults are
caught. The removal of the innermost spiral turn is not caught (Faults) and is the one item on
`signoff/pending` that the run fails.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_bcs | ff_hot | ss_hot, slow spiral | ff_cold, fast spiral |
|---|---|---|---|---|---|---|---|---|
| transimpedance (dBOhm) | at least 54 | 58.17 | 57.65 | 58.44 | 55.59 | 57.10 | 57.65 | 58.44 |
| bandwidth (GHz) | at least 5 | 7.27 | 6.32 | 7.97 | 7.88 | 7.86 | 6.16 | 8.01 |
| peaking (dB) | at most 1.5 | 0.00 | 0.00 | 0.91 | 0.22 | 0.40 | 0.00 | 1.11 |
| noise (uA rms) | at most 1.2 | 0.550 | 0.623 | 0.477 | 0.666 | 0.627 | 0.623 | 0.477 |
| supply current (mA) | at most 10 | 7.56 | 6.78 | 8.33 | 7.59 | 9.07 | 6.78 | 8.33 |
| area (um2) | at most 50,000 | 9,262 | | | | | | |
| bandwidth, stretch (GHz) | at least 7 | 7.27 | 6.32 | 7.97 | 7.88 | 7.86 | 6.16 | 8.01 |
| PSRR at 1 GHz (dB) | none | 5.66 | 5.70 | 5.56 | 5.60 | 5.87 | 5.74 | 5.54 |
| group delay ripple (ps) | none | 14.9 | 7.0 | 24.6 | 16.5 | 18.5 | 5.3 | 26.8 |

The fast spiral adds Magic's larger capacitance (54.4 fF against the model's 27.1 fF), which
raises the peaking at ff_cold from 0.91 to 1.11 dB. The project's own rows at the ends of the
supply hold: 54.97 dBOhm at ss_hot_bcs and 1.14 V, 6.19 GHz at ss_hot and 1.14 V, and 9.86 mA at
ff_hot and 1.26 V. The inductance bench's rows hold too:

| Case | Peaking, current sheet (dB) | Peaking, Greenhouse sum (dB) | Peaking, current sheet and eq. 4 (dB) |
|---|---|---|---|
| ff_cold | 0.96 | 0.72 | 0.98 |
| ff_cold, 1.26 V | 1.14 | 0.89 | 1.13 |
| ff_cold, fast spiral | 1.17 | 0.90 | 1.12 |
| ff_cold, fast spiral, 1.26 V | 1.35 | 1.08 | 1.27 |

With the Greenhouse sum and eq. 4's resistance the bandwidth at ss_hot is 5.90 GHz, and 5.76 GHz
at 1.14 V. Over 40 mismatch samples every row holds at every case:

| Case | Transimpedance (dBOhm) | Bandwidth (GHz) |
|---|---|---|
| tt | 57.67 to 58.94 (sigma 0.299 dB) | 6.81 to 7.54 (sigma 0.157 GHz) |
| ss_hot | 57.12 to 58.45 | 5.70 to 6.68 |
| ff_cold | 57.96 to 59.18 | 7.60 to 8.19 |
| ss_hot, slow spiral | | 5.50 to 6.54 |
| ss_hot, 1.14 V | | 5.52 to 6.56 |
| ss_hot, 1.14 V, Greenhouse sum and eq. 4 | | 5.19 to 6.11 |
| ss_hot_bcs, 1.14 V | 54.47 to 55.74 | |

The least margins are the transimpedance's worst sample at ss_hot_bcs and 1.14 V (0.47 dB), the
supply current at 1.26 V (0.14 mA), the bandwidth's worst sample with eq. 4's resistance at ss_hot
and 1.14 V (0.19 GHz) and the peaking with the current sheet and Magic's capacitance at ff_cold and
1.26 V (0.15 dB). The PSRR at 1 GHz is about 5.7 dB, and the specification sets no limit on it. The
block misses only the stretch bandwidth of 7 GHz at the slow corners, which gates nothing. The
own items that are not built yet, and the listed misses, stand in `signoff/pending`.
