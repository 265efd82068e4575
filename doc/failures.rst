.. ==========================================================================
.. failures.rst      Design failures met on the way, with cause and fix
.. ==========================================================================

==============================
Licta design failure notes
==============================

Each note gives the failing case, its cause and the fix, with the run that
showed it.

1 Ready fell after a leg had moved on the disable edge
======================================================

Seen in a scratch transient of the whole circuit at tt, slow_cold and
fast_hot, before the schematics were drawn. On the falling enable edge a leg
left its 5% band 0.06 to 0.09 ns before ready fell.

Cause: two couplings. The cmp hold switch and the Rs switch in licta_ready
were driven by en_b, and their edge reached pg through the gate-drain
capacitance of the two core copies. The third inverter of licta_pdn was also
fast, so the ng clamp acted only 0.2 ns after en_b, within one gate of ready.

Fix: the cmp hold, the Rs switch and the start-up kick switch and reset now
run from off, and the third inverter (en_i to off) is a slow 1u/4u stage. The
clamps act about 4 ns after ready falls (ready_guard 4.0 ns at tt in the
enable bench, all four falling edges). licta_startup and licta_ready take off
in place of en_b for this reason.

2 Timestep too small at the enable edge and in mismatch samples
===============================================================

Seen in the first ``signoff run`` on the drawn schematics: the enable bench
at tt stopped at its second enable edge, one off run at slow_cold stopped
near the kick release, and 2 of 40 mismatch samples stopped, all with
"Timestep too small".

Cause: two separate stalls. Q1 carries no current between enable cycles, and
the thermal node of the kit's npn13G2 (self-heating on by default) stalls the
solver there. The en and ready pins had no capacitance at all, so the en node
held only a gate and the solver failed while ready's Schmitt trigger switched.

Fix: Q1 is simulated with self-heating off (selft=0). At 10 uA and 0.73 V it
dissipates 7 uW, and the kit's thermal resistance of about 11 kK/W for one
emitter gives a rise of 0.08 K, so nothing is lost. The top level carries an
estimated 20 fF of wire on en and on ready, as it does on its other nets.

3 Q1 left reverse-biased in power-down
======================================

Seen in the off bench at tt, -40 C, with qb traced: after the disable edge
qb fell to -0.24 V and was still -0.236 V 34 us later.

Cause: the ng clamp pulls N1's gate from 1.84 V to vss in nanoseconds. Once
Q1 turns off, qb has only Q1's junction capacitance against N1's gate-source
capacitance, so it follows ng down and then leaks back slowly. Q1's
emitter-base junction stayed reverse-biased, and each enable cycle started
from a qb that depended on how long the circuit had been off.

Fix: an NMOS in licta_core (Nq, 1u/0.6u, gate off) holds qb at vss in
power-down. qb now dips to -0.07 V for a few nanoseconds on the edge and
then sits at 0 V. licta_core takes off as a fifth port for this reason.

4 The disable edge raced at 3.6 V and -40 C
===========================================

Seen by the design review at ff, -40 C, 3.6 V: ready_guard was 0.29 ns,
against 4.0 ns at the three corner points that the enable rows then ran at.
Reproduced with ``signoff sim signoff/licta.toml enable --corner fast_hot
--at vdd=3.0,3.6 --at temp=-40,125`` (0.30 ns at -40 C and 3.6 V).

Cause: the NAND3 in licta_ready took cmp straight on a gate. When en_i fell,
the NAND output rose in 0.3 ns and kicked cmp through that gate's overlap
capacitance. cmp is held only by the two core copies in triode, so the kick
reached pg through their gate-drain capacitance and moved a leg by 6% 2.4 ns
after the edge. The slow 1u/4u third inverter gave only a few nanoseconds
between ready and the clamps in any case.

Fix: cmp reaches the gate through two small inverters, the copies run
through cascodes biased from pc, and the clamp delay is an RC stage (next
note). ``signoff run signoff/licta.toml`` on the schematics then gave
ready_guard of 49 ns at the worst point of fast_hot and 52 to 145 ns
elsewhere.

5 The clamp stage pulled off below vss
======================================

Seen by the design review on every disable edge: the off node dipped to
-0.48 to -0.62 V, which forward-biased the N3 drain junction.

