# The spiral model

`cicala.spiral` models the spiral that was drawn, not the one in the design record. It reads
the `spiral` cell back from the GDS, measures it, and writes the `inductor2` subcircuit that
every schematic and extracted run of `tia` uses. Every metal, oxide and substrate value comes
from the kit's files through `cicala.kit`. This page explains each part of the model with the
numbers of the first-cut spiral (4 turns, w = 5 um, s = 2 um, d_out = 130 um, d_in = 78 um),
which the tests use as their hand-calculated case, and then gives the figures of the spiral in
the design record.

## Reading the drawn spiral

A ray from the marker's centre to the right crosses each turn once, away from both leads, and
gives the turn count, w, s, d_out and d_in (across flats). The edge directions of the
TopMetal2 give the shape (square, hexagon or octagon). The area of the TopMetal2 track, the
TopMetal1 underpass and their overlap, and the TopVia2 count come from the same cell. The
spiral counts as shielded when Metal1 covers at least a quarter of its footprint's hull. The
slotted shield covers about half of it.

## Inductance

Eq. 1 of the planar-spiral notes (section 1.1) gives

L = mu n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2),

with d_avg = (d_out + d_in) / 2, rho = (d_out - d_in) / (d_out + d_in) and c1 to c4 from
Table 1 for the square, hexagon and octagon. For the first cut, d_avg = 104 um and
rho = 0.25, and the octagon row gives 2.4911 nH.

For any other number of sides N we use the general-polygon form of eq. 3, with
c2 = 2.46 - 1.56/N, c3 = 0 and c4 = 0.20 - 1.12/N^2. The prefactor needs a correction. As
printed, eq. 3 has mu n^2 d_avg A_out / (pi d_out^2). In eq. 1, c1 is the outer area over the
area of the inscribed circle, A_out / (pi d_out^2 / 4), so the prefactor c1 / 2 is
2 A_out / (pi d_out^2), twice the printed one. The printed form gives half of Table 1 for every
shape (0.486 to 0.490 of the octagon row in `tests/test_current_sheet.py`), and we use
2 A_out / (pi d_out^2). With d_out across flats, A_out = N (d_out / 2)^2 tan(pi / N), so
c1 = N tan(pi / N) / pi, which is 4/pi = 1.273 for the square and 1.055 for the octagon.

With the corrected prefactor, N = 8 stays within 3 percent of the octagon row. The table is
the output of `pytest -s tests/test_current_sheet.py` on 2026-12-25 (n = 3, d_out = 200 um):

| rho | N = 8 (nH) | octagon row (nH) | difference |
|---|---|---|---|
| 0.3 | 1.8701 | 1.9080 | -1.98 % |
| 0.4 | 1.5023 | 1.5345 | -2.10 % |
| 0.5 | 1.2377 | 1.2660 | -2.23 % |
| 0.6 | 1.0394 | 1.0648 | -2.38 % |
| 0.7 | 0.8868 | 0.9100 | -2.55 % |
| 0.8 | 0.7671 | 0.7888 | -2.75 % |

The same run puts N = 6 within 0.5 percent of the hexagon row. N = 4 lies 2.5 to 12.0 percent
under the square row, because eq. 3 has no c3 term and the square row's c3 is 0.18. That test
stays in as a listed miss (`cicala:tests:model:polygon_square`). The drawn spirals take their
shape's own row, so this affects only other values of N.

## Series resistance

The TopMetal2 track follows eq. 4 of the notes,

R = l / (w sigma delta (1 - exp(-t / delta))), with delta = 1 / sqrt(pi f mu sigma),

where l is the drawn track area over w (the lead and the landing included) and sigma comes from
the kit's sheet resistance and thickness (11 mOhm and 3 um, so 3.03e7 S/m). The TopMetal1
underpass (18 mOhm per square) and the TopVia2 array (1.1 Ohm per via, four in parallel) add
their DC values. For the first cut this is 3.52 Ohm at DC and 8.38 Ohm of metal at 5 GHz.

Note that eq. 4 does not tend to the DC value smoothly. At 100 MHz the skin depth is 9.1 um,
three times the track's thickness, yet eq. 4 already puts the first cut 15 percent over DC,
because for thin metal it gives R_dc (1 + t / 2 delta). The test holds the limit at 1 Hz, where the two
agree within 1e-4.

The substrate eddy term is eq. 5,

R_eddy = sigma_sub / (4e) (mu n f)^2 d_avg^3 rho^0.7 z_ins^-0.55 z_sub^0.1,

