.. ==========================================================================
.. design_review.rst   Findings of the plan reviews and their cover
.. ==========================================================================

=========================
Licta design review table
=========================

1 Findings
==========

The plan was reviewed before design work by reviewers who worked cases by
hand against the kit's model cards. Each finding is listed below with its
failing case, its severity, the fix and the bench, corner and row that cover
it. A second reading of the plan later raised case S1. Figures come from
``signoff run signoff/licta.toml`` on the schematics, kind models.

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
     - Rd is driven by AND(cmp, started, en_i), a NAND3 and an inverter in
       licta_ready, and Cd is held at vss by an NMOS on en_b, so both ends
       of Rd sit at vss when disabled.
     - off bench at every corner, -40, 27 and 125 C (off_current);
       enable bench at every corner over four cycles (ready_time,
       ready_guard)
   * - R2
     - The ready delay ran from the kick, which trips cmp within tens of
       nanoseconds, leaving about 60 ns of guard at fast_hot.
     - medium
     - The AND also takes started, so the delay begins at the kick
       release, and Rd x Cd is about 0.4 us (rhigh 400 kohm, cap_cmim
       0.94 pF).
     - enable bench at every corner (ready_guard, leg_settle). The
       crossing ff, bcs, 125 C, 3.0 V is not run yet and is listed.
   * - R3
     - On the disable edge the ng clamp acted before ready fell, so a leg
       was 5% low 1 to 3 ns before ready at slow_cold.
     - medium
     - ready is a NOR with en_b and the clamps run from off and off_b. The
       first simulation still showed a race of 0.06 to 0.09 ns, so the
       ready detector's holds and the start-up switches were moved to off
       and the third inverter was slowed (failure note 1).
     - enable bench at every corner, all four falling edges (ready_guard);
       legs sensed at the pin ahead of the 1 pF wire load
   * - R4
     - A pure rhigh sink against VBE/R1 put the trip between 35% and 80%
       of final over the corners.
     - medium
     - Two repeated core copies against the half-nominal sink put the trip
       near 25% of final, and with R2 cmp only has to show that the core
       runs.
     - enable bench at every corner (ready_time): ready rises at every
       corner, so cmp trips. The sink-to-copy ratio itself is not printed,
       because no bench measures the sink current yet.
   * - R5
     - A diode-stack cascode bias left about 0.19 V across each leg mirror,
       which puts it in triode at fast_hot.
     - medium
     - pc comes from a replica branch: a pg copy into an NMOS sink that
       pulls through a replica cascode (same size, current and well as a
       leg cascode) and 57 kohm of rhigh from vdd, so each mirror keeps
       I x Rb across it.
     - bias bench at every corner, 3.0 and 3.6 V, -40 and 125 C
       (leg_current_low, leg_current_high), with vds_leg_v printed: 0.44 V
       at fast_hot to 0.68 V at slow_cold. The mirror's vdsat is not
       printed.
   * - S1
     - The whole circuit is never laid out, so the rows that the
       specification requires extracted are judged on schematics with
       guessed wire loads.
     - high
     - Not built yet. The top level is to be drawn from the five leaves,
       and every row that is required extracted is to be judged on it in a
       configuration of kind analog with DRC, LVS and extraction. Only the
       schematic and model rows stay in kind models.
     - listed in signoff/pending (layout_licta, extracted_rows)

2 Noted items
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
       and the datasheet is to state the case.
   * - Drift null near 80 to 85% rhigh
     - With the measured VBE of Q1 and the kit's coefficients the least
       worst drift is at 78% rhigh by resistance. R1 is 78.4% rhigh
       (56.8 of 72.5 kohm), and drift_typ is 2.2% at tt.
   * - Leg-pair mismatch about 1.5% for 3 sigma
     - The fixed-seed Monte Carlo gives 1.25% for 3 sigma of the first
       against the last leg (40 samples, tt).
   * - The hand estimate's core terms move every leg together
     - To be set against one leg's spread when the Tcl estimate is built.
   * - About 84 runs, 10 minutes on 8 cores
     - A whole ``signoff run`` took 72 to 86 s on 8 cores. The 1 ms ramp
       runs with its largest step set by the ramp.
