.. ==========================================================================
.. failures.rst      Design failures met on the way, with cause and fix
.. ==========================================================================

==============================
Licta design failure notes
==============================

Each note gives the failing case, its cause and the fix, with the run that
showed it.

1 Ready fell after a leg had moved on the disable edge
=====================================================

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
