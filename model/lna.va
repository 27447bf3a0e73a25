// ----------------------------------------------------------------------------
// lna.va    Behavioural model of the UWB receive LNA
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfp, rfn, outp, outn, vctrl, trim3, trim2, trim1, trim0, iref, vdd, vss);

inout rfp, rfn, outp, outn, vctrl, trim3, trim2, trim1, trim0, iref, vdd, vss;
electrical rfp, rfn, outp, outn, vctrl, trim3, trim2, trim1, trim0, iref, vdd, vss;

// Every state is a node to ground whose contribution is the residual of its
// equation, scaled to be of order one. They stay off vss, whose pin current
// would otherwise carry them.
electrical lad_a1, lad_a2, lad_mid, lad_b1, lad_b2, gate;
electrical tank1_v, tank1_l, tank2_v, tank2_l;
electrical cas1, cas2, en1, en2, kick1, kick2;

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------

// ladder biquads, S = s / (2 pi 7.9 GHz)
parameter real lad_a_n0    = 1;
parameter real lad_a_n1    = 0;
parameter real lad_a_n2    = 0;
parameter real lad_a_d1    = 0;
parameter real lad_a_d2    = 0;
parameter real lad_b_n0    = 1;
parameter real lad_b_n1    = 0;
parameter real lad_b_n2    = 0;
parameter real lad_b_d1    = 0;
parameter real lad_b_d2    = 0;

// stages
parameter real stage1_gm   = 50e-3    from (0:inf);
parameter real stage2_gm   = 20e-3    from (0:inf);
parameter real stage1_iref = 1.2e-3   from (0:inf);
parameter real stage2_iref = 0.9e-3   from (0:inf);
parameter real stage1_p    = 0.6      from (0:inf);
parameter real stage2_p    = 0.6      from (0:inf);
parameter real stage1_isat = 1e-3     from (0:inf);
parameter real stage2_isat = 1e-3     from (0:inf);
parameter real ratio1      = 26;
parameter real ratio2      = 10;
parameter real ratio1_q    = 0        from (-1:1);
parameter real ratio2_q    = 0        from (-1:1);
parameter real ratio1_iref = 45e-6    from (0:inf);
parameter real ratio2_iref = 45e-6    from (0:inf);

// tanks
parameter real tank1_r     = 300      from (0:inf);
parameter real tank1_f0    = 7.9e9    from (0:inf);
parameter real tank1_q     = 5        from (0:inf);
parameter real tank2_r     = 300      from (0:inf);
parameter real tank2_f0    = 7.9e9    from (0:inf);
parameter real tank2_q     = 5        from (0:inf);
parameter real tank2_rdc   = 20       from [0:inf);

// trim DAC
parameter real dac1_i0     = 32.5e-6;
parameter real dac1_w0     = 2.5e-6;
parameter real dac1_w1     = 5e-6;
parameter real dac1_w2     = 10e-6;
parameter real dac1_w3     = 20e-6;
parameter real dac2_i0     = 32.5e-6;
parameter real dac2_w0     = 2.5e-6;
parameter real dac2_w1     = 5e-6;
parameter real dac2_w2     = 10e-6;
parameter real dac2_w3     = 20e-6;
parameter real iref_r      = 30e3     from (0:inf);
parameter real iref_i      = 20e-6    from (0:inf);

// turn-on
parameter real sw_tau      = 50e-12   from (0:inf);
parameter real on1_tau     = 200e-12  from (0:inf);
parameter real on2_tau     = 200e-12  from (0:inf);
parameter real kick1_a     = 0;
parameter real kick2_a     = 0;
parameter real kick1_tau   = 1e-9     from (0:inf);
parameter real kick2_tau   = 1e-9     from (0:inf);

// supply
parameter real sup_off     = 100e-6;

localparam real f_norm     = 7.9e9;
localparam real r_port     = 50;
localparam real r_out      = 1;
localparam real v_logic    = 0.03;

// The floor keeps gm at exactly 0 with a finite slope where the stage
// current is 0, since (I / Iref)^p alone has an infinite slope there.
localparam real u_floor    = 1e-9;

// ----------------------------------------------------------------------------
// Functions
// ----------------------------------------------------------------------------

analog function real logic;
    input x;
    real x;
    begin
        logic = 0.5 * (1 + tanh(x / v_logic));
    end
endfunction

// Below 0 the root is taken in the quotient form, which keeps the smooth
// maximum positive where the sum form cancels to 0.
analog function real floored_power;
    input u, p;
    real u, p, magnitude, positive;
    begin
        magnitude = sqrt(u * u + u_floor * u_floor);
        if (u >= 0)
            positive = 0.5 * (u + magnitude);
        else
            positive = 0.5 * u_floor * u_floor / (magnitude - u);
        floored_power = pow(positive, p) - pow(0.5 * u_floor, p);
    end
endfunction

// ----------------------------------------------------------------------------
// Behaviour
// ----------------------------------------------------------------------------

real w_norm, w1, w2, supply, bit0, bit1, bit2, bit3, reference, dac1, dac2;
real stage1, stage2, gm1, gm2, i1, i2, v_in, v_out;

