==============================================
Licta 10 uA current reference, IHP SG13G2
==============================================

1 Function
==========

Licta is a self-biased 10 uA current reference in hard IP on IHP SG13G2. It
biases the on-chip IDDQ and IDDX supply-current monitors of a mixed-signal
chip through four output legs, and its ready pin tells the tester when the
legs have settled. The core is the VBE/R1 cell of "The Application of IDDX
Test Strategies in Analogue and Mixed Signal ICs" (section 3, Fig. 1). A
diode-connected npn13G2 gives VBE, the NMOS pair N1/N2 copies it onto R1,
and the PMOS pair P1/P2 forces equal arm currents, so each arm carries
VBE/R1. R1 is a string of rhigh and rppd units (78% rhigh by resistance)
whose temperature coefficients let R1 follow VBE. Licta is powered only
during test. It wakes within 1 us of enable and draws a few nanoamperes
when off.

Every figure in this datasheet comes from the extracted netlist of the drawn
top cell, unless the text says otherwise. The run that made it is named in
each table. ``signoff run`` means ``signoff run signoff/licta.toml``, which
judges every row of the specification at the corners tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 125 C,
bcs passives), and over each row's supplies and temperatures.

2 Block diagram
===============

The cell holds five blocks, wired as below.

::

   en ─> licta_pdn ─ en_b, en_i ──────────────────────────> licta_ready ─> ready
            │  └─ RC delay ─ off, off_b ─> clamps              ^  ^  ^ started
            v                                                  │  │  └ ng (supply monitor)
   licta_startup ─ kick ─> ng <─ licta_core ─> pg ─┬─> licta_mirror ─> iout0..iout3
          ^  (sense copy of pg)                    │        └ pc ─────┘
          └──────────────── pg ────────────────────┴─> licta_ready (two cascoded copies)

The blocks have the functions in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - licta_core
     - Q1, the pairs N1/N2 and P1/P2 and R1, about 10 uA in each arm
   * - licta_startup
     - static kick into ng, released once a copy of the core current has
       charged its capacitor; gives started
   * - licta_pdn
     - enable inverters and an RC clamp delay; clamps pg, ng and pc when
       disabled
   * - licta_mirror
     - four cascoded PMOS legs with a replica bias for the cascodes
   * - licta_ready
     - current comparator against a half-nominal rhigh sink, supply
       monitor, rhigh and cap_cmim delay, Schmitt trigger and output NOR

3 Ports
=======

