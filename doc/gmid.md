# gm/ID tables

The optimiser sizes the core, the post-stage and their capacitances from tables of
sg13_lv_nmos and sg13_lv_pmos, swept with ngspice on the kit's own models. `cicala.gmid`
builds them in two sets. `make gmid` is the reference set of both devices at every corner
and temperature, in `build/gmid/`. `make tables` holds only what a sizing reads, in
`build/tables/`. Both write one NumPy file a device, corner and temperature, for example
`build/tables/sg13_lv_nmos_mos_tt_27C.npz`.

## What a table holds

Every quantity is an array over finger width, L, VDS and VGS, and is given per unit of gate
width where that makes sense:

| Quantity | Key | Unit | How it is found |
|---|---|---|---|
| drain current per width | `id_w` | A/m | the operating point |
| gm/ID | `gm_id` | 1/V | gm from the gate-driven AC solve, over ID |
| intrinsic gain | `gm_gds` | | gds from the drain-driven AC solve |
| transit frequency | `ft` | Hz | gm / (2 pi Cgg) |
| gate capacitance per width | `cgg_w` | F/m | Im(Ygg) / omega, gate driven |
| gate-drain capacitance per width | `cgd_w` | F/m | -Im(Ygd) / omega, drain driven |
| drain capacitance per width | `cdd_w` | F/m | Im(Ydd) / omega, drain driven |
| channel-noise factor | `gamma` | | S_id / (4 k T gm), S_id from the noise analysis |
| saturation voltage | `vdss` | V | PSP's `vdss` at the operating point (the magnitude for the pmos) |

The capacitances come from the terminal currents of a small-signal AC solve at 10 MHz, far
below fT, so they include the overlap, fringe and junction parts that PSP's operating-point
capacitances leave out. For one 2 um finger at L = 0.13 um, VGS = 0.75 V and VDS = 0.6 V,
PSP's operating point gives a `cgg` of 0.60 fF (a one-device run printing
`@n.x1.nsg13_lv_nmos[cgg]`), while the AC solve gives 2.58 fF (the Cgg check below). S_id is
each device's own drain noise at 1 GHz, which is well above the flicker corner. It includes
the noise of the model's access resistances, because a designer sees that as drain noise too.

`vdss` is read from PSP's operating-point output `@n.xN.nsg13_lv_nmos[vdss]` (and
`@n.xN.nsg13_lv_pmos[vdss]`). The deck saves these vectors before the operating point, so
they land in `op.raw`, and drops them again before the AC solves.

The header of each file gives the device, corner, temperature, the axes that were built and
the units. It also gives the kit as its changelog heading and the first 16 hex digits of the
SHA-256 of `cornerMOSlv.lib`, so a table built on another model release does not pass for
this one.

## How a device is described

Every point of a table is one single-finger instance, written the way Magic's extraction of
our layout writes an inner finger:

```
X0 d g 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u ng=1 pre_layout=0
```

Sign-off simulates the extracted netlist, which holds one instance per finger with
`pre_layout=0` and the drawn source and drain areas and perimeters. The sizing must predict
that netlist, not the schematic, so the tables use the same description. Each side of an
inner finger owns 0.19 um of diffusion, half of the 0.38 um between two gates, so
ad = as = 0.19 um x W and pd = ps = W + 0.38 um for every finger width. We checked this in
the kit's nmos and pmos PCells, drawn through KLayout with three fingers of 1, 2 and 4 um.
The gap between gates is 0.38 um and each end of the row has 0.34 um at every one of these
widths (`test_pcell_inner_diffusion_is_the_tables`). The 0.38 um is contact to gate, contact
and contact to gate (0.11, 0.16 and 0.11 um) and does not depend on W above 0.30 um. The
row's two end fingers carry 0.34 um on their outer side (0.68p and 4.68u at 2 um in our
extraction). The tables leave them out, which affects only the drain and source junctions
of two fingers of a row.