Cause: the long 1u/4u gates of the third inverter coupled the falling en_i
edge into off, which was loaded only by the clamp gates.

Fix: the third stage of licta_pdn is now a minimum inverter whose PMOS
charges dl through 300 kohm of rhigh (four 74 kohm units) into a 0.38 pF
cap_cmim, while its NMOS discharges dl at once. Two inverters square dl into
off_b and off. The cap swamps the gate coupling: off now dips by less than
0.1 mV and dl by 12 mV (scratch bench over one cycle at every corner,
3.6 V, -40 and 125 C).

6 The solver stalled in Q1 while ready switched
===============================================

Seen in the enable bench at fast_hot, -40 C, 3.0 V ("Timestep too small",
trouble with Q1's VBIC instance, 51.49 us), and after the repairs at other
points: always about 0.5 us after an enable edge, which is when ready's
Schmitt trigger flips, with Q1 itself settled.

Cause: not found in the circuit. Any small change of the solver's settings
let one failing run finish and made another fail, so the stall is numerical.
A study of the 12 enable points with six option sets (gmin 1e-12 to 1e-15,
rshunt, maxord, itl4) gave 1 to 6 stalls out of 12 for every set but one.

Fix: the configurations run ngspice with gmin=1e-13, itl4=100 and
chgtol=1e-16 beside gear integration and reltol=1e-4. That set finished all
12 enable points; the stalls met after it are in notes 23 and 27. A run
that stops is never dropped: it fails its rows.

7 The supply monitor drew 72 uA in power-down
=============================================

Seen in the first whole run after the repairs: off_current was 5.3 to
71.6 uA at every corner.

Cause: in power-down the monitor's switch is open and its sink has no bias,
so its output node sv floated near mid-supply (1.56 V at fast_hot) and both
of its inverters conducted.

Fix: an NMOS on off (Nvh) holds sv at vss in power-down. ``signoff sim
signoff/licta.toml off --corner fast_hot --at temp=125`` on the schematics
then gave 4.3 nA.

8 The extracted Q1 lost its self-heating flag
=============================================

Seen when the first extracted top cell was simulated (``signoff sim`` of
the mismatch bench at tt, 40 samples, from a trial configuration under
build/): 14 of 40 samples stopped at their first time point ("Timestep too small",
trouble with Q1, after "The temperature limiting function received NaN"),
and leg_current_drawn failed at tt in signoff/licta_layout.toml.

Cause: Magic's netlist carries device sizes only, so Q1 came back without
the selft=0 of the schematic, and the kit's thermal node stalled the solver
as in note 2.

Fix: ``make pex`` takes Magic's netlist of the top cell from ``signoff
extract`` and puts selft=0 back on the npn13G2 line (tcl/quiet_q1.tcl). Both
configurations simulate that netlist (``extracted`` on licta), while their
drc, lvs and pex checks judge Magic's own. All 200 samples of a 200-sample
run at tt then finished.

9 Switching stubs crossing pg on the same metal pair
====================================================

Seen in the first extraction of the top cell: 0.96 fF from en, en_b, en_i,
off, off_b and ready into pg, against the 1 fF budget. The leaves gave only
0.11 fF of it.

Cause: pg ran on Metal3 at the bottom of the routing channel, so every
Metal2 stub of a switching net crossed it on its way up, 16 crossings in
all, each with its overlap and fringe.

Fix: pg, ng and pc run on Metal4 between vss tracks over a vss Metal3 plane,
with holes only where their own stubs rise. The switching stubs now pass
under the plane. pg_coupling is 0.094 fF, nearly all of it inside licta_pdn
and licta_mirror beside the clamp gates.

10 Traps met while drawing the leaves
=====================================

Each was seen in the drawn cell's own DRC, LVS or extraction and mended in
its script.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Case
     - Cause
     - Fix
   * - Q1's emitter and a cap plate open in LVS (licta_core, licta_startup)
     - the vss rail's Metal1 and Metal2 had no vias between them, and the
       emitter and the cmim bottom plate reach vss on Metal2
     - Via1 arrays every 6 to 8 um along every vss rail
   * - pSD.b and TGO.e between neighbouring units
     - each PCell draws its own pSD and ThickGateOx box, and at a 5.3 um
       pitch they stand 0.26 um and 0.08 um apart
     - one pSD box and one ThickGateOx box over each row of units
   * - M2.d at Metal1 to Metal3 stacks
     - the stack leaves a Metal2 island of 0.058 um2 (0.144 um2 needed)
     - a small Metal2 patch at each such stack
   * - 0.99 fF from off_b into pg in licta_mirror
     - the off_b poly bar of the hold row ran 0.27 um from the ends of the
       mirror gates, and Magic counts poly sidewall coupling out to 8 um
     - hold row moved 2 um up, its bar moved to the far side, and a vdd
       poly line between the rows (0.03 fF now)
   * - 0.66 fF from switching nets into cmp in licta_ready
     - the off line crossed cmp, and the monitor outputs rose across it
     - Ncm placed above the tracks, so and sl routed on Metal3 below the
       cmp track (0.27 fF now)

11 Model off current taken from the operating point
===================================================

Case: the first model bench took the disabled supply current before the
enable edge, where the circuit starts from its operating point. At tt and
27 C it read 7.6 pA, against 0.16 nA in the off bench
(``signoff sim signoff/licta.toml model --corner tt``).

Cause: after a disable edge the supply current still falls slowly tens of
microseconds later (0.54 nA 2.5 us after the edge, 0.15 nA 32 us after), so
the operating point is not the state that the off bench and a tester see.

Fix: each enable cycle of the model bench runs to 40 us and takes the off
current from 24 to 34 us after the disable edge, as the off bench does. The
model now reads 0.35 to 1.61 times the circuit's off current. Those first
figures came from operating points that ngspice reached through its
transient fallback (note 13). With itl1=500 the operating point at tt and
27 C draws 5.2 pA and the off bench reads 0.039 nA, and the tail remains
(0.23 nA 4.5 us after the edge, 0.035 nA 32.5 us after).

12 Interpolation in integer arithmetic
======================================

Case: the model bench's crossing search returned 1 for a crossing at 1.5 in
its tests (tests/model_fit.test, case fit-2.2).

Cause: Tcl divides integers to an integer, and the test's values were
integers.

Fix: the crossing and the interpolation of the model bench divide in
doubles.

13 One distribution sample stopped
==================================

Case: in the first 300-sample run of tcl/distribution.tcl, seed 17 stopped
with "timestep too small" in the transient that ngspice falls back to when
the operating point does not converge.

Cause: the disabled circuit's operating point fails its first Newton solve
in every sample. Gmin stepping then failed in 66 of 300 samples, and 52 fell
through to the transient fallback, which stopped for seed 17. Any small
change of the options let that sample finish, so it is a fragile path of
the solver, not a fault of a model.

Fix: the distribution deck runs with itl1=500, and gmin stepping converges
in every sample (0 of 340 fall back). The legs of nine samples that had used
the fallback changed in the sixth digit at most. The sign-off's own mismatch
run had reached 13 of its 40 operating points, and the bias, drift and off
benches theirs, through the same fallback. Both configurations now set
itl1=500, and the bias, drift and off benches at the three corners gave the
same worst figures with no fallback (``signoff sim signoff/licta.toml BENCH --corner
CORNER``). In the CI run that followed, every figure stayed within one part
in a million except the off current at tt and 27 C, which fell from
0.156 nA to 0.039 nA. Only the starting point changed, and the cause was
not traced further. leg_mismatch moved in its fifth
digit (1.79037% to 1.79034%).

14 Full-cell obstructions in the LEF
====================================

Case: the LEF abstract obstructs Metal5 and the top metals only over the MIM
capacitors, so a router could run a switching net above pg, ng and pc.

Cause: Magic's ``lef write -hide`` obstructs the drawn metal of each layer.

Fix: none in the abstract. Painting Magic's obstruction layers over the
whole cell before ``lef write`` left the LEF unchanged, in the GDS-read cell
as in a writable copy, so the attempt was dropped and the datasheet (section
13) asks the integrator to keep switching nets off the cell on Metal5 and
above.

Later: the Metal5 vss sheet that now covers the quiet band and the core and
mirror is drawn metal, so the same ``lef write -hide`` obstructs Metal4 and
Metal5 over the whole cell (build/lef/licta.lef from ``make lef``).

15 The trim was captured from a dead shifter on a supply ramp
=============================================================

Seen in the shift bench on the schematic at tt (``signoff sim
signoff/licta.toml shift --corner tt`` on a schematic copy of the
configuration): with en tied high and vdd12 off while vdd ramped, the legs
came up 23.9% low, as at code +31, against code 0 with vdd12 absent.

Cause: the capture window was en_i AND off. On a ramp en_i follows vdd, and
off fell after its RC delay when vdd was only 0.6 V, so the latches closed
on what the shifters and the vdd12 detector gave at 0.6 V.

Fix: the window is NOR(en_b, started). It opens at the enable edge and
closes when the kick is released, which on a ramp happens only once the
core runs. The same bench then gave 0.0% for the late vdd12 case.

16 The trim carry into code 0 drifted with mismatch
===================================================

Seen in the trim bench's mismatch samples (``signoff sim
signoff/licta.toml trim --corner tt --samples 3`` on a schematic copy):
DNL from -0.42 to 0.14 step in three samples, a sigma of 0.28 step.

