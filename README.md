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
supply monitor on the core's own headroom and by an RC delay. R1 is trimmed
by a signed six-bit code from the 1.2 V domain (trim0 to trim5), taken at
each enable edge through level shifters and a latch. Licta runs from 3.0 to
3.6 V and from -40 to 125 C, wakes well within 2 us of enable and draws a
few nanoamperes when off.

## 1 Block diagram

The six leaf cells are xschem schematics, and the top level
(spice/licta.spice) is a SPICE subcircuit that wires them. Each leaf is drawn
by its own KLayout script in layout/, and layout/licta.py joins them into the
top cell licta.

```
 trim0..5 (1.2 V) ─> licta_shift ─ tb0..tb5 (held while en is high) ─> R1's trim switches in licta_core
 en ─> licta_pdn ─ en_b, en_i ─────────────────────────> licta_ready ─> ready
          │  └─ RC delay ─ off, off_b ─> clamps            ^  ^  ^ started
          v                                                 │  │  └ ng (supply monitor)
 licta_startup ─ kick ─> ng <─ licta_core ─> pg ─┬─> licta_mirror ─> iout0..iout3
        ^  (sense copy of pg)                    │        └ pc ──────┘
        └──────────────── pg ────────────────────┴─> licta_ready (two cascoded copies)
```

| Cell | Function |
|---|---|
| licta_core | Q1, the N1/N2 and P1/P2 pairs and R1 with six trim segments and their switches; 10 uA in each arm at code 0 |
| licta_shift | six level shifters from vdd12 in bit slices, each a latch that rests at a rail while vdd12 is absent, a replica of one shifter pair that says vdd12 is good, and latches that take the code and good from the enable edge to the kick's release; code 0 is selected after the latches |
| licta_startup | kick into ng until a pg copy charges Ck; gives started |
| licta_pdn | enable inverters, the RC clamp delay, pg and ng clamps |
| licta_mirror | four cascoded legs, each two of P2's units, the quarter-current replica bias pc, holds on the leg nodes |
| licta_ready | 2:1 cascoded core copies against a half-nominal rhigh sink, cmp buffer, supply monitor, Rd/Cd delay, Schmitt trigger, NOR with en_b |

The drawn top cell is shown below (doc/layout.png, written from the GDS by
layout/picture.py through `make picture`). The leaves sit in one row on a
common vss rail, and the nets between them run in a channel above the row.
pg, ng and pc run on Metal4 between vss tracks over a vss Metal3 plane, so
every switching stub that crosses them passes under a shield, and a vss
sheet on Metal5 covers them and the core and mirror. vdd, vss and vdd12 run
as TopMetal1 stripes along the block with their pins there. The row is not
yet the compact floorplan of the specification's area budget (see the
pending list).

![Licta top cell](doc/layout.png)

## 2 Results