The description matters for the capacitances. The kit's model divides its outer fringe
capacitance by `ng` and shortens the overlap and charge lengths when `pre_layout=0`, so the
schematic's one multi-finger instance, the old tables' instance and the extracted fingers
give different Cgd and Cgg. At sg13_lv_nmos, mos_tt, 27 C, L = 0.13 um, VGS = 0.75 V,
VDS = 0.6 V and 2 um fingers, one AC run at 10 MHz each gives
(`pytest -s tests/test_gmid.py -k three_descriptions`):

| Description | Instance | Cgd/W (fF/um) | Cgg/W (fF/um) | Cgd factor | Cgg factor |
|---|---|---|---|---|---|
| schematic | `w=60u l=0.13u ng=30` | 0.4329 | 1.3245 | 1.142 | 0.973 |
| old tables | `w=10u l=0.13u ng=5` | 0.4660 | 1.3909 | 1.061 | 0.927 |
| extracted finger | `w=2u ng=1 pre_layout=0`, with ad, as, pd and ps | 0.4944 | 1.2887 | 1 | 1 |

The factors are what a table swept in that description would need to be multiplied by to
give the extracted layout's value. These runs do not reproduce the figures of 0.388, 0.421
and 0.463 fF/um for Cgd that were quoted for the same three descriptions. The pmos moves
further: at VGS = -0.75 V and VDS = -0.6 V its Cgg/W is 1.289 fF/um in the old tables'
description and 0.927 fF/um as an extracted finger (the same kind of one-device AC run).
ID/W, gm/gds and gamma in the typical-corner table below equal those of the old tables to
the digits given, so the description moves only the charges.

## How they are swept

| Axis | Values |
|---|---|
| corner | mos_tt, mos_ss, mos_ff, mos_sf, mos_fs of `cornerMOSlv.lib` |
| temperature | -40, 27, 85 C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5 um |
| VGS | 0 to 1.2 V in 10 mV steps (the magnitude for the pmos) |
| VDS | 0.1 to 1.2 V in 0.1 V steps (the magnitude for the pmos) |
| VSB | 0 |
| finger width | 1, 2 and 4 um, one finger an instance |

ngspice's time grows faster than the number of instances in a deck (126 s for 7,260, 6.5 s
for 1,452 and 2.5 s for 726), so one run covers one device, corner, temperature, finger
width and L over six VDS points, which is 726 instances. The instances share no node, so one
operating point, one AC solve with every gate driven, one with every drain driven, and one
noise analysis give all points at once. For the noise, a chain of CCVS elements adds up all
drain currents into one output, and ngspice's per-device noise report splits the output back
into each device's own S_id. Each run has its own folder under `build/gmid/runs/` or
`build/tables/runs/`, with the kit's `.spiceinit` copied beside the deck (one thread). The
deck is a plain control script (`run.sp`) that can be rerun by hand in that folder with
`PDK=ihp-sg13g2 ngspice -b run.sp`. A pool runs one folder a worker, and the runs of one
device, corner and temperature are stitched into one table, which must cover every curve
exactly once. `cicala.gmid.read_raw` reads ngspice's binary raw files directly, and a file
that is cut short or garbled is an error.

## The two builds

| Target | Command | What | Runs | Time |
|---|---|---|---|---|
| `make gmid` | `python -m cicala.gmid build/gmid` | both devices, 5 corners, 3 temperatures, every L and finger width, 30 tables | 900 | 698 s on 3 workers |
| `make tables` | `python -m cicala.gmid build/tables --for designs/tia150.toml --workers 2` | sg13_lv_nmos at the cube's 15 (process, temperature) pairs, the design's finger widths and L, 15 tables | 270 | 430 s on 2 workers |

The times are the wall-clock times of one `make gmid GMID_WORKERS=3` and one build of the
sizing set with two workers under `/usr/bin/time`. The sizing set follows the design file.
Its `corner_set` names the corner set, and the distinct pairs of cornerMOSlv section
(`mos_<process>`) and temperature are taken from its members and from the points of its
`[cube]` table, which hold all 15 pairs. The design's `[range]` gives the finger widths and
lengths, and the tables hold only those lengths. `make tables` uses two workers unless
`TABLES_WORKERS` says otherwise, and does nothing while its stamp `build/tables/.stamp` is
newer than `cicala/gmid.py`, the corner set code (which reads the cube too), the design, the corner set and the
kit's `cornerMOSlv.lib`. `make gmid` uses the cores that the process may use, or
`GMID_WORKERS`.

