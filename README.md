# Licta

Licta is a 10 uA self-biased current reference, delivered as hard IP on IHP
SG13G2. It biases the on-chip IDDQ and IDDX supply-current monitors of a
mixed-signal chip through four 10 uA output legs and tells the tester through
its ready pin when the legs have settled. The core is the VBE/R1 cell of "The
Application of IDDX Test Strategies in Analogue and Mixed Signal ICs" (section
3, Fig. 1), carried to the kit's sg13_hv devices. A diode-connected npn13G2
sets VBE across R1, a string of rhigh and rppd units whose share of rhigh
(78% by resistance) is set from the kit's temperature coefficients and the
measured VBE slope, so R1 partly tracks VBE. A static start-up kick is
released by a sense copy of the core current. ready is gated by that release,
by a current comparator whose copies run through the leg cascodes, by a
supply monitor on the core's own headroom and by an RC delay. Licta runs from
3.0 to 3.6 V and from -40 to 125 C, wakes well within 2 us of enable and
draws a few nanoamperes when off.

## 1 Block diagram

The five leaf cells are xschem schematics, and the top level
(spice/licta.spice) is a SPICE subcircuit that wires them. Each leaf is drawn
by its own KLayout script in layout/, and layout/licta.py joins them into the
top cell licta.

```
 en ─> licta_pdn ─ en_b, en_i ─────────────────────────> licta_ready ─> ready
          │  └─ RC delay ─ off, off_b ─> clamps            ^  ^  ^ started
          v                                                 │  │  └ ng (supply monitor)
 licta_startup ─ kick ─> ng <─ licta_core ─> pg ─┬─> licta_mirror ─> iout0..iout3
        ^  (sense copy of pg)                    │        └ pc ──────┘
        └──────────────── pg ────────────────────┴─> licta_ready (two cascoded copies)
```

| Cell | Function |
|---|---|
| licta_core | Q1, the N1/N2 and P1/P2 pairs and R1; 10 uA in each arm |
| licta_startup | kick into ng until a pg copy charges Ck; gives started |
| licta_pdn | enable inverters, the RC clamp delay, pg and ng clamps |
| licta_mirror | four cascoded legs, the replica cascode bias pc, holds on the leg nodes |
| licta_ready | 2:1 cascoded core copies against a half-nominal rhigh sink, cmp buffer, supply monitor, Rd/Cd delay, Schmitt trigger, NOR with en_b |

The drawn top cell is shown below (doc/layout.png, written from the GDS by
layout/picture.py through `make picture`). The leaves sit in one row on a
common vss rail, and the nets between them run in a channel above the row.
pg, ng and pc run on Metal4 between vss tracks over a vss Metal3 plane, so
every switching stub that crosses them passes under a shield.

![Licta top cell](doc/layout.png)

## 2 Results

Every figure below comes from `signoff run signoff/licta.toml` (kind models)
on the extracted netlist of the drawn top cell, at the corner shown and over
each row's supplies and temperatures, except leg_current_drawn, which comes
from `signoff run signoff/licta_layout.toml` (kind analog). The corners are tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff,
3.6 V, 125 C, bcs passives). The rows below the rule are the project's own,
which tighten the specification's where the design review asked.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| leg_current_typ | 9.5 to 10.5 uA | 9.909 uA | tt | met, extracted |
| leg_current_low | at least 6.5 uA | 7.972 uA | slow_cold, -40 C, 3.0 V | met, extracted |
| leg_current_high | at most 13.5 uA | 12.444 uA | fast_hot, -40 C, 3.6 V | met, extracted |
| leg_spread_low, leg_spread_high | 0.65 to 1.35 of typical | 0.804, 1.256 | | met, extracted |
| drift_typ | at most 10% | 2.07% | tt, -40 to 125 C | met, extracted |
| drift_typ_stretch | at most 5% | 2.07% | tt | met, extracted (stretch) |
| leg_settle | at most 2 us | 0.437 us | slow_cold, 125 C, 3.0 V | met, extracted |
| leg_settle_stretch | at most 0.5 us | 0.437 us | slow_cold, 125 C, 3.0 V | met, extracted (stretch) |
| ready_time | at most 3 us | 0.965 us | slow_cold, -40 C, 3.0 V | met, extracted |
| ready_guard | at least 0 ns | 50.4 ns | fast_hot, 125 C, 3.6 V | met, extracted |
| ramp_start | at least 6.5 uA | 7.972 uA | slow_cold, 10 us ramp | met, extracted |
| leg_mismatch | within 3% (3 sigma) | 1.79% | tt, 40 fixed-seed samples | met, extracted |
| off_current | at most 100 nA | 3.49 nA | fast_hot, 125 C | met, extracted |
| on_current | at most 80 uA | 50.93 uA | tt | met, extracted |
| core_loop_gain | at most 0.5 | 0.268 | fast_hot | met, extracted |
| leg_current_drawn | 6.5 to 13.5 uA | 7.972 to 12.405 uA | slow_cold, fast_hot | met, extracted (licta_layout) |
| model_agreement | at most 3% | 1.16% | slow_cold, -40 C | met, model against extracted |
| ready_guard_margin | at least 20 ns | 50.4 ns | fast_hot, 125 C, 3.6 V | met, extracted |
| ramp_ready_guard | at least 0 ns | 1091 ns | fast_hot, 10 us ramp | met, extracted |
| mirror_headroom | at least 0.1 V | 0.151 V | slow_cold, 125 C, 3.0 V | met, extracted |
| compliance | within 1% | 0.015% | slow_cold, -40 C, 3.6 V | met, extracted |
| pg_coupling | at most 1 fF | 0.094 fF | extraction | met, extracted |

