.. ==========================================================================
.. design_review.rst   Findings of the plan reviews and their cover
.. ==========================================================================

=========================
Licta design review table
=========================

1 First review
==============

The plan was reviewed before design work by reviewers who worked cases by
hand against the kit's model cards. Each finding is listed below with its
failing case, its severity, the fix and the bench, corner and row that cover
it. Unless a row says otherwise, the figures come from ``signoff run
signoff/licta.toml`` (kind models) on the extracted netlist of the drawn top
cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Rd driven from an inverter on cmp with Cd held at vss drew 6 to
       12 uA at fast_hot while disabled, and ready rose at the enable edge
       with every leg at zero.
     - high
     - Rd is driven by AND(cmp, started, en_i, supply good), a NAND4 and an
       inverter in licta_ready, and Cd is held at vss by an NMOS on en_b, so
       both ends of Rd sit at vss when disabled.
     - off bench at every corner, -40, 27 and 125 C (off_current, 3.49 nA
       at worst); enable bench at every corner, 3.0 and 3.6 V, -40 and
       125 C over four cycles (ready_time, ready_guard)
   * - R2
     - The ready delay ran from the kick, which trips cmp within tens of
       nanoseconds, leaving about 60 ns of guard at fast_hot.
     - medium
     - The AND also takes started, so the delay begins at the kick
       release, and Rd x Cd is about 0.4 us (rhigh 400 kohm, cap_cmim
       0.94 pF).
     - enable bench at every corner and point (ready_guard 50.4 ns at
       worst); the crossing ff, bcs, 125 C, 3.0 V in section 3
   * - R3
     - On the disable edge the ng clamp acted before ready fell, so a leg
       was 5% low 1 to 3 ns before ready at slow_cold.
     - medium
     - ready is a NOR with en_b, and the clamps run from off and off_b,
       which now follow en_b through an RC delay (C1).
     - enable bench, all four falling edges, legs sensed at the pin ahead
       of the 1 pF wire load (ready_guard, ready_guard_margin)
   * - R4
     - A pure rhigh sink against VBE/R1 put the trip between 35% and 80%
       of final over the corners.
     - medium
     - Two repeated core copies against the half-nominal sink put the trip
       at 17% to 32% of final, and with R2 cmp only has to show that the
       core runs.
     - operating bench at every corner and point, sink_copy_ratio 0.167
       (slow_cold, -40 C, 3.0 V) to 0.318 (fast_hot, 125 C, 3.6 V)
   * - R5
     - A diode-stack cascode bias left about 0.19 V across each leg mirror,
       which puts it in triode at fast_hot.
     - medium
     - pc comes from a replica leg fed from pg, so each mirror keeps
       I x Rb across it (C5 for the choice of Rb).
     - operating bench at every corner and point (mirror_headroom)

2 Second review
===============

