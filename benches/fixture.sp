* ----------------------------------------------------------------------------
* fixture.sp    Harness with the trim code held by static drives
* ----------------------------------------------------------------------------
* Each bench sets .param code besides those of the harness.

.include harness.sp

* trim bits from .param code
Vtrim3  t3s  vssi  {vdd*floor(code/8)}
Vtrim2  t2s  vssi  {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1  t1s  vssi  {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0  t0s  vssi  {vdd*(code-2*floor(code/2))}