The cell has the ports in the next table, in the order of the subcircuit
licta. When en is low, ready is held low and every inner node sits at a
rail or at a level listed in the design review table (section 4).

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - common ground and substrate
   * - en
     - input
     - enable, active high, CMOS levels of vdd
   * - ready
     - output
     - high once every leg has settled, low within one gate delay of en
       falling, CMOS levels of vdd
   * - iout0 to iout3
     - output
     - 10 uA sourced into a monitor input, compliance from vss to
       vdd - 1.4 V. High impedance when disabled: each leg leaks a fraction
       of a nanoampere into its load, so a monitor input needs its own
       pull-down to sit at a defined level
   * - vdd12
     - supply
     - 1.08 to 1.32 V, the 1.2 V domain of the trim inputs. It may be off
       while vdd is on, from power-up or later: each level shifter then
       rests at a rail, and the trim takes code 0 (currents in section 7)
   * - trim0 to trim5
     - input
     - signed trim code c of R1 (trim5 the sign, two's complement), CMOS
       levels of vdd12, taken at each enable edge and held while en is
       high. All low is the untrimmed circuit

4 Operating conditions
======================

Licta is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 3.0 to 3.6 V
     - sg13_hv devices throughout
   * - Junction temperature
     - -40 to 125 C
     -
   * - Leg load
     - diode-connected sg13_hv_nmos, W 5 um, L 1 um, with 1 pF
     - as at a monitor input; any voltage from vss to vdd - 1.4 V
   * - Enable source
     - 1 kohm, 1 ns edges
     - high for at least 2 us before ready is read
   * - ready load
     - one hv inverter and 50 fF
     -

5 Electrical characteristics
============================

The leg current is the mean of the four legs, averaged over the last 0.5 us
of a 5 us enable pulse. The next table gives each row of the specification
with the figure of ``signoff run`` at its worst point, from the CI run of
512aba7 that the README's results give (clean clone, extracted cell).

.. list-table::
   :header-rows: 1
   :widths: 30 20 16 34

   * - Parameter
     - Limit
     - Figure
     - Where
   * - Leg current, typical
     - 9.5 to 10.5 uA
     - 10.064 uA
     - tt, 3.3 V, 27 C
   * - Leg current, lowest
     - at least 6.5 uA
     - 8.130 uA
     - slow_cold, 3.0 V, -40 C
   * - Leg current, highest
     - at most 13.5 uA
     - 12.661 uA
     - fast_hot, 3.6 V, -40 C
   * - Drift from -40 to 125 C
     - at most 10% (stretch 5%)
     - 1.74%
     - tt, 3.3 V
   * - Leg-to-leg mismatch, 3 sigma
     - within 3%
     - 1.78%
     - tt, 40 fixed-seed samples, the pair furthest apart in each
   * - Enabled supply current, less the legs
     - at most 80 uA
     - 39.1 uA
     - tt
   * - Disabled supply current, vdd and vdd12
     - at most 100 nA
     - 19.6 nA (6.89 nA on vdd, 12.7 nA on vdd12)
     - fast_hot, 125 C, 24 to 34 us after disable
   * - Leg current at vss and at vdd - 1.4 V
     - within 1% of the diode load's
     - -0.006%
     - fast_hot, 3.6 V, 125 C
   * - Core loop gain, peak
     - at most 0.5
     - 0.268
     - fast_hot

The drift bench gives the leg current from -40 to 125 C at the three
corners in the figure below (``make plots``, from the drift bench of each
corner). The curves are flat to within 2.5% at each corner, and the corners
lie at 0.80 and 1.26 of the typical value.

.. image:: leg_temperature.png
   :alt: Leg current against temperature at tt, slow_cold and fast_hot

6 Timing
========

The figures below are the worst over four enable cycles at 3.0 and 3.6 V and
at -40 and 125 C in each corner (``signoff run signoff/licta.toml`` on the
extracted cell, CI run of 512aba7, enable and ramp benches). The
guard is the least time by which ready is low while any leg is more than 5%
from its final value, on either enable edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 16 24

   * - Parameter
     - Limit
     - Figure
     - Where
   * - Enable edge to every leg within 1%
     - at most 2 us (stretch 0.5 us)
     - 0.405 us
     - slow_cold, 3.6 V, -40 C
   * - Enable edge to ready high
     - at most 3 us
     - 0.950 us
     - slow_cold, 3.0 V, -40 C
   * - ready guard
     - at least 0 ns (20 ns in the design review)
     - 53.3 ns
     - fast_hot, 3.6 V, 125 C
   * - Lowest leg after a supply ramp, en high
     - at least 6.5 uA
     - 8.130 uA
     - slow_cold, 10 us and 1 ms ramps
   * - ready back after a 200 ns dip of vdd to 1.0 V, behind the legs
     - at least 0 ns
     - 81.6 ns
     - fast_hot, after a 10 us ramp

The trim code is taken in the window from the enable edge to the release of
the start-up kick, so a change of the trim pins reaches R1 at the next
enable edge, and vdd12 must be up before en rises for a code other than 0 to
be taken.

ready follows a falling supply only as fast as pg can follow it. In the ramp
bench's dip at fast_hot (``signoff sim signoff/licta.toml ramp --corner
fast_hot --at tramp=10u --at tedge=...``), ready fell 82 ns before the first
leg left its 5% band with 1 us edges (2.3 mV/ns), but 20 ns after it with
300 ns edges (7.7 mV/ns). On a fall of 23 mV/ns ready stays high 40 to 55 ns
while the legs are 9 to 15% low ("Licta design review", round 4, smaller
findings, on the extracted cell). ready is therefore valid for supply falls
up to about 2 mV/ns. On every rise, and after every dip, ready came back
only after the legs.

About 210 ns after en rises, just before the kick is released, the legs
overshoot their final value by 10 to 21% at every corner (same review
section). ready is low then and rises only after the legs have settled, so a
monitor that waits for ready never sees the overshoot.

The figure below shows one enable cycle at tt, 3.3 V and 27 C (``make
plots``, enable bench). On the disable edge ready falls first. The clamps
then act, and each leg carries a surge of about 20 uA for about 10 ns before
it stops, which a monitor sees after ready has fallen.

.. image:: enable.png
   :alt: Legs and ready on the enable and disable edges