The first cut was read again with cases outside the locked points
(crossings, supplies and temperatures inside each corner, ramps with en tied
high, brown-outs, 200 mismatch samples), and the new sections of the plan
were read against the sign-off command's rules.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - ff, -40 C, 3.6 V: the NAND's output edge kicked cmp, which reached pg
       through the copies, and a leg stepped 6% before ready fell
       (guard 0.29 ns).
     - high
     - cmp reaches the NAND through two inverters, and the clamps follow a
       300 kohm and 0.38 pF RC stage in licta_pdn, so they act well after
       ready falls (failure notes 4 and 5).
     - enable bench at every corner and point; ready_guard_margin
       (at least 20 ns): 50.4 ns at fast_hot, 125 C, 3.6 V
   * - C2
     - cmp tripped while every leg was still at zero, because the copies
       did not pass through the leg path.
     - medium
     - Each copy runs through a cascode biased from pc (Kc1, Kc2), so cmp
       trips only once the leg path carries current.
     - enable bench at every corner and point (ready_guard, both edges of
       all four cycles, 50.4 ns at worst)
   * - C3
     - With en tied to vdd, ready followed the supply up on ramps and stayed
       high on a dip to 1.0 V while the legs were 88% low.
     - medium
     - A supply monitor in licta_ready compares vdd - ng, the headroom of
       P1, with the threshold of Mv, and holds ready low through the NOR
       and the delay driver. On the 1 ms ramp ready rises at 2.33 V
       (fast_hot), 2.63 V (tt) and 2.86 V (slow_cold), after every leg is
       within 5% of final (from 2.03 to 2.13 V) and below 3.0 V at every
       corner.
     - ramp bench at 10 us and 1 ms (ramp_ready_guard, at least 0 ns):
       1091 ns at worst; the voltages are its ready_supply_v and
       legs_settled_us
   * - C4
     - x0 to x3 rose 0.36 to 0.50 V above vdd on every disable edge, and
       several inner nodes floated in power-down.
     - medium
     - x0 to x3 and the copy nodes y1, y2 are held at vdd by PMOS on off_b,
       and sv by Nvh. x0 now peaks 44 mV above vdd for a few nanoseconds.
       The nodes that still float are listed in section 4 with the reason
       that they cannot matter.
     - off bench (off_current); a scratch transient of the schematic over
       one cycle at every corner, 3.6 V, -40 and 125 C
   * - C5
     - At fast_hot M0 had vds 0.441 V against vdsat 0.466 V, because the
       all-rhigh Rb lost a third of its drop when hot.
     - medium
     - Rb is four rppd units (about 60 kohm, +170 ppm/K), so I x Rb grows
       with the current and slightly when hot.
     - operating bench at every corner and point (mirror_headroom, at
       least 0.1 V): 0.151 V at slow_cold, 125 C, 3.0 V
   * - C6
     - off dipped to -0.5 V on every disable edge. The kick's size note was
       not true at the corners. The mismatch bench compared one pair, and a
       200-sample run lost a sample.
     - low
     - The RC stage removes the dip (below 0.1 mV). The kick note in
       licta_startup now gives what a scratch transient measured at every
       corner and point (1.2 to 3.4 times the core current, overshoot up to
       13%, release 0.16 to 0.27 us). The mismatch bench scores every pair,
       and the solver settings and Q1's self-heating flag let every sample
       finish (failure notes 6 and 8).
     - mismatch bench (leg_mismatch 1.79% from 40 samples; 1.90% from a
       200-sample run with every sample finished)
   * - P1
     - The benches probed nets inside a loaded wrapper, which a flat
       extracted licta does not have.
     - high
     - Every deck instantiates licta at its top level with the loads
       beside it. loop, mismatch, operating and coupling are command
       benches that read the flat netlist.
     - every bench runs on the extracted top cell in signoff/licta.toml
   * - P2
     - 4 fF from en_b into pg would make ready_guard negative.
     - high
     - pg, ng and pc run on Metal4 between vss tracks over a vss Metal3
       plane (failure note 9), and the leaves keep them away from switching
       nets.
     - coupling bench (pg_coupling, at most 1 fF): 0.094 fF
   * - P3
     - A fault that patched only the schematic was not simulated once the
       layout was.
     - high
     - Each circuit fault patches layout/licta_core.py and the schematic
       together and rebuilds both. The second, n2_narrow, draws N2 at half
       the width of N1, which the model's equations do not hold.
     - faults check of signoff/licta.toml: r1_lengths_swapped caught by
       leg_current_typ (7.14 uA), n2_narrow by model_agreement (15 to 28%
       at tt)
   * - P4
     - The model's error was zero by construction.
     - medium
     - The model bench takes VBE and R1 from Q1 and the R1 string alone at
       -25, 0, 50 and 100 C, k and vknee from the leg mirror alone, and
       settling and leakage from enable cycles of the whole circuit at 0
       and 100 C. It judges the model at -40, 27 and 125 C and prints each
       fit's residual.
     - model bench, row model_agreement at every corner and temperature:
       at most 1.16% (slow_cold, -40 C)
   * - P5
     - The mismatch estimate's core terms were set against a figure with
       one more term.
     - medium
     - tcl/mismatch_estimate.tcl sums each device's draw over every node
       it moves before the root-sum-square, and sets the core terms
       against the core arm current through R1 and the pair terms against
       every leg pair. One leg's sigma comes out 1.13 times the core terms
       in the estimate and 1.14 to 1.17 times in the Monte Carlo run, less
       than the 1.24 to 1.43 that the finding gave.
     - ``make mismatch-compare``: every figure within the 2-sigma band of a
       200-sample sigma (ratios 0.976 to 1.056), recorded in the datasheet,
       section 10