Cause: the kit gives rhigh a sheet mismatch of 5% um, and the segments were
2 um wide. The carry from c = -1 to 0 sets segment 5 against segments 0 to
4, and their rhigh pieces (8.8 and 4.4 kohm) carry most of the sigma. For a
given resistance the absolute sigma falls as one over the width.

Fix: every trim piece is 4 um wide with its length doubled less the heads.
Twenty samples then gave -0.26 to 0.22 step (sigma 0.15).

17 Runs of the extracted cell became three to five times slower
===============================================================

Seen in the first spec run on the drawn trim: the bias bench took 35 s at tt
and 105 to 118 s at -40 C for about 3,900 time points, where the previous
drawing needed about 7 s at tt, and a whole spec run was heading for more
than 10,000 core-seconds.

Cause: the channel now carries 30 tracks across the stubs of six leaves,
and Magic's netlist holds 1,714 coupling capacitors. Their fill-in made the
Sparse solver's factor 75 of the 107 s of a bias run at -40 C (``rusage all``
in ngspice).

Fix: both configurations select KLU. The same bias run took 22 s, with its
factor at 2.1 s, and the legs agreed to seven digits. Splitting the coupling
capacitors under 0.1 fF to vss was tried first and brought the run to 45 s,
but it changes the extracted netlist, so it was dropped.