7 Power-down
============

When en is low, pg and pc are clamped to vdd, ng to vss, the node between
each leg's mirror PMOS and cascode is held at vdd, and the ready detector's
sink resistor is switched off. Every node has a defined level, and no DC
path crosses the supply. The disabled supply current falls slowly after the
disable edge, so the off bench takes it from 24 to 34 us after the edge.
The next table gives both supplies' currents with en low, from the off bench
in the CI run of 512aba7 (clean clone, extracted cell, trim pins low).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Point
     - vdd current
     - vdd12 current
   * - tt, 27 C
     - 0.032 nA
     - 0.097 nA
   * - tt, 125 C
     - 2.57 nA
     - 2.36 nA
   * - fast_hot, 125 C
     - 6.89 nA
     - 12.7 nA

vdd12 feeds only the six thin-oxide input inverters of the trim pins, so
its current is their leakage (limit 20 nA, a project row).

vdd12 may stay at 0 V from power-up. Each level shifter is then a latch at
a rail, the replica reads bad and code 0 is taken. After a 10 us vdd ramp
with vdd12, en and the trim pins at 0 V, every pin together draws at most
8.03 nA (fast_hot, 125 C, 3.6 V; 0.042 to 8.03 nA over the three corners,
3.0 and 3.6 V, -40 to 125 C), and with en high the supply current less the
legs is 36.1 uA at tt (absent benches, same CI run).

8 Gate rating at 3.6 V
======================

The kit rates the gate-source voltage of its hv devices at 3.3 V at 27 C for
an NMOS length of at least 0.6 um and a PMOS length of at least 0.5 um.
Every hv device in Licta has at least that length. The logic gates of
licta_pdn and licta_ready and the clamps swing from rail to rail, so their
gates see the full supply, which is 0.3 V above that rating at the top of
the supply range. The specification's range of 3.0 to 3.6 V cannot be met
otherwise. The user should count the time spent at 3.6 V against the kit's
gate-oxide lifetime, which the kit gives for 3.3 V only.

9 Fault-free current distribution
=================================

The fault-free distribution of the leg current comes from 300 samples of
the extracted circuit at 27 C and 3.3 V with the kit's process and mismatch
statistics together, seeds 1 to 300 (``make distribution``, which runs
tcl/distribution.tcl and records its summary in doc/distribution.txt). The
kit's statistical and mismatch sections cannot simply be loaded together, so
tcl/stat_library.tcl generates a library from the kit's files in which each
statistical section takes the mismatch models. The run checks that both
kinds of variation are present, and every sample finished with its
operating point found by gmin stepping. The results are in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Leg current (uA)
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - Mean of four legs, process and mismatch
     - 9.809
     - 0.661
     - 8.085
     - 12.429
   * - Single legs, process and mismatch
     - 9.809
     - 0.661
     - 8.023
     - 12.476
   * - Mean of four legs, mismatch alone (40 samples)
     - 9.819
     - 0.078
     - 9.611
     - 9.976

The sigma is 6.7% of the mean, so mean +- 3 sigma spans 7.83 to 11.79 uA.
The distribution leans to high currents. 8 of the 1200 single legs lie
above mean + 3 sigma and none below mean - 3 sigma, and the highest lies
4.0 sigma above the mean. R1 sets the spread, because the kit's rhigh sheet
resistance varies by far more than VBE. The typical row's band of 9.5 to
10.5 uA holds the typical corner only, and 146 of the 300 samples lie
outside it. The mean lies 1.0% below the typical
9.909 uA, because the kit draws each resistor's mismatch with a mean of one
sigma, so every sample's R1 is slightly high on average ("Licta design
review table", section 5). The mismatch-only samples alone sit 0.9% low.

Within each sample the legs differ by mismatch alone, since process moves
all four together. Pooled over the six pairs, a leg pair differs by 1.17%
of 10 uA for 3 sigma, and the worst pair of each sample gives -1.87% at
3 sigma, against 1.79% in the sign-off's mismatch-only run and the limit of
3% of row leg_mismatch.

.. image:: distribution.png
   :alt: Histogram of the leg current over 300 samples

10 Matching
===========

Leg-to-leg mismatch is set by the leg mirror PMOS (10 um by 4 um each).
The specification's row takes, in each of 40 fixed-seed samples at tt, the
pair of legs that lies furthest apart, and gives 1.79% for 3 sigma (``signoff
run``). The same bench over 200 samples gives 1.90%.