3 Crossings
===========

Each block's shortest bench (bias, enable, off) was run once, outside CI, at
the crossings of the ranges by ``make crossings`` (303 s on 8 cores), on the
extracted netlist of the drawn top cell. Each crossing was run at 3.0 and
3.6 V and at -40 and 125 C like the locked corners. No block stopped working
and every row that applies was met (leg_current_typ holds the typical corner
only and is not judged there). Against the typical 9.909 uA the legs stay
within 0.805 to 1.255 of typical. The table gives the range or the worst
figure of each. An earlier run on the schematics, before the layout, gave
the same verdicts, with leg currents within 1.2% of these.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - Leg current (uA)
     - Settling (us)
     - Ready guard (ns)
     - Off current (nA)
   * - ss, bcs passives (3.6 V, -40 C)
     - 12.35 to 12.43
     - 0.382
     - 53.7
     - 0.94
   * - ff, wcs passives (3.0 V, 125 C)
     - 7.98 to 8.19
     - 0.404
     - 97.7
     - 3.07
   * - ff, typical passives (3.0 V, 125 C)
     - 9.70 to 9.82
     - 0.371
     - 72.5
     - 3.07

4 Nodes that float in power-down
================================

The list below was made by reading each leaf's netlist for the state of
every node with en low, not by a simulation of each node. Every node not
listed is driven or held at a rail in power-down. The nodes below are left
floating or are held only weakly, for the reason given; rt and nr were seen
at about 0.1 V in a scratch transient of the off bench at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Node
     - Why it cannot matter
   * - ks (licta_startup)
     - Mk stays on while k is held low, so ks sits about one threshold
       above ng, which the clamp holds at vss (1.13 V at fast_hot, 125 C,
       3.6 V, from the disable bench).
   * - rt, nr (licta_ready)
     - Rs is switched off at the top, so both ends leak to vss through the
       diode Nr (about 0.1 V). Ns then carries nothing, and cmp is held by
       Ncm.
   * - vs (licta_ready)
     - Mv has its gate on ng at vss, so vs follows sv, which Nvh holds at
       vss, to within one threshold.
   * - o1, o2 (NOR3), a1 to a3 (NAND4)
     - Inner nodes of series stacks whose every device is off. The outputs
       are held by the parallel devices that are on (ready by ON2 on en_b,
       nd by the PMOS on started, en_i and so).

5 Noted items
=============