analog begin
    w_norm = 2 * `M_PI * f_norm;
    w1     = 2 * `M_PI * tank1_f0;
    w2     = 2 * `M_PI * tank2_f0;
    supply = V(vdd, vss);

    // trim DAC
    bit0 = logic(V(trim0, vss) - supply / 2);
    bit1 = logic(V(trim1, vss) - supply / 2);
    bit2 = logic(V(trim2, vss) - supply / 2);
    bit3 = logic(V(trim3, vss) - supply / 2);
    I(iref, vss) <+ V(iref, vss) / iref_r;
    reference = V(iref, vss) / iref_r / iref_i;
    dac1 = reference * (dac1_i0 + dac1_w0 * bit0 + dac1_w1 * bit1
                        + dac1_w2 * bit2 + dac1_w3 * bit3);
    dac2 = reference * (dac2_i0 + dac2_w0 * bit0 + dac2_w1 * bit1
                        + dac2_w2 * bit2 + dac2_w3 * bit3);

    // cascode switch
    I(cas1) <+ sw_tau * ddt(V(cas1)) + V(cas1) - logic(V(vctrl, vss) - supply / 2);
    I(cas2) <+ sw_tau * ddt(V(cas2)) + V(cas2) - V(cas1);

    // stage enable and kick
    I(en1) <+ on1_tau * ddt(V(en1)) + V(en1) - logic((V(cas2) - 0.5) * supply);
    I(en2) <+ on2_tau * ddt(V(en2)) + V(en2) - logic((V(cas2) - 0.5) * supply);
    I(kick1) <+ kick1_tau * ddt(V(kick1) - V(en1)) + V(kick1);
    I(kick2) <+ kick2_tau * ddt(V(kick2) - V(en2)) + V(kick2);

    // stage currents and supply. The replicas' triode degeneration makes
    // the copy ratio grow with the DAC current as a power law, exact at
    // ratio_iref.
    stage1 = ratio1 * dac1 * pow(max(dac1, 1e-9) / ratio1_iref, ratio1_q)
             * V(en1) * (1 + kick1_a * V(kick1));
    stage2 = ratio2 * dac2 * pow(max(dac2, 1e-9) / ratio2_iref, ratio2_q)
             * V(en2) * (1 + kick2_a * V(kick2));
    gm1 = stage1_gm * floored_power(stage1 / stage1_iref, stage1_p);
    gm2 = stage2_gm * floored_power(stage2 / stage2_iref, stage2_p);
    I(vdd, vss) <+ sup_off + 2 * (stage1 + stage2);

    // input port
    I(rfp, vss) <+ V(rfp, vss) / r_port;
    I(rfn, vss) <+ V(rfn, vss) / r_port;
    v_in = V(rfp, rfn);

    // ladder biquad A
    I(lad_a1)  <+ V(lad_a1) + lad_a_d1 * V(lad_a2) + lad_a_d2 * ddt(V(lad_a2)) / w_norm - v_in;
    I(lad_a2)  <+ V(lad_a2) - ddt(V(lad_a1)) / w_norm;
    I(lad_mid) <+ V(lad_mid) - lad_a_n0 * V(lad_a1) - lad_a_n1 * V(lad_a2)
                  - lad_a_n2 * ddt(V(lad_a2)) / w_norm;

    // ladder biquad B, ending at the stage 1 gates
    I(lad_b1) <+ V(lad_b1) + lad_b_d1 * V(lad_b2) + lad_b_d2 * ddt(V(lad_b2)) / w_norm - V(lad_mid);
    I(lad_b2) <+ V(lad_b2) - ddt(V(lad_b1)) / w_norm;
    I(gate)   <+ V(gate) - lad_b_n0 * V(lad_b1) - lad_b_n1 * V(lad_b2)
                 - lad_b_n2 * ddt(V(lad_b2)) / w_norm;

    // stage 1 into tank 1
    // tank_l is the coil current times R / Q, the coil's reactance at f0,
    // so that it swings as far as the tank voltage
    i1 = stage1_isat * tanh(gm1 * V(gate) / stage1_isat);
    I(tank1_v) <+ V(tank1_v) - ddt(V(tank1_l)) / w1;
    I(tank1_l) <+ tank1_q * ddt(V(tank1_v)) / w1 + V(tank1_v) + tank1_q * V(tank1_l) - tank1_r * i1;

    // stage 2 into tank 2
    i2 = stage2_isat * tanh(gm2 * V(tank1_v) / stage2_isat);
    I(tank2_v) <+ V(tank2_v) - ddt(V(tank2_l)) / w2;
    I(tank2_l) <+ tank2_q * ddt(V(tank2_v)) / w2 + V(tank2_v) + tank2_q * V(tank2_l) - tank2_r * i2;

    // output, a Norton source to vdd less the load coil's IR drop
    v_out = V(tank2_v);
    I(outp, vdd) <+ (V(outp, vdd) + tank2_rdc * stage2 - v_out / 2) / r_out;
    I(outn, vdd) <+ (V(outn, vdd) + tank2_rdc * stage2 + v_out / 2) / r_out;
end

endmodule