18 Timestep too small on the vdd12 source
=========================================

Seen in the first trim sweep of the whole circuit at tt: "Timestep too small
... trouble with node vdd12#branch" at an enable edge, 15.4 us into the run.

Cause: vdd12 was an ideal source, and only gate and leakage currents flow
in it, so its branch current carried the whole local truncation error.

Fix: every bench feeds vdd12 through 10 ohm, as a supply has. The same deck
then ran through, and so did a run with gmin at 1e-12 instead, which was not
kept.

19 The detector's load node rose 1.6 V above vdd
================================================

Seen in the disable bench on the extracted cell at tt, 3.6 V, -40 C: node
xshift_dl peaked 1.60 V above vdd after the disable edge.

Cause: the vdd12 detector's load was two 0.3 by 10 um PMOS in series, both
switched by en_b. On the disable edge the channel charge of both landed on
the node between them, which nothing else held.

Fix: a small header (0.5 by 0.5 um) switched by en_b and one 0.3 by 20 um
load whose gate is tied to vss.

20 Antenna ratio at the trim inputs
===================================

Seen in ``make antenna`` on the first drawn top cell with the trim: 55
items, Ant.b from Metal2 up, all at the thin-oxide input inverters of the
trim inputs.

Cause: each trim net reached the block's edge through a 36 um Metal2 stub
0.5 um wide and a Metal3 track, against 0.19 um2 of thin gate.

Fix tried: a kit dantenna on each trim input cleared the deck, but its model
(series resistances of 0.2 and 1.7 Mohm to femtofarad junctions) forced the
solver into picosecond steps, and a 2 us run of the trim ladder went from
11.5 s to more than two minutes. The diodes were taken out again.

Fix kept: the top cell draws the trim stubs 0.2 um wide. ``make antenna``
then reports no item.

21 The legs ran 0.3 to 0.4% below the core arm
==============================================

Seen in the mismatch bench on the extracted cell at tt: leg_core_ratio from
-0.33% to -0.40% over 3.0 to 3.6 V and -40 to 125 C, and the same on the
schematic, so not a drawing effect.