The reviewers also noted the items below, which are not faults.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Item
     - Outcome
   * - hv gates are rated for 3.3 V at 27 C, and the supply reaches 3.6 V
     - No change is possible without easing the specification. Every hv
       device is at the rated length or longer (0.6 um NMOS, 0.5 um PMOS),
       and the datasheet states the case in section 8.
   * - Drift null near 80 to 85% rhigh
     - With the measured VBE of Q1 and the kit's coefficients the least
       worst drift is at 78% rhigh by resistance. R1 is 78.4% rhigh
       (56.8 of 72.5 kohm), and drift_typ is 2.07% at tt.
   * - Leg-pair mismatch about 1.5% for 3 sigma
     - Each pair of legs has a sigma of 0.38% to 0.41% (about 1.2% for
       3 sigma) in the 200-sample run. The row takes the pair furthest
       apart in each sample, which gives 1.90%. The hand estimate gives
       1.17% for 3 sigma, because the leg PMOS runs at a gm/I of 3.6 per
       volt at 10 uA, not the 5 per volt of the plan.
   * - The kit's resistor mismatch draws have a mean of one sigma
     - The kit draws each rhigh and rppd unit's mismatch as gauss(1, 1),
       so every unit sits one sigma of its own mismatch high on average.
       The Monte Carlo mean of the core arm current is 9.915 uA against
       10.033 uA at the nominal operating point of the schematic (-1.18%,
       -1.17% predicted from the draws). The sigma is not affected. Any
       mean from a mismatch or distribution run carries this shift, which
       the datasheet states in section 9.
   * - rhigh warnings near vdd
     - The kit's rhigh model prints "V(i1,c) voltage is greater than
       specified by vmax" for the Rs and Rd units of licta_ready, whose
       ends sit near vdd above their vss body. The R3 CMC model only warns
       there and changes no current. The kit's card sets no vmax for rhigh,
       so why the compiled model warns was not found.
   * - Routing above the cell
     - Closed in round 3 (D4): a vss sheet on Metal5 covers the quiet
       tracks and the core and mirror, and the LEF now obstructs Metal1 to
       Metal5 over the whole cell.
   * - Run time
     - In CI on a clean clone, ``signoff run signoff/licta.toml`` on the
       extracted top cell spent 385 s on its rows and 316 s on its two
       circuit faults on 8 cores, with the model bench in both, and the
       whole of ``make test`` took 725 s.

6 Third review
==============

