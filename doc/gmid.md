# gm/ID tables

The optimiser sizes the core, the post-stage and their capacitances from tables of
sg13_lv_nmos and sg13_lv_pmos, swept with ngspice on the kit's own models. `cicala.gmid`
builds them, and `make gmid` writes one NumPy file a device, corner and temperature into
`build/gmid/`, for example `build/gmid/sg13_lv_nmos_mos_tt_27C.npz`.

## What a table holds

Every quantity is an array over finger width, L, VDS and VGS, and is given per unit of total
gate width where that makes sense:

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

The capacitances come from the terminal currents of a small-signal AC solve at 10 MHz, far
below fT, so they include the overlap and junction parts that PSP's operating-point
capacitances leave out. For 5 fingers of 2 um at L = 0.13 um, VGS = 0.75 V and VDS = 0.6 V,
PSP's operating point reports a Cgg of 4.59 fF, while the AC solve gives 13.91 fF (one-device
runs on 2026-12-25). S_id is each device's own drain noise at
1 GHz, which is well above the flicker corner. It includes the noise of the model's
access resistances, because a designer sees that as drain noise too.

The header of each file gives the device, corner, temperature and axes. It also gives the
kit as its changelog heading and the first 16 hex digits of the SHA-256 of
`cornerMOSlv.lib`, so a table built on another model release does not pass for this one.

## How they are swept

| Axis | Values |
|---|---|
| corner | mos_tt, mos_ss, mos_ff, mos_sf, mos_fs of `cornerMOSlv.lib` |
| temperature | -40, 27, 85 C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5 um |
| VGS | 0 to 1.2 V in 10 mV steps (the magnitude for the pmos) |
| VDS | 0.3, 0.6, 0.9 V (the magnitude for the pmos) |
| VSB | 0 |
| finger width | 1, 2 and 4 um: 10 fingers of 1 um, 5 of 2 um and 3 of 4 um |

Ten micrometres cannot be split into 4 um fingers, so those devices are 12 um wide. Every
quantity is per width, so the tables still line up.

One ngspice run covers one device, corner, temperature and finger width. Its deck holds one
instance for each of the 1,815 points of L, VDS and VGS. The instances share no node, so one
operating point, one AC solve with every gate driven, one with every drain driven, and one
noise analysis give all points at once. For the noise, a chain of CCVS elements adds up all
drain currents into one output, and ngspice's per-device noise report splits the output
back into each device's own S_id. Each run has its own folder under `build/gmid/runs/`, with
the kit's `.spiceinit` copied beside the deck (one thread). The deck is a plain control
script (`run.sp`) that can be rerun by hand in that folder with
`PDK=ihp-sg13g2 ngspice -b run.sp`. A pool runs one folder per core that the process may use.
`cicala.gmid.read_raw` reads ngspice's binary raw files directly, and a file that is cut
short or garbled is an error.

## Reading a table

`cicala.gmid.load(path)` returns a `Table`. `table.lookup(quantity, L, VDS, finger_width,
vgs_v=...)` interpolates in VGS, and `lookup(..., gm_id=...)` interpolates in gm/ID. The
gm/ID lookup uses the falling side of the curve, from its peak (weak inversion) towards
strong inversion, where each gm/ID has one VGS. L, VDS and finger width must be on the
table's axes. A VGS or gm/ID outside the table is an error, never a clamped value.

## The typical corner

`doc/gmid_typical.csv` lists every VGS at mos_tt, 27 C and L = 0.13 um for both devices,
every finger width and VDS. `doc/gmid_typical.png` plots gm/ID against ID/W and fT against
gm/ID at VDS = 0.6 V with 2 um fingers. Both are written by `make gmid`, and a test requires
the committed CSV to equal a fresh sweep.

At VDS = 0.6 V with 2 um fingers (`python -m cicala.gmid build/gmid_tt --corners mos_tt
--temperatures 27`, 2026-12-25):

