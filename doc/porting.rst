==========================================
Licta porting note
==========================================

Licta carries the VBE/R1 reference cell of "The Application of IDDX Test
Strategies in Analogue and Mixed Signal ICs" (section 3, Fig. 1) to IHP
SG13G2. The principle is kept as published. A diode-connected bipolar Q1
gives VBE, the NMOS pair N1/N2 copies it onto R1, the PMOS pair P1/P2 forces
equal arm currents, and the reference current is VBE/R1 (the paper's Eq. 1).
What changed, and why, is listed below.

1 Changes
=========

The table below gives each change against the published cell.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Item
     - Licta
     - Reason
   * - Devices and supply
     - sg13_hv MOS throughout, 3.0 to 3.6 V
     - The kit's 1.2 V devices cannot hold VBE plus a PMOS gate drop when
       cold. The N1 arm needs VBE (0.83 V, the plan's hand figure) plus VGS
       of N1 plus the drop of P1 at slow process and -40 C.
   * - VBE source
     - npn13G2, Nx = 1, diode-connected, self-heating off in simulation
     - It is the kit's vertical bipolar. Its VBE at the core current is
       0.727 V at 27 C with a slope of -1.19 mV/K at tt (model bench,
       ``signoff run signoff/licta.toml``).
   * - Current
     - 10 uA in each arm and each leg
     - The monitors are biased at 10 uA. The published cell's measured
       mean was 18.77 uA (section 4.2 of the paper).
   * - R1
     - Four rhigh units (1 um by 9.5 um) and four rppd units (1 um by
       15 um) in series, 72.5 kohm at 27 C, 78% rhigh by resistance,
       interdigitated with dummies
     - The published R1 had +3600 ppm/K, so the current fell by about
       0.3 uA/K. rhigh falls with temperature and rppd rises, and this share
       lets R1 follow VBE, so the leg current moves by 2.1% from -40 to
       125 C at tt (drift_typ, ``signoff run``).
   * - Core pairs
     - N1/N2 8 um by 4 um and P1/P2 10 um by 4 um, common-centroid (ABBA)
       with dummies
     - Long channels for matching and output resistance. N1 is the diode
       over Q1 and P2 the diode in the R1 arm, which keeps the core's loop
       gain at most 0.27 (core_loop_gain, ``signoff run``) and the
       operating point stable.
   * - Start-up
     - A static kick into ng, released by a sense copy of pg charging a
       cap_cmim capacitor
     - A self-biased core has a zero-current state. The kick is static, so
       the core also starts on a 1 ms supply ramp with enable tied high.
   * - Power-down
     - Enable inverters with an RC clamp delay, clamps on pg, ng and pc,
       holds on every leg node
     - The tester powers Licta only during test, so it must draw a few
       nanoamperes when off and restart from a known state every cycle.
   * - Output
     - Four cascoded PMOS legs, each its own instance, with a replica bias
       for the cascodes
     - Each monitor gets its own 10 uA with compliance from vss to
       vdd - 1.4 V.
   * - Ready
     - A cascoded current comparator against a half-nominal rhigh sink, a
       supply monitor, an rhigh and cap_cmim delay, a Schmitt trigger and a
       NOR with the enable
     - The tester must know when the legs have settled, and ready must be
       low while any leg is more than 5% from final, on both enable edges
       and on supply ramps.

2 Consequences for the user
===========================

The porting moves the figures that set a tester's window. R1 still sets the
spread, because the kit's rhigh varies by about 25% at its corners, so the
corner spread of the leg current is -20% to +26% of its typical value
(leg_current_low and leg_current_high, ``signoff run``). The
temperature term of the published cell is almost gone. The leg-to-leg
mismatch comes from the leg mirror PMOS and stays under 2% for 3 sigma
(leg_mismatch, 1.79% in ``signoff run`` and 1.90% over 200 samples). The
datasheet gives the resulting distribution and window.
