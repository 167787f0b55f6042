# cicala

cicala (Compact Inductor and Cascade Amplifier Layout Assistant) sizes inductively peaked
transimpedance amplifiers on IHP SG13G2 1.2 V CMOS, draws them and signs them off. Its first
block is `tia`, the front end of an optical receiver for a 150 fF photodiode: a
common-source shunt-feedback TIA (core NMOS M1, rppd load RL, rppd feedback RF) followed by a
common-source post-stage (M3 into RD), whose load is peaked by an octagonal TopMetal2 spiral
over a slotted Metal1 ground shield.

| Port | Direction | Description |
|---|---|---|
| IN | input | photodiode current; the DC level is the VGS of M1. The specification's figures hold with no average photocurrent, because the block has no DC restore, and with the 150 fF as all the capacitance at IN, a pad's and the wiring's included |
| OUT | output | voltage output, drain of M3, into 100 fF |
| VDD | supply | 1.2 V, decoupled to VSS next to the block, which holds no decoupling of its own; the figures are taken with a stiff supply. VDD is also the LA end of the spiral |
| VSS | ground | substrate, shield and every source |

cicala sizes the block itself. The inputs (`designs/tia150.toml`: photodiode and load
capacitance, bandwidth target, the range of every size, guard bands, seed, the trials of each
turn count's study and the evaluations of each descent) go to a least-area optimiser over a fast
model of the circuit, and its best candidates are drawn,
extracted and simulated at every corner and crossing before one is kept in the design record
`designs/tia150.sized.toml`. The schematics in `cells/` and every layout are generated from
that record, so a change of size is a rebuild, never a redraw. The kit has no spiral-inductor model that we rely on, so cicala carries its
own, and it computes the values that the kit's LVS deck reads from the drawn spiral
(w, s, d, nr_r) for the schematic's `inductor2` instance.

## Use

```
make size            # the main command: size the default design, write its record and doc/sizing.md
make setup views     # the .venv, the schematics, the GDS and the spiral model of the record in build/
make pex             # Magic's extraction of tia_core and the composed netlist build/pex/tia.spice
make test            # the test command: pytest, the views, pex, then signoff run signoff/tia.toml
```

`make size` builds the tables that it reads, runs the optimiser (`cicala.optimise`: one optuna
study for each turn count, whose first trial is a hand design of that turn count from the gm/ID
tables (`cicala.hand`), and then a deterministic descent of the spiral's d_out from each study's
best trial, on four workers, with a progress line every 250 trials), draws, extracts and simulates
its best five candidates under
`build/size/` with 40 mismatch samples at six cases, and writes `designs/tia150.sized.toml`,
`doc/sizing.md` and the measured rooms for mismatch, `designs/tia150.rooms.toml`. `make size
DESIGN=tia300` sizes the second configuration, a 300 fF photodiode with the same load and limits,
into `designs/tia300.sized.toml` and `doc/sizing_tia300.md`; that design is simulated after
extraction at every corner and crossing but is not signed off as a block. `python -m
cicala.optimise designs/tia150.toml --bandwidth 7` sizes for another bandwidth target, and `make
tradeoff` sizes both photodiodes at 5, 6, 7 and 8 GHz and writes the least area at each target
to `doc/tradeoff.md` (about 28 minutes on four cores). After a new record, `make schematics`
refreshes the committed schematics.

`make schematics` copies rebuilt schematics and the spiral model into `cells/` and `models/`
after a change of the record. `make model` prints L, R, Q and the self-resonance of the drawn
spiral against frequency and plots them in `build/model/`, `make check-model` runs the spiral
model's own tests, and `make benchmark` times the model, the Greenhouse check, the tables and the
fast model, and runs the whole sizing with five fixed seeds on four cores, writing their kept areas
and times into the seed-spread section of `doc/sizing.md` (about an hour).
`python -m cicala.shunt_estimate designs/shunt_estimate.toml` fits again the estimate of Magic's
spiral capacitance that the optimiser's studies take.
`make rules` runs the own layout rules (ground shield, LU.b, wide-line spacing) on `tia` and the
range's corner spirals and writes one report a layout to `build/rules/`; CI runs it.
`make greenhouse` draws the 72 points of the Greenhouse sweep, reads each back from its GDS,
sums it by the Greenhouse method and writes `doc/greenhouse.md`. `make spirals` draws nine
corners of the spiral generator's range as standalone cells and runs the kit's DRC and LVS
on them (`signoff/spirals.toml`). `doc/model.md` explains the model and the Greenhouse check.
`make gmid` sweeps the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every corner of
cornerMOSlv and three temperatures into `build/gmid/`, with capacitances from AC solves;
`doc/gmid.md` explains them. `make tables` builds only the tables that a sizing reads (the
nmos at the 15 process and temperature pairs of the cube of the corner ranges, and the finger
widths and lengths of `designs/tia150.toml`) into `build/tables/`, in about 7 minutes on two cores.
`python -m cicala.fastmodel designs/tia150.sized.toml` prints the fast model's figures of a
design at all 17 members of the corner set (`designs/corners.toml`: the specification's three
corners and fourteen crossings of their ranges), and `--spiral slow` or `--spiral fast` puts
every member at one of the spiral's second readings. `make crossings` runs the ac, noise and op
benches once at every member on the extracted netlist and writes `doc/crossings.md`;
`make fastmodel` holds the fast model against those runs in `doc/fastmodel.md`, and
`make wiring` refits the fast model's wiring capacitance to a new extraction.
`make cube` runs the fast model of the record at all 135 points of the cube of the corner
ranges (`[cube]` in `designs/corners.toml`), at each of the spiral's three readings, and writes
the worst point of each row to `doc/cube.md`. The benches are in `benches/`; `signoff sim signoff/tia.toml ac
--corner ss_hot` runs one of them on the extracted netlist while designing, and
`python -m cicala.bench DECK NETLIST FOLDER` runs one on any netlist of `tia` at tt.
`bash .ci/run` installs what the project uses (Debian packages, and the pinned Python
packages in `.venv`) and runs `make test`.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and that is installed
on the machine (`signoff help`). The specification is `signoff/tia.limits.toml`, a copy of
the locked file, and `signoff/tia.toml` configures the run. Only SIGNOFF PASS, the last line
of `signoff run signoff/tia.toml`, is signed off. Everything that is not met or not built yet
stands in `signoff/pending`, one row each with its reason, and CI prints that list.

## Packages

Python 3.11 with numpy, scipy, sympy, optuna, spicelib, klayout, gdstk, laygo2, pypdf,
matplotlib and pytest, pinned in `requirements.txt`. Every named package is served at the pinned version;
numpy is 2.4.6, the newest release that runs on Python 3.11. The tools ngspice 45, Magic,
netgen and KLayout, and the kit under `PDK_ROOT` (ihp-sg13g2), are taken from the machine.

## Status

`signoff run signoff/tia.toml` ends in SIGNOFF OPEN on the record that `make size` wrote: every
check passes but one fault, the removal of the spiral's innermost turn, which no row catches and
which stands in `signoff/pending`. DRC and LVS of `tia_core` and `tia` pass, and every
row of the specification holds on the extracted netlist at tt, ss_hot, ff_cold, ss_hot_bcs and
ff_hot, at the slow spiral (Greenhouse inductance) at ss_hot and at the fast spiral (Magic's
capacitance) at ff_cold, at 1.14 V where the transimpedance and bandwidth are least and at
1.26 V where the supply current is greatest, with 40 mismatch samples at tt, ss_hot, ff_cold, the
slow spiral and both 1.14 V cases. The inductance bench holds the peaking at ff_cold, with the
spiral's reactance at the current sheet and at the Greenhouse sum and with Magic's capacitance, at
1.2 V and 1.26 V, and the bandwidth with eq. 4's resistance at ss_hot, whatever the model's ladder
gives in band. Seven of the eight faults are caught. The block measures 9,262 um2
(`doc/design.md`). The spiral model holds the current sheet's inductance in band and carries the
kit's temperature coefficients of the metals, so its resistance stays under eq. 4 in band, a listed
miss whose second reading the inductance bench holds (`doc/model.md`). `make crossings` runs the
corner set on the extracted netlist (`doc/crossings.md`) and `make cube` the fast model over the
whole cube (`doc/cube.md`). The optimiser holds all 17 members of the corner set at each of
the spiral's three readings, the room for mismatch that the last candidates' samples measured,
and every point of the cube, with a fast model whose errors against extracted runs are in
`doc/fastmodel.md`. It runs one study for each turn count, each starting from a hand design, and
then a deterministic descent of d_out from each study's best trial (`doc/sizing.md`). The five
fixed seeds of the benchmark's whole sizings (`scripts/benchmark_sizing.py`, the last step of
`make benchmark`) all kept 9,044 um2 at 188ee78, with the spiral model of that time, and have not
been run with the present one. A whole sizing takes 757 s on four cores, over the 600 s budget, a
listed miss. `make size DESIGN=tia300` and `make tradeoff` have not been run with this search;
before it they found no feasible design for 300 fF and met only 5 GHz for 150 fF, each a listed
miss (`doc/design.md`). The record's spiral resonates at 20.5 GHz with Magic's capacitance, over
the plan's 20 GHz budget. The spiral is drawn without jogs, and the same generator draws nine
corners of its range, which pass the kit's DRC and LVS in CI. The spiral model carries the current
sheet for the square, hexagon and octagon and the general polygon, the skin and eddy loss in an R-L
ladder, and the substrate network for a spiral without a shield. The Greenhouse check compares
the current sheet with an independent sum over the generator's own GDS at all 72 sweep points,
and six of them differ by more than 6 percent (`doc/greenhouse.md`). `make rules` measures the ground shield, LU.b and the wide-line spacing on `tia` and the nine
corner spirals, and every rule holds (`doc/rules.md`). The views are not built yet. Each of those, and each listed
miss, stands in `signoff/pending`.
`doc/design.md` describes the block and its figures, `doc/sizing.md` its sizing, `doc/tradeoff.md` the area
against the bandwidth target, `doc/model.md` the spiral model, and
`doc/design_review.rst` the review of the plan.