Every figure below comes from one run of CI on a clean clone of commit
512aba7 with an empty HOME (`bash .ci/run`, 2026-12-24): `signoff run
signoff/licta.toml` on the extracted netlist of the drawn top cell, at code
0 unless a row says otherwise, and `signoff run signoff/licta_layout.toml`
for block_area. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V,
-40 C, wcs passives) and fast_hot (ff, 3.6 V, 125 C, bcs passives), with
vdd12 at 1.2, 1.08 and 1.32 V. The rows below the rule are the project's
own, which tighten the specification's where the design review asked or
judge the trim and the level shifters. The CI run of 688132f (clean clone,
empty HOME, 2026-12-25), after licta_shift's vdd12 bar was narrowed and two
benches' largest steps changed, gave the same figure for every row at the
precision of this table (read row by row from its report).

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| leg_current_typ | 9.5 to 10.5 uA | 10.064 uA | tt | met, extracted |
| leg_current_low | at least 6.5 uA | 8.130 uA | slow_cold, -40 C, 3.0 V | met, extracted |
| leg_current_high | at most 13.5 uA | 12.661 uA | fast_hot, -40 C, 3.6 V | met, extracted |
| leg_spread_low, leg_spread_high | 0.65 to 1.35 of typical | 0.808, 1.258 | | met, extracted |
| drift_typ | at most 10% | 1.74% | tt, -40 to 125 C | met, extracted |
| drift_typ_stretch | at most 5% | 1.74% | tt | met, extracted (stretch) |
| leg_settle | at most 2 us | 0.405 us | slow_cold, -40 C, 3.6 V | met, extracted |
| leg_settle_stretch | at most 0.5 us | 0.405 us | slow_cold, -40 C, 3.6 V | met, extracted (stretch) |
| ready_time | at most 3 us | 0.950 us | slow_cold, -40 C, 3.0 V | met, extracted |
| ready_guard | at least 0 ns | 53.3 ns | fast_hot, 125 C, 3.6 V | met, extracted |
| ramp_start | at least 6.5 uA | 8.130 uA | slow_cold, 10 us ramp | met, extracted |
| leg_mismatch | within 3% (3 sigma) | 1.78% | tt, 40 fixed-seed samples | met, extracted |
| off_current | at most 100 nA | 6.89 nA | fast_hot, 125 C | met, extracted |
| on_current | at most 80 uA | 39.1 uA | tt | met, extracted |
| core_loop_gain | at most 0.5 | 0.268 | fast_hot | met, extracted |
| model_agreement | at most 3% | 0.36% | fast_hot, 125 C; 0.04 to 0.36% over all nine points | met, model against extracted |
| ready_guard_margin | at least 20 ns | 53.3 ns | fast_hot, 125 C, 3.6 V | met, extracted |
| ramp_ready_guard | at least 0 ns | 81.6 ns | fast_hot, 1 ms ramp and dip | met, extracted |
| mirror_headroom | at least 0.1 V | 0.392 V | slow_cold, 125 C, 3.0 V | met, extracted |
| compliance | within 1% | -0.006% | fast_hot, 125 C, 3.6 V | met, extracted |
| pg_coupling | at most 1 fF | 0.099 fF | extraction | met, extracted |
| leg_core_ratio | within 0.3% | -0.200% | slow_cold, -40 C, 3.0 V | met, extracted |
| node_overshoot | at most 0.1 V | 0.092 V | slow_cold, -40 C, 3.6 V (both enable edges, codes 0 and -1) | met, extracted |
| node_below_vss | at most 0.3 V | 0.539 V | slow_cold, -40 C, 3.6 V | missed, pending |
| ripple_shift | within 0.1% | -0.001% | slow_cold, 1 MHz | met, extracted |
| vdd12_off_current | at most 20 nA | 12.7 nA | fast_hot, 125 C | met, extracted |
| absent_off_current | at most 100 nA | 8.03 nA | fast_hot, 125 C, 3.6 V (all pins, vdd12 at 0 V since power-up) | met, extracted |
| absent_on_current | at most 80 uA | 36.1 uA | tt (vdd12 at 0 V since power-up) | met, extracted |
| trim_error | within 1% | 0.53% | slow_cold (code -17) | met, extracted |
| trim_window | within 5% | -2.85% | fast_hot | met, extracted |
| trim_dnl | within 0.5 step | 0.121 step | slow_cold | met, schematic R1 string behind licta_shift |
| trim_monotonic | 1 | 1 | every corner | met, schematic |
| trim_drift | within 0.3% | -0.054% | fast_hot | met, extracted |
| trim_dnl_extracted | within 0.5 step | 0.113 step | slow_cold | met, extracted carries |
| trim_dnl_mismatch | within 0.5 step | -0.276 step | tt, 20 samples | met, schematic R1 string |
| trim_monotonic_mismatch | 1 | 1 | tt, 20 samples | met, schematic R1 string |
| shift_absent, shift_late, shift_hold, shift_race | within 0.1% | 0.000% | every corner | met, extracted |
| shift_next | at least 10% | 18.3% | fast_hot | met, extracted |
| thin_oxide_overshoot | at most 0.1 V | 0.066 V | slow_cold | met, extracted |
| shift_vdd_current | at most 10 nA | 0.56 nA | fast_hot | met, schematic licta_shift |
| good_above_shifters | at least 10 mV | 13.6 mV | slow_cold, 3.0 V | met, extracted less 4.5 sigma of 20 schematic samples |
| good_below_vdd12 | at least 10 mV | 35.7 mV | slow_cold, 3.6 V | met, extracted less 4.5 sigma of 20 schematic samples |
| capture_absent, capture_coded | 0 bits | 0 bits | slow_cold, 3.6 V, 20 samples | met, schematic licta_shift |
| block_area | at most 15,000 um2 | 51,595 um2 | drawing | missed, pending |

The trim search (benches/trim_bench.tcl) reads DNL and monotonicity from the
schematic's licta_shift and R1 string, every code captured through the pins
and the latch, and from R1 alone with its gates driven in the mismatch
samples. It then runs the extracted cell untrimmed, at the three codes
around the ladder's prediction and at the chosen code over supply and
temperature. The carry bench (benches/carry_bench.tcl) runs the extracted
cell at each bit's carry. The shift bench runs the extracted cell through a
power-up with vdd12 20 us late, a code change while enabled with the pins
swinging against their neighbours in 0.2 ns, the next enable edge, an enable
edge with vdd12 off, and a second power-up with vdd12 crossing the
detector's band as the capture window closes. The detector bench ramps
vdd12 slowly into the extracted cell, sets the replica's flip against the
six shifters' and 1.08 V, and repeats both on 20 mismatch samples of the
schematic licta_shift, with a capture at vdd12 off since power-up and one
at code -22. The absent benches power the extracted cell up in 10 us with
vdd12 held at 0 V, and read every pin's current with en low and the supply
current less the legs with en high. The
drawn checks of signoff/licta_layout.toml found zero DRC errors and an LVS
match on all seven cells. signoff's DRC does not report the space beside
wide metal lines (M1.e, M1.f, Mn.e, Mn.f; pending list, wide_space): in the
CI run of 688132f `make wide-space` found no item in any of the seven cells.
The planted faults are R1's unit lengths swapped (caught by
leg_current_typ), N2 drawn at half the width of N1 (model_agreement), a vdd
via left out of the top cell (LVS), two level-shifter outputs crossed in
licta_shift and one trim segment drawn 0.95% long in the drawing alone
(both trim_dnl_extracted); each of the two runs caught all five.