The hand estimate of "The Application of IDDX Test Strategies in Analogue
and Mixed Signal ICs" (section 3.2.1) is repeated for this kit by
tcl/mismatch_estimate.tcl. It reads the sizes from the schematic netlist and
the threshold, gain-factor, size and resistor draws from the kit's mismatch
libraries, takes the sensitivities from an operating point at tt, and sums
each device's draw over every node it moves before the root-sum-square. The
next table sets it against the 200-sample Monte Carlo run of the extracted
circuit (``make mismatch-compare``). The core arm current and single legs
are in percent of their own mean, leg pairs in percent of 10 uA, all at
1 sigma. A 200-sample sigma lies within 0.90 to 1.10 of the true sigma at
2 sigma (chi distribution, 199 degrees of freedom).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Estimate
     - Monte Carlo
     - Ratio
   * - Core arm current (R1)
     - 0.809%
     - 0.827%
     - 1.023
   * - Each leg pair
     - 0.390%
     - 0.381 to 0.408%
     - 0.976 to 1.048
   * - Each leg alone
     - 0.914%
     - 0.936 to 0.965%
     - 1.024 to 1.056

Every figure lies within the sampling band. The core arm's terms are R1
(0.68%), Q1 (0.38%), N1/N2 (0.20%) and P1/P2 (0.09%). A leg pair is set by
the two mirror PMOS alone (0.28% each), because the core moves every leg
together and the cascodes add 0.002%. For 3 sigma the estimate gives 1.17%
for a leg pair, against the limit of 3%.

11 IDDQ window for the tester
=============================

The supply-current monitors take their pass/fail thresholds from Licta's
legs, so every threshold moves with the leg current. The tester's window
must hold every fault-free leg, and it is built in the next table from the
distribution at 27 C, the drift bench at the three corners and the supply
rows. Leg mismatch is already in the single-leg figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term
     - Low side
     - High side
     - Source
   * - Process and mismatch, 27 C, 3.3 V, single legs
     - 8.023 uA
     - 12.476 uA
     - ``make distribution``, lowest and highest of 1200 legs
   * - Temperature from -40 to 125 C, against 27 C
     - -2.5%
     - +0.6%
     - drift bench at tt, slow_cold and fast_hot (``make plots``)
   * - Supply from 3.0 to 3.6 V
     - -0.2%
     - +0.2%
     - leg_current_low and leg_current_high (``signoff run``)
   * - Window
     - 7.80 uA
     - 12.58 uA
     -

The tester should therefore accept a leg current, and scale each monitor
threshold, from 7.8 to 12.6 uA, which is -21% to +27% of the typical
9.909 uA. The window was built before the trim, the present corner rows
give 8.130 to 12.661 uA (CI run of 512aba7), and it is to be rebuilt
(pending item model_trim) before a tester uses it. "The Application of IDDX Test Strategies in Analogue and
Mixed Signal ICs" (section 7) advises a threshold of at least +-20% where
the reference current is generated on chip. Licta needs slightly more than
that, and more on the high side, because its spread leans to high currents.
A +-20% window about the typical value would fail 5 of the 1200 fault-free
legs at 27 C. Where the test temperature is held near 27 C, the temperature
term falls away and the window narrows to 8.0 to 12.5 uA. A trim of R1
would remove most of the process term and leave the mismatch and
temperature terms of a few percent.

12 Behavioural model
====================

The Verilog-A model (model/licta.va, compiled by OpenVAF with ``make
model``) has the ports of licta and holds the equations in the next table,
where T0 is 27 C.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Equation
   * - VBE of Q1 at the core current
     - VBE(T) = vbe0 + a1 (T - T0) + a2 (T - T0)^2
   * - R1
     - R1(T) = r10 (1 + b1 (T - T0) + b2 (T - T0)^2)
   * - Final leg current
     - I = k VBE(T) / R1(T), with k the leg mirror's copy ratio
   * - Leg compliance
     - each leg I tanh((vdd - v(iout)) / vknee)
   * - Settling
     - ds/dt = (en - s) / tau, legs s I
   * - ready
     - a second state that rises with tau_ready while enabled and falls in
       about 1 ns when disabled; ready is high above half
   * - Supply current
     - the legs, s overhead I for the core, copies and logic, and
       Ioff(T) = ioff0 exp((T - T0) / ioff_tk) when disabled

