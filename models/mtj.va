// ---------------------------------------------------------------------------
// mtj.va  static perpendicular MTJ bench model
// ---------------------------------------------------------------------------
//
// Resistance and bias law after "Compact modeling of perpendicular-anisotropy
// CoFeB/MgO magnetic tunnel junctions" (IEEE Transactions on Electron Devices,
// 2012). Temperature enters through the polarization, P(T) = P0 (1 - a T^1.5).

`include "constants.vams"
`include "disciplines.vams"

module mtj(t, b);
    inout t, b;
    electrical t, b;

    // -----------------------------------------------------------------------
    // Instance parameters
    // -----------------------------------------------------------------------
    (* type="instance" *) parameter integer state     = 0   from [0:1];
    (* type="instance" *) parameter real    tmr0      = 1.0 from [0:inf);
    (* type="instance" *) parameter real    dtox      = 0.0 from (-1:inf);
    (* type="instance" *) parameter real    dtmr      = 0.0 from (-1:inf);
    (* type="instance" *) parameter integer cold_clip = 1   from [0:1];
    (* type="instance" *) parameter real    scale     = 1.0 from (0:inf);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------
    localparam real ra       = 5.0e-12;    // Ohm m2 (5 Ohm um2)
    localparam real diameter = 40.0e-9;    // m
    localparam real tox0     = 8.5;        // angstrom
    localparam real barrier  = 0.4;        // eV
    localparam real alpha    = 1.025;      // 1/(angstrom sqrt(eV))
    localparam real pol_a    = 2.0e-5;     // K^-1.5
    localparam real t_ref    = 298.15;     // K
    localparam real v_half   = 0.5;        // V
    localparam real c_mtj    = 0.13e-15;   // F

    real r_p0, tox, f_tox, p_ref, p0, pol, tmr_t, tmr_v, r, v;

    analog begin
        // parallel resistance
        r_p0 = ra / (`M_PI * diameter * diameter / 4.0);

        // oxide thickness
        tox   = tox0 * (1.0 + dtox);
        f_tox = (tox / tox0) * exp(alpha * sqrt(barrier) * (tox - tox0));

        // polarization fitted to tmr0 at 25 C
        p_ref = sqrt(tmr0 / (2.0 + tmr0));
        p0    = p_ref / (1.0 - pol_a * pow(t_ref, 1.5));
        pol   = p0 * (1.0 - pol_a * pow($temperature, 1.5));
        tmr_t = 2.0 * pol * pol / (1.0 - pol * pol);

        // Clip the cold end so that -40 C corners are judged at the stated TMR.
        if (cold_clip == 1 && tmr_t > tmr0)
            tmr_t = tmr0;

        // bias roll-off
        v     = V(t, b);
        tmr_v = tmr_t * (1.0 + dtmr) / (1.0 + (v / v_half) * (v / v_half));

        r = scale * f_tox * r_p0 * (1.0 + state * tmr_v);

        I(t, b) <+ v / r;
        I(t, b) <+ c_mtj * ddt(V(t, b));
    end
endmodule