| Device | gm/ID (1/V) | ID/W (A/m) | fT (GHz) | Cgg/W (fF/um) | Cgd/W (fF/um) | gm/gds | gamma |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 5 | 114 | 63.1 | 1.44 | 0.48 | 15.1 | 0.95 |
| sg13_lv_nmos | 10 | 21.7 | 26.7 | 1.29 | 0.45 | 17.9 | 0.85 |
| sg13_lv_nmos | 15 | 5.62 | 11.5 | 1.16 | 0.44 | 16.3 | 0.83 |
| sg13_lv_nmos | 20 | 2.06 | 6.1 | 1.07 | 0.44 | 17.4 | 0.74 |
| sg13_lv_pmos | 5 | 46.9 | 28.7 | 1.30 | 0.41 | 11.7 | 1.71 |
| sg13_lv_pmos | 10 | 10.4 | 13.6 | 1.22 | 0.39 | 16.8 | 1.42 |
| sg13_lv_pmos | 15 | 3.45 | 7.2 | 1.15 | 0.38 | 19.5 | 1.30 |
| sg13_lv_pmos | 20 | 1.24 | 3.7 | 1.07 | 0.38 | 22.0 | 1.20 |

Across the corners at 27 C (`make gmid` on 2026-12-25), sg13_lv_nmos at L = 0.13 um,
VDS = 0.6 V, 2 um fingers and gm/ID = 15 gives:

| Corner | ID/W (A/m) | fT (GHz) | Cgg/W (fF/um) |
|---|---|---|---|
| mos_tt | 5.62 | 11.53 | 1.163 |
| mos_ss | 6.27 | 12.91 | 1.158 |
| mos_ff | 5.69 | 11.38 | 1.191 |
| mos_sf | 5.94 | 12.20 | 1.160 |
| mos_fs | 5.66 | 11.45 | 1.177 |

At a fixed gm/ID the corners move fT by about 12 percent, and temperature moves it further
(10.52 GHz at mos_ss and 85 C, 13.35 GHz at mos_ff and -40 C).

Finger width matters for the nmos. At VGS = 0.75 V its ID/W is 63.3, 70.5 and 78.7 A/m with
1, 2 and 4 um fingers, so 24 percent apart. The pmos moves by about 1 percent. The design
record, the schematic and the layout therefore all carry the finger width and count.

## Checks

Each kind of figure is held against a second simulation at one point. The point is sg13_lv_nmos,
mos_tt, 27 C, L = 0.13 um, VDS = 0.6 V, VGS = 0.75 V, 5 fingers of 2 um. The tests are in
`tests/test_gmid.py`:

| Figure | Second value | Found |
|---|---|---|
| Cgg | a separate one-device AC sweep, read at 1 MHz | 13.909 fF in both |
| fT | PSP's own `fug` at the operating point | 51.24 GHz in both |
| gm | the difference of ID/W over VGS +- 10 mV | 447.80 against 447.77 S/m |
| gamma | a separate one-device noise run through a CCVS | 0.8850 in both |

The tests also check the following:

- The pmos currents have the right signs. Current leaves the drain, while gm, gds, every
  capacitance and S_id are positive.
- The falling branch starts at the greatest gm/ID whichever end of the curve it lies on.
- A lookup outside the table is an error, and so is an L off the axis.
- A missing corner library, an unknown corner and the made-up kit name nokit are errors,
  and so is a garbled, truncated or missing raw file.
- M1 and M3 have the same finger width and count in the record, the schematic and the
  drawn PCells.

## Speed

`make benchmark` times the sweep with `scripts/benchmark_gmid.py`. On 2026-12-25, one
121-point solve (the operating point, both AC solves and the noise of one L and VDS, in one
ngspice run with its start-up) took a median of 0.41 s over 5 runs, with the worst at 0.53 s,
against a target of 0.5 s. The whole table (90 runs, 30 files) took 431 s on two workers,
which misses the target of 240 s, and 122 s for `make gmid` on the machine's eight cores.
Each run spends about a third of its time reading the kit's subcircuit once per instance,
because the subcircuit includes its parameter library, and most of the rest in the two AC
solves and the noise analysis of the PSP devices. The miss stands in `signoff/pending`.
