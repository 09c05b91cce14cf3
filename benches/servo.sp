servo: reset-level servo, level, clamp and step response
* ============================================================================
* servo.sp: spot_vrst level, clamp and loop step response
* ============================================================================
.include ../spice/spot_vrst.spice

* ---------------------------------------------------------------- supplies and references
VDD    vdd   0  {vdd}
VREFS  vrefs 0  0.6
RREF   vrefs vref 1k
CREF   vref  0  100p
IRST   0     iref  2u
RPAR   iref  0  10Meg

* ---------------------------------------------------------------- servo on its line
XVRST  iref vref vrst vdd 0 spot_vrst
CLINE  vrst 0 10n
* the reset of a row draws about 16 pC from the line
ISTEP  vrst 0 pulse(0 16u 20u 10n 10n 1u 1)

.tran 100n 2m

.control
run
meas tran vrst_v     find v(vrst) at=19u
meas tran vrst_low   min  v(vrst) from=20u to=2m
meas tran vrst_high  max  v(vrst) from=21u to=2m
meas tran replica_col_v find v(xvrst.rcol) at=19u
let dip_mv = (vrst_v - vrst_low) * 1000
let above = 100 * (vrst_high - vrst_v) / (vrst_v - vrst_low)
let overshoot_pct = (above + abs(above)) / 2
meas tran recover_s when v(vrst)=vrst_v-100u rise=1 td=21u
let recover_us = (recover_s - 20e-6) * 1e6
print dip_mv overshoot_pct recover_us
* batch mode would run the analysis a second time
quit
.endc
.end