leg_mismatch takes, in each sample, the pair of the four legs that lies
furthest apart, with its sign. A 200-sample run of the same bench at tt
(`signoff sim signoff/licta.toml mismatch --corner tt --samples 200`) finished
every sample and gave 1.90%. The drawn checks of signoff/licta_layout.toml
found zero DRC errors and an LVS match on all six cells, and the LEF
abstract of licta (build/lef/licta.lef, `make lef`) passes its lef check.
The three planted faults are caught: R1's unit lengths swapped in the
drawing and the schematic fail leg_current_typ (7.14 uA), N2 drawn at half
the width of N1 fails model_agreement (15 to 28% at tt), and a vdd via left
out of the top cell fails LVS.

The Verilog-A model (model/licta.va) takes its parameters at each corner
from runs of Q1, R1 and the leg mirror alone at -25, 0, 50 and 100 C and
from enable cycles of the whole circuit at 0 and 100 C (model/characterise.tcl,
the model bench), and is judged against the extracted circuit at -40, 27
and 125 C, where nothing is fitted. The datasheet (doc/datasheet.rst) gives
the model's card, the fault-free current distribution, the mismatch estimate
against the Monte Carlo run and the IDDQ window for the tester, and
doc/porting.rst says what changed from the published cell. Over 300
process-plus-mismatch samples at 27 C and 3.3 V (`make distribution`) the
leg current is 9.81 uA with a sigma of 0.66 uA, and the window that a tester
should use is 7.8 to 12.6 uA per leg (-21% to +27% of typical). The hand
estimate of mismatch lies within the sampling band of the 200-sample Monte
Carlo run for the core arm and every leg pair (`make mismatch-compare`).

signoff/pending is empty: every row of the specification is met and every
part is built.

## 3 Set-up

Two commands cover normal use.

| Command | What it does |
|---|---|
| `make` | netlists the schematics into build/netlist, draws every cell into build/gds, extracts the top cell into build/pex and runs the typical bias bench |
| `make test` | CI's test: the build, the Tcl tests, then `signoff run` on signoff/licta.toml and signoff/licta_layout.toml, with the pending list printed |

Longer runs, whose results are recorded in the datasheet, have their own
targets.

| Command | What it does |
|---|---|
| `make mismatch-compare` | 200 mismatch samples at tt beside the hand estimate of tcl/mismatch_estimate.tcl, about 12 minutes on 2 cores (`CORES=2`) |
| `make distribution` | the process-plus-mismatch run of the extracted licta at 27 C and 3.3 V, 300 samples |
| `make plots` | the datasheet's curves from the drift, enable and distribution tables, and the layout picture |
| `make lef`, `make model` | the LEF abstract and the compiled Verilog-A model, also built by `make test` |

One bench at one corner runs as `signoff sim signoff/licta.toml BENCH --corner tt`.
The plain decks in benches/ are bias, drift, enable, ramp, compliance and off.
loop, mismatch, operating and coupling are command benches in tcl/ that read
the flat extracted licta, because they reach inner nodes or devices (the
core loop, the ammeter at R1, the leg mirror's vdsat and the comparator sink,
the coupling capacitors). The model bench, model/characterise.tcl, is a
command bench too, because it runs blocks of the schematic beside the
extracted circuit and the compiled model. The Tcl scripts that form figures from the benches'
tables are tested by `tclsh tests/all.tcl` on tables and netlists with known
answers in tests/cases.

`make crossings` runs the bias, enable and off benches at the crossings of
the ranges (ss with bcs passives at 3.6 V, ff with wcs or typical passives at
3.0 V) from a configuration that it writes under build/crossings. Its results
are recorded in doc/design_review.rst.

Every bench holds en low for the first microsecond, so every node starts
from the power-down state, where each node is held at a rail or is one of
the few inner nodes of switched-off stacks listed in doc/design_review.rst
(section 4). That operating point needs more than ngspice's 100 DC
iterations a gmin step, so both configurations set itl1=500, and every
bench reaches it by gmin stepping rather than by the transient fallback.

The simulated netlist of the drawn top cell is Magic's extraction with Q1's
self-heating switched off (tcl/quiet_q1.tcl, `make pex`), as in the
schematic, because the kit's npn13G2 thermal node stalls the solver (doc/failures.rst,
note 2). In a trial run of the mismatch bench on the first extracted top
cell with it on, 14 of 40 samples stopped at their first time point.

## 4 Tools

Licta needs the tools below, all found on PATH, and the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; it runs the benches at every corner, DRC, LVS and extraction, and judges each row |
| ngspice | every simulation, through signoff |
| xschem | schematic capture and netlisting |
| Python with KLayout's module ($PYTHON_EXE) | the drawing scripts and the layout picture |
| KLayout, Magic, Netgen | DRC, extraction and LVS, through signoff |
| tclsh with tcltest | measurement scripts and their tests |
| OpenVAF | compiles the Verilog-A model for ngspice |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots, installed by `make plots` when missing |
| make, patch, bash | the build and the planted faults |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, which is not a sign-off.
.ci/run installs what a fresh machine lacks and runs `make test`. In a clean
clone with an empty HOME, `make test` took 725 s on 8 cores and ended in
`SIGNOFF PASS` on both configurations. Of that, the spec check of
signoff/licta.toml took 385 s and its faults check 316 s.