Cause: the leg mirror PMOS kept about 0.6 V across it (I times Rb) while
P2, a diode, keeps its VSG of about 1.15 V, and the 4 um devices still show
that much channel-length modulation.

Fix: Rb has 23 rppd units instead of 16, so each mirror PMOS keeps about
0.9 V. The schematic then gave -0.09% to -0.20% at the three corners, with
mirror_headroom at least 0.40 V and compliance within 0.01%.

22 Inner nodes above vdd on the disable edge
============================================

Seen in the disable bench on the schematic at fast_hot, 3.6 V, -40 C: the
replica's series node fm 0.49 V above vdd, cq 0.18 V, o1 and o2 0.17 V.

Cause: fm lies between the two series units of the replica, which both turn
off when pg is clamped. cq is kicked by the NAND input that it drives, and
o1, o2 by the gate of OP2 when sl rises.

Fix: a hold on fm (off_b), holds on o1 and o2 as wide as OP2, and BP2 four
times wider. ks (0.15 V) and cmp (0.11 V) were left, see the pending list.

23 Timestep too small in Q1 after the switch to KLU
===================================================

Seen in CI on a clean clone after the last layout changes (off strap of
licta_core, en and ready apart): the enable bench at tt, -40 C, 3.0 V
stopped at 1.21 us, the enable edge, with "Timestep too small" in Q1's VBIC
instance.

Cause: the same fragile path of the solver as in note 6. It moves with any
change of the netlist or the solver.

Fix: both configurations run with gmin at 1e-12 instead of 1e-13. The
stopped deck then ran through, and so did the same deck at a reltol of
5e-5, which was not kept.

24 The replica detector read good at power-up with en tied high
===============================================================

Seen in the shift bench on the schematic and the extracted cell at tt: with
en tied high from power-up and vdd12 at 0 V, the legs came up 1.06% off code
0 (shift_late). en_b never rose during the vdd ramp, so the replica pair was
never preset, and it settled with ry high and rx at 2.06 V. good read high,
and the latch took the unpowered shifters' code.

Cause: a cross-coupled pair that is not preset settles by its ramp, and the
capture window closes early on a supply ramp (started rose at about 1.26 V
of vdd), where both nodes of the pair simply follow vdd.

Fix: a keeper Mrk (0.3/2 um, ry to vss, gate rx) and a weak pull-up Mru
(0.3/10 um PMOS on rx, gate at vss), so rx reads bad at any vdd without
vdd12. Mrn went from 1.0 to 0.6 um to keep the margins. A block run of
licta_shift with the window closed at 1.26 V of vdd latched code 0 at tt,
ss -40 C (3.0 and 3.6 V) and ff 125 C 3.0 V. Mru draws about 2.8 uA while
good.

25 A detector sample stopped at its flip
========================================

Seen in the detector bench at tt on the schematic: mismatch sample 9
stopped with "Timestep too small" on vdd12 as the shifters flipped.

Cause: the block deck fed vdd12 from an ideal source through 10 ohm and
nothing else, so the flips of six pairs at once met a stiff node.

Fix: 1 pF on vdd12 in the block deck, as the chip's vdd12 wiring has. The
sample then ran through, and so did the same deck with rshunt or a 20 ns
step, which were not kept.

26 Behavioural pin sources doubled the shift bench's run time
=============================================================

Seen in the shift bench on the schematic at tt: the first 10 us took 38 s
with each trim pin a B source (bit times vdd12), 20 s with a linear
controlled source and 9 s with an inverter.

Cause: each B source adds a nonlinear branch to the matrix, which slowed
every step while nothing moved.

Fix: each pin is driven by a thin-oxide inverter on vdd12 (1/0.13 and
0.5/0.13 um), as the chip's 1.2 V logic drives it, so a high pin also
follows vdd12 as it ramps or falls.

27 Q1 stopped at large time steps after an enable edge
======================================================