The CI run of 688132f took 4,020 s on 8 cores with signoff on three
(`TEST_CORES`) and 10,651 core-seconds (10,586 s user and 65 s system,
`/usr/bin/time` around `.ci/run`), over the budget of 9,600; the run of
903c346 before it failed with Q1 stopped in two runs (failure note 27), in
11,850 core-seconds. The run of 512aba7 took 4,137 s and 11,439
core-seconds (11,376 s user and 63 s system). The run of 5fbf017 before it,
with signoff on four cores and a longer disable bench, took 9,717, and the run of
3450f39 on eight cores 10,202 (with two runs stopped in the solver); the
benches' own CPU time varies by more than a tenth between runs on this
machine. The budget stands on the pending list as ci_time.

`make steps` compared every bench's rows at their binding points with the
same runs at a 2 ns largest step (doc/failures.rst, note 31). It found the
ramp bench's ready_guard at fast_hot after a 1 ms ramp 52.5 ns against
82.0 ns at 2 ns; after a tick source was added from the end of the ramp it
read 81.6 ns, but that tick sets breakpoints in its first period only
(pending list). Every other figure was within its tolerance in that run,
which was made on the circuit before the shifters' keepers; since then
`make steps` was run only on the two absent benches and the 14 us disable
bench at their binding points, and each was within its tolerance.

What is not met or not built yet stands in signoff/pending, which `make
test` prints: node_below_vss, block_area, ci_time, wide_space (a row for
the sign-off tool) and the items of the next steps
(trim register, 1.2 V leg, the model and datasheet of the trimmed circuit).

## 3 Set-up

Two commands cover normal use.

| Command | What it does |
|---|---|
| `make` | netlists the schematics into build/netlist, draws every cell into build/gds, extracts the top cell into build/pex and runs the typical bias bench |
| `make test` | CI's test: the build, the Tcl tests, `make wide-space`, then `signoff run` on signoff/licta.toml and signoff/licta_layout.toml on three cores (`TEST_CORES=N` to change), with the pending list printed |

Longer runs, whose results are recorded in the datasheet, have their own
targets.

| Command | What it does |
|---|---|
| `make mismatch-compare` | 200 mismatch samples at tt beside the hand estimate of tcl/mismatch_estimate.tcl, about 12 minutes on 2 cores (`CORES=2`) |
| `make distribution` | the process-plus-mismatch run of the extracted licta at 27 C and 3.3 V, 300 samples |
| `make plots` | the datasheet's curves from the drift, enable and distribution tables, and the layout picture |
| `make lef`, `make model` | the LEF abstract and the compiled Verilog-A model, also built by `make test` |
| `make antenna` | the kit's antenna deck on the top cell, one thread, and its count (signoff does not check antennas) |
| `make wide-space` | the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f) in all seven cells, which signoff's DRC does not report (layout/wide_space.py; pending list, wide_space) |
| `make steps` | each row's binding point run again with every largest time step at 2 ns, and the judged figures compared by unit |
| `make shift-coupling` | the extracted coupling into licta_shift's weakly held nodes, the good latch and between the trim inputs |

One bench at one corner runs as `signoff sim signoff/licta.toml BENCH --corner tt`.
The plain decks in benches/ are bias, drift, enable, ramp, compliance, off,
absent, absent_on and ripple. loop, mismatch, operating, coupling, disable, trim, carry, shift
and detector are command benches beside them that read the flat extracted
licta, because they reach inner nodes or devices (the core loop, the ammeter
at R1, the leg mirror's vdsat and the comparator sink, the coupling
capacitors, every transistor node on both enable edges, the shifter and
replica nodes) or run blocks of the schematic beside it (the R1 string for
the trim's ladder, licta_shift for the detector's mismatch samples). tcl/
holds the procedures that they share. The model bench, model/characterise.tcl, is a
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
Both configurations also select ngspice's KLU solver, because the extracted
cell's coupling capacitors made the default solver's factor most of each run
(doc/failures.rst, note 17).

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
.ci/run installs what a fresh machine lacks and runs `make test`. Both
configurations end in `SIGNOFF OPEN` today, signoff/licta.toml on
node_below_vss and signoff/licta_layout.toml on block_area.
