// ----------------------------------------------------------------------------
// step_limit.va    Time step limiter for the calibration bursts
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module step_limit(ctl, ref);

inout ctl, ref;
electrical ctl, ref;

parameter real fine_step   = 2.5e-12 from (0:inf);
parameter real coarse_step = 1e-9    from (0:inf);
parameter real level       = 0.5;

analog begin
    I(ctl, ref) <+ 0;
    if (V(ctl, ref) > level)
        $bound_step(fine_step);
    else
        $bound_step(coarse_step);
end

endmodule