## Reading a table

`cicala.gmid.load(path, device=None)` returns a `Table`. It checks every header key, axis
and quantity (`vdss` included), the shape of each array against the axes, that the device
and corner are known, that the header agrees with the file name, and, when `device` is
given, that the table holds that device. A missing, garbled or incomplete file raises
`GmidError`.

| Call | Returns |
|---|---|
| `table.lookup(quantity, L, vds_v, finger_width, vgs_v=...)` | one value, linear between the two nearest VDS points and the two nearest VGS points |
| `table.lookup(quantity, L, vds_v, finger_width, gm_id=...)` | one value at a gm/ID on the falling side of the curve at that VDS |
| `table.lookup_many(quantity, L, finger_width, vds_v, vgs_v)` | an array of the shape of the two equal-shaped arrays, bilinear in (VDS, VGS) |
| `table.curve(quantity, L, vds_v, finger_width)` | the quantity over the VGS axis at one VDS |

The gm/ID lookup uses the falling side of the curve, from its peak (weak inversion) towards
strong inversion, where each gm/ID has one VGS. L and finger width must be on the table's
axes. A VDS, VGS or gm/ID outside the table is an error, never a clamped value or a zero, so
VDS = 0.05 V or 1.25 V fails, and `lookup_many` fails if any one point is outside.

## The typical corner

`doc/gmid_typical.csv` lists every VGS at mos_tt, 27 C and L = 0.13 um for both devices and
every finger width, at VDS = 0.3, 0.6 and 0.9 V only, so it stays near 220 kB.
`doc/gmid_typical.png` plots gm/ID against ID/W and fT against gm/ID at VDS = 0.6 V with
2 um fingers. Both are written by `make gmid`, and a test requires the committed CSV to
equal a fresh sweep at the points that it holds.

At VDS = 0.6 V with 2 um fingers (read from `build/gmid` after `make gmid` with
`Table.lookup(..., gm_id=...)`):

| Device | gm/ID (1/V) | ID/W (A/m) | fT (GHz) | Cgg/W (fF/um) | Cgd/W (fF/um) | gm/gds | gamma | VDS,sat (V) |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 5 | 114 | 68.7 | 1.32 | 0.50 | 15.1 | 0.95 | 0.316 |
| sg13_lv_nmos | 10 | 21.7 | 28.2 | 1.22 | 0.48 | 17.9 | 0.85 | 0.188 |
| sg13_lv_nmos | 15 | 5.62 | 11.8 | 1.14 | 0.48 | 16.3 | 0.83 | 0.143 |
| sg13_lv_nmos | 20 | 2.06 | 6.1 | 1.08 | 0.47 | 17.4 | 0.74 | 0.131 |
| sg13_lv_pmos | 5 | 46.9 | 40.0 | 0.93 | 0.36 | 11.7 | 1.71 | 0.330 |
| sg13_lv_pmos | 10 | 10.4 | 18.5 | 0.89 | 0.34 | 16.8 | 1.42 | 0.200 |
| sg13_lv_pmos | 15 | 3.45 | 9.6 | 0.86 | 0.34 | 19.5 | 1.30 | 0.158 |
| sg13_lv_pmos | 20 | 1.24 | 4.8 | 0.82 | 0.34 | 22.0 | 1.20 | 0.139 |

Across the corners at 27 C (the same reading), sg13_lv_nmos at L = 0.13 um, VDS = 0.6 V,
2 um fingers and gm/ID = 15 gives:

| Corner | ID/W (A/m) | fT (GHz) | Cgg/W (fF/um) |
|---|---|---|---|
| mos_tt | 5.62 | 11.76 | 1.139 |
| mos_ss | 6.27 | 13.18 | 1.135 |
| mos_ff | 5.69 | 11.70 | 1.158 |
| mos_sf | 5.94 | 12.45 | 1.137 |
| mos_fs | 5.65 | 11.73 | 1.149 |

At a fixed gm/ID the corners move fT by about 12 percent, and temperature moves it further
(10.54 GHz at mos_ss and 85 C, 14.01 GHz at mos_ff and -40 C).

Finger width matters for the nmos. At VGS = 0.75 V its ID/W is 63.3, 70.5 and 78.7 A/m with
1, 2 and 4 um fingers, so 24 percent apart. The pmos moves by about 1 percent (37.7, 38.1
and 38.0 A/m). The design record, the schematic and the layout therefore all carry the
finger width and count.

## Checks

Each kind of figure is held against a second simulation at one point, an sg13_lv_nmos
finger of 2 um written as the extraction writes it, at mos_tt, 27 C and L = 0.13 um. The
tests are in `tests/test_gmid.py` and build the typical corner at L = 0.13 um for both
devices, every finger width and all twelve VDS points. The figures below are printed by
`pytest -s tests/test_gmid.py`:

| Figure | Bias (VDS, VGS) | Second value | Table | Second |
|---|---|---|---|---|
| ID | 0.65 V, 0.705 V (between points of both axes) | the operating point of one device | 105.932 uA | 105.931 uA |
| gm | 0.65 V, 0.705 V | PSP's `gm` at that operating point | 0.7637 mS | 0.7635 mS |
| VDS,sat | 0.6 V, 0.75 V | PSP's `vdss` | 0.2684 V | 0.2684 V |
| Cgd | 0.6 V, 0.75 V | a one-device AC sweep, drain driven, read at 1 MHz | 0.9888 fF | 0.9888 fF |
| Cgg | 0.6 V, 0.75 V | a one-device AC sweep, gate driven, read at 1 MHz | 2.5775 fF | 2.5775 fF |
| fT | 0.6 V, 0.75 V | PSP's `fug` | 55.30 GHz | 55.30 GHz |
| gm | 0.6 V, 0.75 V | the difference of ID/W over VGS +- 10 mV | 447.797 S/m | 447.765 S/m |
| gamma | 0.6 V, 0.75 V | a one-device noise run through a CCVS | 0.8850 | 0.8850 |

The tests also check the following:

- `lookup_many` equals `lookup` at points on and between the axes, and fails when one point
  at either end of the array is outside the VDS or VGS axis.
- A VDS of 0.05 or 1.25 V, a VGS or gm/ID outside the table, and an L or finger width off the
  axes are errors.
- An unknown corner, the made-up kit name nokit, a missing corner library, a missing table,
  a table that is not an npz or is cut short, one without `vdss` or with an array of the
  wrong shape, and one that holds another device than asked for or than its name says are
  errors, and so is a garbled, truncated or missing raw file.
- The pmos currents have the right signs. Current leaves the drain, while gm, gds, every
  capacitance, S_id and VDS,sat are positive.
- The falling branch starts at the greatest gm/ID whichever end of the curve it lies on.
- The sizing set of `designs/tia150.toml` is 126 runs of 726 instances over the 7 pairs.
- M1 and M3 have the same finger width and count in the record, the schematic and the
  drawn PCells.

The whole file takes about 20 s on two workers.

## Speed

`make benchmark` runs `scripts/benchmark_gmid.py`, which times one run of 726 instances and
the sizing set on two workers, and times the reference set only with `--reference`. One run
took a median of 2.48 s over 3 (worst 2.78 s), and the sizing set took 159 s against a
target of 180 s. We timed one run's deck by hand with its control block cut short after
each step. More than half of the run is ngspice reading the netlist (1.27 s of 2.17 s),
because each instance of the kit's subcircuit includes its parameter library again. The
operating point takes about 0.07 s, the 1,452 `alter` commands about 0.25 s, each AC solve
about 0.13 s and the noise analysis about 0.2 s.