The model bench (model/characterise.tcl) makes the card at each corner from
runs that never include the point where the model is judged. Q1 and the R1
string are run alone from the schematic at -25, 0, 50 and 100 C, and the
core current at each temperature is where VBE equals the drop on R1. The
leg mirror is run alone, fed by P2 at that current, for k and vknee. Two
enable cycles of the extracted circuit at 0 and 100 C give tau, tau_ready,
overhead and the leakage. The cards of the three corners are in the next
table (``signoff sim signoff/licta.toml model --corner CORNER``).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - vbe0 (V)
     - 0.72672
     - 0.72961
     - 0.72704
   * - a1 (mV/K)
     - -1.190
     - -1.178
     - -1.191
   * - r10 (kohm)
     - 72.51
     - 88.09
     - 56.92
   * - b1 (ppm/K)
     - -1770
     - -1820
     - -1691
   * - k
     - 0.9965
     - 0.9960
     - 0.9972
   * - vknee (V)
     - 0.251
     - 0.233
     - 0.277
   * - tau (ns)
     - 73.5
     - 91.8
     - 57.1
   * - tau_ready (us)
     - 0.931
     - 1.261
     - 0.656
   * - overhead
     - 5.20
     - 5.02
     - 5.40
   * - ioff0 (pA), ioff_tk (K)
     - 62.7, 41.4
     - 51.9, 56.5
     - 174.6, 40.6

The fits leave a residual of at most 3.5 uV on VBE and none on R1, whose
kit model is itself quadratic, and the mirror ratio varies by at most 0.03%
over the four temperatures. The model is judged against the extracted
circuit on the leg current at -40, 27 and 125 C at each corner's supply
(row model_agreement, at most 3%). The errors are in the next table (model
less circuit, ``signoff run``, model bench).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - +1.07%
     - +0.79%
     - +0.48%
   * - slow_cold
     - +1.16%
     - +0.89%
     - +0.60%
   * - fast_hot
     - +0.99%
     - +0.71%
     - +0.37%

The model reads 0.4 to 1.2% high at every point, and the error grows
towards the cold end. The source of this offset was not traced. Its settling and ready
times agree with the circuit's within 2.2%, except settling at fast_hot and
125 C (0.270 us against 0.235 us). Its off current reads 0.35 to 1.61 times
the circuit's. A slip outside the equations shows up here: N2 drawn at
half the width of N1 moves the circuit by 15 to 28% and not the model
(planted fault n2_narrow).

13 Layout and integration
=========================

The top cell licta measures 526.5 um by 98.0 um (51,595 um2 as drawn) in
its LEF abstract (build/lef/licta.lef, written from the GDS by ``make lef``,
CI run of 512aba7). The six leaves sit in one row on a common vss rail, and
the nets between them run in a channel above the row, with vss tracks
between the trim inputs. The pin positions below were read from an earlier
abstract and move with the compact floorplan of the next release. pg, ng and pc run on Metal4 between vss tracks over a
vss Metal3 plane. The extracted coupling from every switching net into pg is
0.099 fF (``signoff run``, coupling bench, CI run of 512aba7).

.. image:: layout.png
   :alt: Licta top cell

The pins are on the metals in the next table, with coordinates from the
LEF's origin at the lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Layer
     - Position
   * - vdd, vss, vdd12
     - TopMetal1
     - 3 um stripes along the whole cell, vss at y = 55.0 um, vdd12 at
       y = 75.8 um and vdd at y = 90.5 um
   * - en, ready
     - Metal3
     - left edge, at y = 66.2 um and 67.4 um
   * - trim0 to trim5
     - Metal3
     - left edge, at y = 77.0 um to 83.0 um in steps of 1.2 um
   * - iout0 to iout3
     - Metal3
     - right edge, at y = 84.2, 85.4, 86.6 and 87.8 um

A vss sheet on Metal5 covers the quiet tracks (pg, ng and pc) and the core
and mirror, and the LEF obstructs Metal1 to Metal5 over the whole cell and
TopMetal1 below the vss stripe, so TopMetal2 and the rest of TopMetal1 stay
open for the chip's routes and grid. The kit's fill blocking layers are drawn
over the matched devices, R1 with its trim segments and the quiet tracks, so
the chip fills only the rest. Each leg should reach its monitor on its
own wire.