Seen in the carry, trim, shift and enable benches on the extracted cell:
with a largest step of 20 to 50 ns, Q1's VBIC instance stopped with
"Timestep too small" 0.2 to 0.7 us after an enable edge (carry at tt and
fast_hot, shift at tt, enable at fast_hot, -40 C, 3.6 V, three of eight trim
points at tt). The stall moves with any change of the extracted netlist: in
the clean-clone CI of 903c346 Q1 stopped the model bench's judged cycle at
10 ns in the N2 fault's copy (tt, 27 C, 0.23 us after the enable edge), so
the fault was not caught, and the absent bench at 50 ns 2.78 us into its
supply ramp (fast_hot, -40 C, 3.6 V).

Cause: the same fragile path of the solver as in notes 6 and 23; the start
of the core's current is where Q1 leaves cut-off.

Fix: every bench with an enable edge runs at a largest step of 10 ns, the
model bench's judged cycle at 8 ns, the absent bench at 40 ns, and the
disable bench, whose 50 ns stopped on vdd12 at fast_hot, 125 C, at 10 ns.
Each of these steps ran through at every point of its bench in the
clean-clone CI of 688132f; at another step the same point may stop (pending list, q1_step_stall). The step check
(``make steps``) compares each against 2 ns.

28 A wider input PMOS raised the thin-oxide overshoot
=====================================================

Seen in a block run of one bit slice at ff, 125 C, vdd12 1.32 V: with a pin
edge of 0.2 ns, tkb rose to 1.452 V with Mlp 1 um wide, against 1.375 V at
0.3 um.

Cause: a fast input edge reaches the output through the inverter's own
gate-drain capacitance before the NMOS turns on, and the wider PMOS doubled
that capacitance. The neighbours' coupling that the wider device was meant
to hold off is gone in the bit-slice drawing (0 fF between bits inside the
leaf), and in the top cell's channel vss tracks now part the trim inputs.

Fix: Mlp back at 0.3/0.5 um.

29 Long output gates made their stack nodes worse
=================================================

Seen in the disable bench on the schematic at slow_cold, -40 C, 3.6 V: to
slow the trim switch gates, whose fast fall pulls R1's segment nodes about
0.5 V below vss at a capture (extracted), the NAND and NOR output devices
were drawn 0.3 um wide and 2 to 4 um long. The stack nodes on0 to on4 then
fell 0.71 V below vss and op5 rose 0.83 V above vdd.

Cause: the long devices' gate capacitance couples their own series nodes to
the gate edges.

Fix: none kept. The output gates are back at 2/0.5 and 2/0.6 um, and the
segment nodes' dip stays open (pending list).

30 The good latch was coupled to the window by its track
========================================================

Seen in the disable bench on the extracted cell at slow_cold, -40 C, 3.6 V,
scanning both enable edges: mg rose 0.36 V above vdd, op5 0.23 V, hpg
0.18 V and wb 0.18 V.

Cause: w, wb, mg and mgb ran side by side on Metal3 along the cell. mg is
held only by a minimum keeper after the window closes, and took 19.9 fF
from wb, whose rising edge closes the window.

Fix: mg buffered by two inverters (mgd, mgdb) before the output gates, and
the band drawn as vss, w, vss, wb, vss, mgd, vss, mgdb. mg then took
0.18 fF from wb (``make shift-coupling``) and the shifter slice's worst node
was good at 0.095 V.

31 Time steps checked against 2 ns, and the CI budget
=====================================================

Seen in CI before this step: 3,158 s on 8 cores, about 14,300 core-seconds,
because every transient without a largest step stepped at its 2 ns print
step.

Cause: ngspice caps the step at the print step when no largest step is
given.

Fix: every transient gives a largest step (10 ns with an enable edge,
note 27; 40 ns in the disable bench; 50 ns in the detector's block
samples; 0.02 of the period in the ripple bench; 5 ns from the end of the
ramp in the ramp bench), and the model bench holds its fitting cycles in one
deck and its mirror fits in another. ``make steps`` reran every bench's rows
at their binding points with every largest step at 2 ns. Every judged figure
stayed within 0.1% for a current, 0.01 points for a percent, 1 ns, 1 mV and
0.01 step (largest moves: 0.95 mV of good_above_shifters at slow_cold,
3.0 V; 0.00076 us of settle_us at slow_cold, -40 C, 3.0 V), except the ramp
bench's ready_guard at fast_hot after a 1 ms ramp: 52.5 ns against 82.0 ns,
because the 0.5 us step after the ramp moved ready's return after the dip.
With breakpoints every 5 ns from the end of the ramp it reads 81.6 ns; the
2 ns run was made before that change, and breakpoints add nothing at a
2 ns step. CI on a clean clone with an empty HOME took 1,326 s and 8,033
core-seconds at e0426da, before the ramp change, and 1,506 s and 8,988
core-seconds at c9c7ee2, after it.