with sigma_sub from the RSBLK target of the process specification (50 Ohm cm, read with pypdf
from section 2.13), z_ins = 11.63 um / d_avg (the height of TopMetal2 over the substrate in
the kit's stack) and z_sub = delta_sub / d_avg. On the kit's substrate the term is tiny, 0.24
mOhm for the first cut at 5 GHz. The test therefore also holds it on a 10 mOhm cm substrate,
where it is 0.795 Ohm against 8.21 Ohm of metal, against a hand calculation. A sympy test
takes the logarithmic derivatives of the same expression and finds f^2, n^2 and d_avg^3 with
z_ins and z_sub held fixed. Written out, the z terms turn these into f^1.95 and d_avg^3.45.

The model uses the RSBLK target. The minimum and maximum (37.5 and 62.5 Ohm cm) are read as
well but not used, because the eddy term is four orders of magnitude below the metal.

The metals' resistance follows temperature with the coefficients of section 2.13 of the process
specification, 3800 ppm/K for TopMetal2 and 3700 ppm/K for TopMetal1, about 300 K. The kit gives
none for TopVia2, so the vias keep their value. At -40 C the track is 25 percent less resistive
than at 27 C, and at 85 C 22 percent more. `Loss.ohms_at` evaluates eq. 4 with the sheet
resistance at the temperature, and the subcircuit's resistors carry the same coefficients as
ngspice's tc1 about its TNOM of 27 C, 0.15 K from the specification's 300 K.

## The pi subcircuit

```
.param spiral_l=0 spiral_c=0
.subckt inductor2 LA LB SUB w=2u s=2u d=67.5u nr_r=1 shunt=1
Ls LA n1 {2.18041e-09*(1-0.0348218*spiral_l)}
Rs0 n1 n2 6.13844 tc1=0.0038
R1 n2 n3 3.33874 tc1=0.0038
L1 n2 n3 {5.5804e-11*(1-0.0348218*spiral_l)}
Rup n3 n4 0.3564 tc1=0.0037
Rvia n4 LB 1.1
Cs LA LB 4.14882e-16
Cfast1 LA SUB {spiral_c*1.3641e-14}
Cfast2 LB SUB {spiral_c*1.3641e-14}
Cox1 LA SUB {shunt*1.35512e-14}
Cox2 LB SUB {shunt*1.35512e-14}
.ends inductor2
```

This is `models/inductor2.spice` without its comment lines, the model of the spiral in the
design record (8 turns, w = 2 um, s = 2 um, d_out = 71.5 um), as `make views` wrote it for the
record of 37b4241. Ls and L1 together are the current sheet's 2.236 nH, L1 is the track's internal
inductance, Rs0 the track's DC resistance and R1 the branch that the ladder fit sets (section
"Ladder"). The formal parameters w, s, d and nr_r carry the kit deck's reading of the cell and are
not used inside. shunt scales the shunt branch, so that the extracted netlist can set it to 0 and
carry Cox1 and Cox2 as plain capacitors. The first comment lines of the file give the subcircuit's
own L and R at DC and at 5 GHz, here 2.236 nH and 7.595 Ohm, and 2.224 nH and 8.316 Ohm at 27 C,
beside eq. 4's 17.25 Ohm at 5 GHz.

### Slow and fast spiral

The global parameters `spiral_l` and `spiral_c` select the second reading of L and of C, so
that a corner can hold the block where the two readings differ. Both are 0 in the model file.
`spiral_l = 1` scales Ls and L1 together by the Greenhouse sum over the drawn winding (section
"Greenhouse check") over the current sheet, 0.965 for the record's spiral, so the subcircuit's L
moves by exactly that factor at every frequency. `spiral_c = 1` switches on Cfast1 and
Cfast2, which bring the shunt capacitance up to Magic's extraction of the `spiral` cell without
its fill-block layers. Where Magic reads less than the model, they stay at zero. For the record's
spiral Magic reads 54.4 fF against the model's 27.1 fF, so Cfast1 and Cfast2 add 13.6 fF at each
end (`make views` for the record of 37b4241). Cfast1 and Cfast2 are not scaled by shunt, since
the extracted netlist sets shunt to 0.

### Ladder

