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
released by a sense copy of the core current, and ready is gated by that
release, by a current comparator and by an RC delay. Licta runs from 3.0 to
3.6 V and from -40 to 125 C, wakes well within 2 us of enable and draws a few
nanoamperes when off.

## 1 Block diagram

The five leaf cells are xschem schematics, and the top level
(spice/licta.spice) is a SPICE subcircuit that wires them.

```
 en ─> licta_pdn ─ en_b, en_i ──────────────────────────> licta_ready ─> ready
          │  └─ off, off_b (slow third stage) ─> clamps     ^      ^
          v                                                 │      │ started
 licta_startup ─ kick ─> ng <─ licta_core ─> pg ─┬─> licta_mirror ─> iout0..iout3
        ^  (sense copy of pg)                    └─> licta_ready (two copies)
        └──────────────── pg ────────────────────┘
```

| Cell | Function |
|---|---|
| licta_core | Q1, the N1/N2 and P1/P2 pairs and R1; 10 uA in each arm |
| licta_startup | kick into ng until a pg copy charges Ck; gives started |
| licta_pdn | enable inverters, pg and ng clamps |
| licta_mirror | four cascoded legs and the replica cascode bias |
| licta_ready | 2:1 core copies against a half-nominal rhigh sink, Rd/Cd delay, Schmitt trigger, NOR with en_b |

## 2 Results

The table below gives every row of the specification. Each figure comes from
`signoff run signoff/licta.toml` (kind models) on the schematics with
estimated wire loads, at the corner shown, over the row's supplies and
temperatures. No layout exists yet, so no figure is extracted, although the
specification requires the leg current, drift, settling, ready and off
current rows to be met after extraction. Those remain open in
signoff/pending until the layout is drawn.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| leg_current_typ | 9.5 to 10.5 uA | 9.995 uA | tt | met, schematic |
| leg_current_low | at least 6.5 uA | 8.070 uA | slow_cold, -40 C, 3.0 V | met, schematic |
| leg_current_high | at most 13.5 uA | 12.585 uA | fast_hot, -40 C, 3.6 V | met, schematic |
| leg_spread_low, leg_spread_high | 0.65 to 1.35 of typical | 0.807, 1.259 | | met, schematic |
| drift_typ | at most 10% | 2.20% | tt, -40 to 125 C | met, schematic |
| drift_typ_stretch | at most 5% | 2.20% | tt | met, schematic (stretch) |
| leg_settle | at most 2 us | 0.422 us | slow_cold | met, schematic |
| leg_settle_stretch | at most 0.5 us | 0.422 us | slow_cold | met, schematic (stretch) |
| ready_time | at most 3 us | 0.962 us | slow_cold | met, schematic |
| ready_guard | at least 0 ns | 4.00 ns | tt, disable edge | met, schematic |
| ramp_start | at least 6.5 uA | 8.070 uA | slow_cold, 10 us ramp | met, schematic |
| leg_mismatch | within 3% (3 sigma) | 1.25% | tt, 40 fixed-seed samples | met, schematic |
| off_current | at most 100 nA | 3.82 nA | fast_hot, 125 C | met, schematic |
| on_current | at most 80 uA | 48.96 uA | tt | met, schematic |
| core_loop_gain | at most 0.5 | 0.266 | fast_hot | met, schematic |
| model_agreement | at most 3% | none | | pending: no model yet |

signoff/pending lists what is not built yet: the layout of every leaf and of
the top level, the configuration of kind analog that would judge the rows
after extraction, the Verilog-A model, the Tcl mismatch estimate, the layout
and model faults, the datasheet, the porting note and the crossing runs.

## 3 Set-up

Two commands cover normal use.

| Command | What it does |
|---|---|
| `make` | netlists the schematics into build/netlist and runs the typical bias bench |
| `make test` | CI's test: the netlists, the Tcl tests and `signoff run signoff/licta.toml`, with the pending list printed when the verdict is open |

One bench at one corner runs as `signoff sim signoff/licta.toml BENCH --corner tt`.
The benches are bias, drift, enable, ramp, mismatch, off and loop. Each deck
averages its currents with ngspice and writes a table, and the Tcl scripts in
tcl/ form the figures from it (worst leg, worst temperature, settling, ready
and guard over every enable cycle, peak loop gain). Those scripts are tested
by `tclsh tests/all.tcl` on tables with known answers in tests/cases.

## 4 Tools

Licta needs the tools below, all found on PATH, and the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; it runs the benches at every corner and judges each row |
| ngspice | every simulation, through signoff |
| xschem | schematic capture and netlisting |
| tclsh with tcltest | measurement scripts and their tests |
| make, patch, bash | the build and the planted faults |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, which is not a sign-off.
.ci/run installs what a fresh machine lacks and runs `make test`. The whole
run took 72 s on 8 cores in a clean clone with an empty HOME.