32 Supply current while vdd12 was absent from power-up
======================================================

Seen in the absent benches on the extracted cell (``signoff sim
signoff/licta.toml absent absent_on``, before the fix): with en low after a
10 us vdd ramp and vdd12 held at 0 V, 51.5 to 118 uA at tt and 40.8 to
95.7 uA at slow_cold over 3.0 and 3.6 V and -40 to 125 C, against 100 nA;
with en high, 109.9 uA less the legs at tt, against 80 uA. The off bench
and vdd12_off_current run with vdd12 up from the start, and the shift
bench's pair current came from an operating point, so none showed it.

Cause: with vdd12 at 0 V and the pins low, both pull-downs of each level
shifter are off (Mna's gate is the pin, Mnb's the unpowered thin-oxide
inverter's output). Nothing resolved the cross-coupled PMOS pair, sb
settled between the rails and the inverter on sb conducted from vdd to vss.

First attempt: Mnh (0.3/2 um, drain s, gate sb) alone, to hold s low and
so code 0. It met the rows at tt and fast_hot, but in CI (clean clone of
3450f39) slow_cold at -40 C, 3.0 V drew 79.2 uA: the ramp left s high and
sb at 1.16 V, where Mpb held s against Mnh and sb floated, with nothing to
pull it down but leakage.

Fix: Mnk (drain sb, gate s) beside Mnh, both 0.3/1 um, so each pair is a
full latch that rests at a rail whichever way the ramp tips it; the
replica still says bad, and code 0 is taken. Each keeper is off once its
gate's node is pulled low, so neither adds a static path at any code or
enable state. Then 0.015 to 8.0 nA disabled (fast_hot, 125 C, 3.6 V) over
all 18 points. Three more changes followed:

- The keepers hold each shifter's flip until the pulled node is near their
  threshold, about 30 mV of vdd12 later than before, as the replica's Mrk
  does for its pair, and good_above_shifters read -5.7 mV (slow_cold,
  3.0 V, detector bench, with Mnh alone). Mrn narrowed from 2 to 1.6 um
  moves the replica's flip after them (1.0 um moved it 106 mV, and the
  replica never flipped at slow_cold, 3.6 V).
- The slower replica leaves the good latch holding bad for about 4 ns after
  each enable edge, and mg's return kicked mgb 0.108 V above vdd through
  1.3 fF of wiring (disable bench, slow_cold, -40 C, 3.6 V). The good
  latch's inverter now gives mgb on its far side and mgb runs a track
  higher: 0.55 fF.
- With vdd12 at 0 V each pair has two held states and an unstable one, and
  operating points landed on or failed near it: a detector capture deck's
  operating point failed, and the shift bench's pair current read 7.0 uA
  at fast_hot. Both decks now power up from 0 V, as a chip does. The
  disable bench (stopped at fast_hot, 125 C), the ramp bench (stopped after
  a 1 ms ramp at tt in the same CI run) and the absent benches give vdd12
  the 1 pF of the chip's wiring, where each stopped on a stiff vdd12.

33 Metal1 too close beside the vdd12 bar
========================================

Seen in a clean checkout of b128209 by a check of the kit's rules outside
the project, then in ``make wide-space``: one M1.e item in licta_shift at
(60.89, 5.35) um, the same in licta at (64.89, 5.35) um. signoff's DRC
reported none.

Cause: licta_shift's vdd12 bar (0.35 um wide) ran 0.20 um below the vss
strap under the NMOS row (0.39 um wide) for 119.8 um. Beside a Metal1 line
wider than 0.3 um, over a run of more than 1.0 um, the space must be
0.22 um. The kit's deck checks this rule as a shielded separation, which
does not report it.

Fix: the bar is 0.32 um wide, 0.23 um below the strap. ``make wide-space``
checks M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5 without shielding on
all seven cells, as part of ``make test``; in the clean-clone CI of
688132f it found no item. The kit's deck, run with signoff's own options on
a 20 um case of the same geometry, reports no item either.
