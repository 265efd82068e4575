// ==========================================================================
// licta.va          Behavioural model of the Licta current reference
// ==========================================================================

`include "constants.vams"
`include "disciplines.vams"

module licta(vdd, vss, en, ready, iout0, iout1, iout2, iout3);
    inout vdd, vss, en, ready, iout0, iout1, iout2, iout3;
    electrical vdd, vss, en, ready, iout0, iout1, iout2, iout3;

    // legs (0 to 1) and ready (0 to 1) states
    electrical settled, armed;

    // Q1 and R1, about the reference temperature
    parameter real tref        = 27;          // C
    parameter real vbe0        = 0.72  from (0:inf);
    parameter real a1          = -1.8e-3;     // V/K
    parameter real a2          = 0;           // V/K^2
    parameter real r10         = 72.5e3 from (0:inf);
    parameter real b1          = 0;           // 1/K
    parameter real b2          = 0;           // 1/K^2

    // output mirror
    parameter real k           = 1.0   from (0:inf);
    parameter real vknee       = 0.3   from (0:inf);
    parameter real overhead    = 4.0   from [0:inf);   // supply per unit leg

    // enable, settling and ready
    parameter real tau         = 100e-9 from (0:inf);
    parameter real tau_tc      = 0;           // 1/K
    parameter real tau_ready   = 1.4e-6 from (0:inf);
    parameter real tau_ready_tc = 0;          // 1/K
    parameter real tau_release = 1e-9  from (0:inf);
    parameter real en_width    = 0.05  from (0:inf);
    parameter real rready      = 1e3   from (0:inf);

    // disabled supply current, exponential in temperature
    parameter real ioff0       = 1e-9  from [0:inf);
    parameter real ioff_tk     = 20    from (0:inf);   // K per e-fold

    // state equations are scaled by this conductance
    localparam real gstate = 1e-6;

    real dt, vbe, r1, iref, on, margin, tau_t, tau_ready_t, ioff;

    analog begin
        dt   = $temperature - (tref + `P_CELSIUS0);
        vbe  = vbe0 + a1 * dt + a2 * dt * dt;
        r1   = r10 * (1 + b1 * dt + b2 * dt * dt);
        iref = k * vbe / r1;

        tau_t       = tau * (1 + tau_tc * dt);
        tau_ready_t = tau_ready * (1 + tau_ready_tc * dt);
        ioff        = ioff0 * exp(dt / ioff_tk);

        // enable seen at half supply
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));

        // legs: one time constant towards en
        I(settled) <+ gstate * (V(settled) - on);
        I(settled) <+ gstate * ddt(tau_t * V(settled));

        // ready: slow rise while enabled, fast release on disable
        I(armed) <+ gstate * ddt(V(armed));
        I(armed) <+ -gstate * (on * (1 - V(armed)) / tau_ready_t
                               - (1 - on) * V(armed) / tau_release);

        // each leg sources iref with a soft compliance limit near vdd
        margin = max(V(vdd, iout0), 0.0);
        I(vdd, iout0) <+ V(settled) * iref * tanh(margin / vknee);
        margin = max(V(vdd, iout1), 0.0);
        I(vdd, iout1) <+ V(settled) * iref * tanh(margin / vknee);
        margin = max(V(vdd, iout2), 0.0);
        I(vdd, iout2) <+ V(settled) * iref * tanh(margin / vknee);
        margin = max(V(vdd, iout3), 0.0);
        I(vdd, iout3) <+ V(settled) * iref * tanh(margin / vknee);

        // core, copies and ready logic, then leakage once off
        I(vdd, vss) <+ V(settled) * overhead * iref + (1 - on) * ioff;

        // ready driven to either rail through rready
        I(ready, vss) <+ (V(ready, vss)
            - V(vdd, vss) * 0.5 * (1 + tanh((V(armed) - 0.5) / 0.05))) / rready;
    end
endmodule