A branch of R parallel to L adds resistance only by giving up inductance. Below its corner
omega_c = R/L it adds omega^2 L^2 / R of resistance and loses omega^2 L^3 / R^2 of
inductance, so dR = omega_c dL, and no causal network keeps L flat while R rises as the
square root of f, as eq. 4 does. Skin effect can take away no more than the track's internal
inductance, mu0 l / 8 pi, which is 0.069 nH for the first cut's 1,378.5 um. The subcircuit
therefore holds the current sheet and lets the resistance fall short of eq. 4. Ls is the current
sheet less the internal inductance, one branch carries the internal inductance, and its resistor
is fitted to eq. 4 plus eq. 5 of the track at 41 points from 0.1 to 20 GHz. Rs0 is the track's
DC resistance, and the underpass and the vias follow as fixed resistors. L is the current sheet
at DC and falls by at most the internal inductance as f rises. A second branch fitted the same
way lands on the same corner, so one is kept. The table is from
`pytest -s --runxfail tests/test_loss.py -k follows` on the first cut at 50 Ohm cm, whose
branch has its corner at 9.06 GHz:

| f (GHz) | R of eq. 4 + 5 (Ohm) | R of the ladder (Ohm) | L of the ladder against the current sheet |
|---|---|---|---|
| 0.10 | 3.962 | 3.438 | -0.00 % |
| 0.38 | 4.504 | 3.444 | -0.00 % |
| 1.41 | 5.684 | 3.531 | -0.07 % |
| 5.32 | 8.392 | 4.443 | -0.71 % |
| 10.31 | 10.886 | 5.652 | -1.56 % |
| 20.00 | 14.619 | 6.693 | -2.30 % |

The test that holds the ladder's resistance within 5 percent of eq. 4 stays in as a listed miss
(`cicala:tests:loss:ladder_resistance`), with the two that hold the port's Q to the hand value
from eq. 4. Eq. 4 is kept as a second reading of the resistance. The inductance bench of sign-off
holds the block with the spiral's resistance at eq. 4 and its reactance at the current sheet or the
Greenhouse sum (`doc/design.md`, Benches), and the fast model's slow spiral takes eq. 4 with the
Greenhouse sum (`doc/design.md`, Sizes). A two-dimensional solve of the current in the record's
2 um x 3 um track, made by the review of this ladder, gave 1.14 times the DC resistance at
5 GHz, where eq. 4 gives 2.57 times and the ladder 1.12 times (`doc/design_review.rst`, I3).

### Capacitance

Cs is the overlap of the underpass with the turns it crosses, under 2.8 um of oxide
(er = 4.1). Cox is the capacitance of the spiral to the Metal1 shield, split equally between
LA and LB. The turns are 2 um apart and 9.73 um above the shield, so the field under a gap
ends on the shield just as it does under the metal, and an edge that faces a neighbouring turn
has almost no fringe of its own. We therefore close the gaps between turns (the footprint) and
add a fringe only on its free edges, the outer and inner rims and the lead. The fringe per
edge is half of the edge term of Sakurai and Tamaru's line-over-plane fit,
C / eps = 1.15 w / h + 2.80 (t / h)^0.222, which is 39.1 aF/um at t/h = 3/9.73. The shield's
0.8 um slots are far narrower than its depth, so it is taken as a plane. For the first cut the
footprint is 9,116 um2 and its free edges 723 um, which gives 62.3 fF. Counting the fringe on
both edges of every track instead would give about 135 fF.

The gaps are closed by sizing the TopMetal2 out and back in by half a space and one step of the
5 nm grid. The diagonal sides lie on the grid, so some of their gaps come out a few nanometres
wider than the space, and before 188ee78 the sizing closed only gaps up to one nanometre over it.
Of 151 random spirals of the sizing's range that the generator drew (seed 1, a run outside the
tests at 188ee78), 39 then kept some diagonal gaps open and were read with the fringe of every
edge. The record of 7d27ecf was one of them: its spiral read 82.9 fF, against 37.2 fF at a
space 50 nm wider or narrower. That Cox also stood in the extracted netlist and at the slow
spiral's corner, where more capacitance at PK reads as more bandwidth, so that block was signed
off on a capacitance 30 percent over Magic's. `tests/test_model.py` holds four such spirals,
the record's among them, to the ring and rim sums of this section within 6 percent.

Magic does not agree. Extracted alone with the kit's technology, the first-cut cell gives
26.3 fF, and 89.4 fF without the fill-block layers (runs of `cicala.magic` on 2026-12-25). The
design page explains why, and the test that holds the model within 20 percent of Magic stays
in as a listed miss (`cicala:tests:model:magic_capacitance`).

### Without a shield