The drawn circuit was read again by a designer, a layout engineer, a reader
of the model and datasheet, and with cases run on the extracted netlist that
the benches did not hold; the plan's new sections (trim, trim register,
1.2 V leg) were read too. The rows below are the project's own in
signoff/licta.toml and signoff/licta_layout.toml. Unless named otherwise,
each figure is from ``signoff run signoff/licta.toml --only spec`` on the
extracted cell with the trim (the run before the off strap of licta_core was
moved, see D1 and pg_coupling below).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The legs, drawn as one 10 um device against P2's two 5 um units,
       read 0.65 to 1.1% below the core.
     - medium
     - Every PMOS on pg (legs, replica, ready copies, start-up sense) is
       built from P2's 5 by 4 um unit, one unit each way. The rest of the
       error came from the mirror's vds (0.6 V against P2's 1.15 V), so Rb
       has 23 units and each mirror keeps about 0.8 to 0.9 V (failure
       note 21).
     - leg_core_ratio (within 0.3%): -0.09% to -0.20% over every corner
       and point
   * - D2
     - A 200 ns dip of vdd to 1.0 V left Cd charged, and ready came back
       while the legs were 11 to 38% off.
     - medium
     - Ncs (2 by 0.6 um) empties Cd on any trip of the supply monitor,
       within about 15 ns of the trip at fast_hot. On the falling edge of a
       100 ns ramp (23 mV/ns) ready still lags the legs by 6 to 31 ns,
       because pg cannot follow the supply that fast; the datasheet states
       the slew.
     - ramp bench with the dip, ramp_ready_guard (at least 0 ns): 81.8 ns
       at fast_hot, 1 ms ramp
   * - D3
     - o1 and o2 of the ready NOR rose 0.67 V above vdd on the disable
       edge.
     - medium
     - Holds on o1 and o2 (on en_i, as wide as OP2), a hold on the
       replica's series node fm, BP2 four times wider. The scan of every
       inner node then found the shifter nodes sb1 and sb3 of licta_shift
       at 0.60 to 0.66 V above vdd, kicked through the data gates when the
       vdd12 detector resets, and ks (0.15 V) and cmp (0.11 V); these stay
       in the pending list.
     - disable bench, node_overshoot (at most 0.1 V): 0.66 V, missed
   * - D4
     - The quiet nets were open to chip routes on Metal5 (3.4 fF from a
       100 um route along pg).
     - medium
     - Metal5 vss sheet over the quiet band and the core and mirror (cut
       into 8 um strips, as the deck's slit rule asks), tied to the vss
       shield tracks through Via4; the LEF obstructs Metal1 to Metal5 over
       the whole cell. The coupling through the slits from a route above
       is not measured yet.
     - pg_coupling; LEF check of licta_layout
   * - D5
     - More than half of the drawn block was empty.
     - medium
     - Not done in this step: the six leaves sit in one row, and the trim
       made the cell 498 by 92 um.
     - block_area (at most 15,000 um2): 45,900 um2, missed
   * - D6
     - The power pins were hard to reach.
     - medium
     - vdd, vss and vdd12 run as 3 um TopMetal1 stripes along the block,
       with their pins there.
     - LVS and LEF check of licta_layout
   * - D7
     - No fill blocking.
     - low
     - The kit's nofill layers over N1/N2, P1/P2, R1 with its segments,
       the mirror rows, the ready copies, Ms and the quiet tracks.
     - drawing
   * - D8
     - M0/M1 against M2/M3 source-drain offset, Q1's open ring, en beside
       ready for 92 um.
     - low
     - D1's unit rule; a closed ptap ring round Q1; en and ready now run
       three tracks apart. ``make antenna`` (the kit's deck, one thread)
       reports no item; the first drawing with the trim had 55 at the trim
       inputs (failure note 20).
     - drawing, ``make antenna``
   * - D9
     - The replica branches drew 20 uA.
     - low
     - Both branches at a quarter of a leg (MfA and MfB in series, Nd, Nk
       and Mpc at a quarter width, Rb of 23 units).
     - on_current (at most 80 uA): 37.6 uA at tt
   * - D10
     - The legs' state when disabled and their disable pulse were not
       stated.
     - low
     - Measured by the disable bench at 3.6 V: a peak of 16.0 to 31.1 uA
       into the monitor load and 0.85 to 1.31 pC in the microsecond after
       the edge, the leg's own charge included. A monitor that integrates
       over a millisecond sees 10 nC from a leg, so the pulse is under
       0.02% of it and is left. The datasheet's port table says the legs
       are high impedance when disabled.
     - disable bench
   * - D11
     - The node list gave ks at vss.
     - low
     - Corrected in section 4.
     - disable bench (ks 1.13 V above vss at fast_hot)
   * - D16
     - 1 MHz supply ripple reached the legs.
     - low
     - Mean shift measured, 0.002% at most; the leg ripple at 1 MHz is
       0.33% peak to peak at tt. Its cause was not traced.
     - ripple bench, ripple_shift (within 0.1%)
   * - T1
     - Five bits could not give both range and a 1% trimmed error.
     - high
     - Six bits with a step of 0.96% of R1 (ladder of the trim bench).
     - trim_error (within 1%): 0.35% at slow_cold; trim_window (within
       5%): -2.94% at fast_hot
   * - T2
     - With vdd12 off the shifters gave a random code.
     - high
     - A vdd-domain latch open from the enable edge to the kick's release,
       and a vdd12 detector that selects code 0 (failure note 15).
     - shift bench: shift_absent, shift_late, shift_hold all 0.000%,
       shift_next 18.8% at least
   * - T4
     - A step shorter than R1's units, with mismatch at the carry into
       code 0.
     - medium
     - Each segment is one rhigh and one rppd strip of its own, 4 um wide
       (failure note 16); switches ST0 to ST4 of 80 um and ST5 of 24 um,
       so that ST5's resistance offsets the four others at the big carry.
     - trim_dnl (within 0.5 step): 0.13 at slow_cold; trim_dnl_mismatch:
       -0.26 to 0.22 over 20 samples; trim_monotonic
   * - T3, T5
     - The 1.2 V leg's compliance floor and its area.
     - high, medium
     - Belong to the 1.2 V leg, which is not built yet (pending list).
     - none yet
   * - D12 to D15
     - The model's card, supply and settling terms, the tester's window,
       the datasheet's sections.
     - medium
     - Open for the model and datasheet step (pending list, model_trim).
       The model's R1 now includes the trim switches at code 0, which
       took model_agreement from 24% to 0.23% at tt.
     - model_agreement

The trim's drift at the ends of the code misses its row: trim_drift
(within 0.3% of the untrimmed drift) is 0.50% at fast_hot (code +28) and
0.20% at slow_cold (code -17). A trim of R1 moves the current, and VBE's
slope moves with it by about VT ln(1.28) over 300 K, which alone accounts
for about 0.5% over -40 to 125 C. The row stays pending.

The crossings (``make crossings``) were not run again for this step.

7 Fourth review
===============

The trim as first drawn was read again by a designer, a layout engineer, a
reader of the benches and documents against CI's output, and with cases on
the extracted cell that the benches did not hold; one more reader took the
changed plan (time steps, detector, thin oxide). Each item below gives its
failing case and what now covers it. Unless named otherwise, each figure is
from the CI run named in the README's results (a clean clone of c9c7ee2
with an empty HOME), on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - CI took about 14,300 core-seconds, because every transient stepped
       at 2 ns without a largest step.
     - high
     - Every transient gives a largest step: 10 ns where an enable edge
       starts the core (Q1 stopped at 20 to 50 ns, failure note 27),
       40 ns in the disable bench, 50 ns in the detector's block samples,
       0.02 of the period in the ripple bench, 5 ns after the ramp in the
       ramp bench. ``make steps`` reruns each row's binding point at a
       2 ns step and compares by unit (failure note 31). The model bench
       merges its fit decks.
     - ``make steps``; CI 8,988 core-seconds against 9,600
   * - E2
     - Shifter nodes rose 0.6 V above vdd on every disable edge, coupled
       from the detector's outputs.
     - medium
     - licta_shift drawn as six bit slices with vss between slices, between
       the global tracks and beside every trim, tkb, sb and s route; wm held
       by the started PMOS in power-down; gx removed with the gating before
       the latch. Coupling into sb, s and tkb from outside their bit is at
       most 0.045 fF (``make shift-coupling``).
     - disable bench, both enable edges at codes 0 and -1, node_overshoot:
       0.092 V (off) in CI; licta_shift's worst node good, 0.092 V at
       slow_cold, -40 C, 3.6 V, in a disable run of the same drawing
   * - E3, F2
     - good asserted below the shifters' flips, so a slow vdd12 could be
       captured as a random or split code with ready high.
     - medium to high
     - good comes from a replica pair whose pull-down is longer (Mrn
       0.6 um, with a keeper and a weak pull-up that make it read bad at
       any vdd without vdd12, failure note 24), preset by en_b, and is
       latched beside the code; code 0 is selected after the latches.
     - detector bench: good_above_shifters 27.8 mV (slow_cold, 3.0 V), good_below_vdd12
       74.8 mV (slow_cold, 3.6 V) (each margin less 4.5 sigma of 20 samples);
       capture_absent, capture_coded 0 bits; shift_race, shift_late 0%
   * - E4, F3
     - Thin-oxide inputs reached 1.45 V with neighbouring pins switching.
     - medium
     - The bits' inputs are parted by vss in the leaf and in the top cell's
       channel; the input PMOS stays 0.3 um, because a wider one lifted tkb
       by its own feedthrough (failure note 28).
     - shift bench, pins with 0.2 ns edges, neighbours opposite:
       thin_oxide_overshoot 0.067 V at slow_cold
   * - E5
     - The trim's DNL rows judged only the schematic string.
     - medium
     - The carry bench runs the extracted cell at each bit's carry; every
       trim row's text names its netlist and temperature. The fault
       segment_length_wrong, in the drawing alone, is caught by it.
     - trim_dnl_extracted 0.113 step at slow_cold
   * - E6, E7, E8, F4, F5
     - Floating Metal5 strips, the block three times its area, R1's
       dummies, the LEF over the MIMs, the floorplan sketch.
     - medium to high
     - Belong to the compact floorplan, the next step (pending list).
     - block_area (pending)
   * - E9
     - trim_drift missed by 0.2% at the ends of the code.
     - medium
     - Second attempt: every segment takes an rhigh share of 0.86 against
       0.74 in the fixed part, which keeps R1 and its share at code 0.
     - trim_drift -0.054% at fast_hot (0.50% before)
   * - F1
     - The time-step check could not be applied as written.
     - medium
     - Tolerances by unit, at each row's binding point, with the events
       that no source breakpoint sets.
     - ``make steps``
   * - E2, E4 (drawing)
     - Neighbouring trim tracks in the top cell's channel coupled 0.4 to
       3.7 fF into each other.
     - medium
     - vss tracks between the trim inputs in the channel, tied to the vss
       rail in the left margin; trim to trim now 0.04 fF at most.
     - ``make shift-coupling``; thin_oxide_overshoot
   * - Scan of both edges
     - Scanning the enable edges too (item E2's fix) found nodes above vdd
       in licta_ready (the copies' cascode nodes 0.45 V, o1 0.14 V, nd
       0.10 V), licta_pdn (dp 0.10 V) and licta_shift (mg 0.36 V, op5
       0.17 V, hpg, wb, good), and a3 in licta_ready 0.40 V below vss on the
       disable edge.
     - medium
     - Dummies Dc1 and Dc2 gated by off take back the holds' charge on the
       cascode nodes, and vs runs away from y1; Ho1 1 um, AP2 2 um, P3
       0.3 um; Ha3 holds a3 from en_b; mg buffered and the band parted by
       vss (failure note 30); the sign bit's gate a NAND and an inverter.
     - node_overshoot: 0.092 V (off, slow_cold, -40 C, 3.6 V); licta_ready's
       and licta_pdn's nodes at most 0.077 V in the disable runs made
       while they were mended
   * - Segment dip
     - At a capture that turns trim switches off, R1's segment nodes fall
       0.39 to 0.54 V below vss at every corner.
     - medium
     - Not mended. Slowing the switch gates with long output devices made
       the gates' own stack nodes worse (failure note 29).
     - node_below_vss, pending
   * - Smaller findings
     - The legs overshoot 10 to 21% about 210 ns after en; ready lags 40
       to 55 ns on a 23 mV/ns fall; xready_a3 dipped 0.39 V; the datasheet
       and README figures predated the trim; n2_narrow's comment and two
       test names in the figure tests.
     - low
     - The datasheet states the overshoot (covered by ready) and the lag;
       a3 is held (above); the README's results come from one CI run;
       the patch says that leg_current_typ fails too (8.53 uA); the test
       names are unique.
     - README, datasheet sections 6, 7 and 13
   * - vdd12 absent
     - vdd12 off from power-up left every shifter unresolved: 41 to 118 uA
       disabled (absent bench, before the fix).
     - high
     - Keepers Mnh and Mnk make each shifter a latch; Mrn narrowed
       (failure note 32).
     - absent_off_current, absent_on_current

The review of the changed plan also found that the replica must be read bad
at power-up with en tied high, which the first replica did not do (failure
note 24). The trim pins' own change while disabled pulls the shifter nodes
0.10 to 0.31 V below vss (CI run of 512aba7, since each shifter became a
latch); no row holds it yet, and it stands on the pending list with the
segment dip.