A spiral without a shield sees the substrate through 11.63 um of oxide. Each of Cox1 and
Cox2 then goes to a node of its own, which reaches SUB through Rsi and Csi in parallel. The
network is the spreading resistance of a disc of the footprint's area on the half-space,
R = rho / 4a, with the capacitance that shares its field, R C = rho eps_si, and each half of
the spiral takes 2R and C/2. rho is the RSBLK target and eps_si = 11.9 comes from the
cross-section in section 1.2 of the process specification. The same figure shows a 3.75 um
epitaxial layer of 20 Ohm cm on top, which we leave out because it is thin against the
footprint's radius of about 50 um. For a footprint of 8,960 um2 the network is 2.34 kOhm and
22.5 fF. Every element of the branch scales with shunt (Rsi as its conductance). The extracted
netlist cannot yet carry this branch as plain elements, so `cicala.pex` refuses a spiral
without a shield.

## Checks

The tests compare each kind of figure with a hand calculation at one point and with a second
simulation where ngspice can give one:

| Figure | Case | Hand or second value | Test |
|---|---|---|---|
| L, eq. 1 | n = 3, d_out 200 um, d_in 100 um | 2.0474, 1.7747 and 1.7683 nH (square, hexagon, octagon) | `test_current_sheet.py` |
| L of the drawn spiral | first cut | 2.4911 nH | `test_model.py` |
| R, eq. 4 | first cut, 5 GHz | 7.8032 Ohm of track | `test_loss.py` |
| R, eq. 5 | first cut, 5 GHz, 10 mOhm cm | 0.79545 Ohm | `test_loss.py` |
| Q | first cut, 2 GHz | 2 pi f L / R = 4.99 from eq. 4, within 10 percent (a listed miss, the ladder stays under eq. 4) | `test_model.py` |
| SRF | first cut | 1 / (2 pi sqrt(L (Cs + Cox/2))) = 17.71 GHz, within 8 percent | `test_model.py` |
| port impedance | first cut, 1 and 5 GHz, with and without shield | ngspice on the emitted subcircuit, within 1 percent | `test_model.py` |
| port impedance at temperature | first cut, 5 GHz, -40 and 85 C | ngspice's tc1 on the emitted subcircuit, within 1 percent | `test_model.py` |
| internal inductance | 1,378.5 um of track | mu0 l / 8 pi = 68.9 pH | `test_loss.py` |
| ladder at temperature | 1 Ohm at 4000 ppm/K, 0.5 Ohm at 2000 ppm/K, a 10 Ohm branch, -40 C | 1.365 Ohm and the branch at 7.32 Ohm | `test_loss.py` |
| metals' tc1 | the kit's process specification | 3800 ppm/K (TopMetal2), 3700 ppm/K (TopMetal1) | `test_kit.py` |
| substrate network | 8,960 um2 at 50 Ohm cm, eps 11.9 | 2340.6 Ohm and 22.51 fF | `test_model.py` |
| RSBLK and silicon eR | the kit's process specification | 37.5, 50 and 62.5 Ohm cm; 11.9 | `test_kit.py` |

`make check-model` runs the current-sheet and loss
tests, and three faults planted in the model's source (square and octagon rows swapped, the
fill factor inverted, the eddy term dropped) must each fail one named test there.

## The design's spiral

`make model` prints L, R, Q and the self-resonance of the spiral in `build/gds/tia.gds` and
draws them in `build/model/spiral_model.png`. For the record's spiral (8 turns, w = 2 um,
s = 2 um, d_out = 71.5 um, d_in = 11.5 um) it gave for the record of 37b4241: current-sheet L
2.236 nH, DC resistance 7.595 Ohm, Cs 0.41 fF, Cox 27.1 fF and a self-resonance of 28.8 GHz with
LB grounded. With Magic's 54.4 fF in place of Cox (the fast spiral) the resonance is 20.5 GHz,
over the 20 GHz budget of four times the bandwidth and the 17.5 GHz (3.5 times) that the sizing
holds. No row of sign-off holds either budget, and `tests/test_model.py` holds the model's own
resonance to the 20 GHz budget. The port's L rises toward the resonance, because Cox and Cs are
across it, while the ladder's own L falls from 2.236 nH at DC to 2.224 nH at 5 GHz.

| f (GHz) | L at the port (nH) | R at the port (Ohm) | Q | R of eq. 4 and 5 (Ohm) |
|---|---|---|---|---|
| 0.1 | 2.235 | 7.595 | 0.18 | 8.657 |
| 1 | 2.238 | 7.650 | 1.84 | 11.321 |
| 2 | 2.244 | 7.813 | 3.61 | 13.163 |
| 5 | 2.293 | 8.851 | 8.14 | 17.251 |
| 7 | 2.357 | 9.918 | 10.45 | 19.465 |
| 10 | 2.511 | 12.114 | 13.02 | 22.385 |
| 20 | 4.228 | 38.572 | 13.77 | 30.220 |

At -40 C the subcircuit has 5.944 Ohm at DC and 6.769 Ohm at 5 GHz, and at 85 C 9.024 and
9.661 Ohm, with its L at 5 GHz at 2.218 and 2.227 nH (`cicala.spiral.Ladder` for the record of
37b4241).

The Greenhouse sum over the same drawn spiral (`cicala.greenhouse.read_spiral` on
`build/gds/spiral.gds` after `make views` for the record of 37b4241) gives 2.158 nH, which is
4.48 percent under the current sheet at the turns and diameters read back from that GDS
(2.260 nH for 8.000 turns, d_out = 71.76 um and d_in = 11.76 um, so rho = 0.72). The Greenhouse
sweep (`doc/greenhouse.md`) holds every point at s = 5 um, where the two agree within 6 percent
except one hexagon. The record's spiral lies outside the sweep's 200 um and 5 um, and its own
test holds it within 6 percent (`tests/test_greenhouse.py`).

## Greenhouse check

`cicala.greenhouse` checks the current sheet by an independent method on the generator's own
GDS. It reads TopMetal2 and TopMetal1 inside the IND marker back with klayout.db, and pairs
every edge with the antiparallel edge that faces it across metal at the track width (within
2 mrad, since the grid tilts long edges). Each pair gives one centre-line segment, whose ends
are the midpoints of the paired edges' ends, so corners and the L-shaped lead land exactly on
the crossings of the centre lines. The segments are chained from the LA lead inward, and the
winding is cut where it passes nearest to the centre of the TopVia2 array.

The sum follows section 2.2 of the spiral-inductor thesis. Each segment has the
self-inductance of eq. 2.2.1. Parallel pairs take the exact Neumann integral of two parallel
filaments of any length and offset, at the geometric mean distance of eq. 2.2.4. Pairs at any
other angle take the double antiderivative of the Neumann integral for two coplanar lines,
which for filaments that meet at a corner is Grover's formula. Perpendicular pairs give zero.
Every filament is taken as coplanar, so the 2.8 um between TopMetal2 and TopMetal1 is left
out. Only the winding, from the end of the LA lead to the vias, is compared. The lead and the
underpass are listed beside it.

The current sheet is evaluated at what the GDS holds, not at the sweep's nominal point. The
turns are the clockwise angle that the centre line sweeps around the marker's centre over
2 pi. d_avg is twice the centre line's distance from the centre, averaged over that angle.
d_out - d_in is 2 (n w + (n - 1) s) with w and the pitch read from the segments.

`make greenhouse` runs the sweep of 72 points (2 to 5 turns, rho from 0.3 to 0.8, octagon,
hexagon and square, at d_out = 200 um and s = 5 um) on two workers and writes
`doc/greenhouse.md`. A test runs the same sweep and requires the committed table to equal
its output, so the table is always that of the current source. The tests also hold one
square loop against a hand sum in the thesis's units, parallel pairs against eq. 2.2.2 and
2.2.3, and the inclined, touching, crossing and 60 degree pairs against a numerical Neumann
integral from scipy.

## Speed

`make benchmark` times the model on the record's spiral. The figures here are from a4cf4bb
(2026-12-25), on the spiral of the record of that time (4 turns, w = 4 um, s = 2 um,
d_out = 120 um), not the current one. One evaluation (the current-sheet L and R at 5 GHz, what
the optimiser asks of a candidate) took a median of 0.024 ms over 2,000 calls, and one
subcircuit emission (the ladder fit, the capacitances, the resonance and the text) a median of
8.4 ms over 50, against targets of 1 ms and 50 ms. They have not been rerun on the current
record, because `scripts/benchmark_spiral.py` stops at the emission at a9a6dc7. The emission
now needs the Greenhouse and Magic readings of the drawn spiral, and the script gives it
neither.

`make benchmark` also times the Greenhouse check. On 2026-12-25 one sweep point (octagon, 5
turns, rho = 0.3, drawn, written, read back and summed) took a median of 0.015 s over 20 runs,
the sum of its 41 segments alone 4.1 ms, and the whole sweep of 72 points on two workers 1.0 s,
against targets of 3 s and 2 minutes.
