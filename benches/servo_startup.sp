servo_startup: reset-level servo from a supply ramp, against a copy at its operating point
* ============================================================================
* servo_startup.sp: spot_vrst and its line from 0 V to their levels
* ============================================================================
.include ../spice/spot_vrst.spice

* ---------------------------------------------------------------- ramped servo
* VDD, VREF and IREF_RST rise together from 0 V over 10 us, as they would
* from one supply, and the line starts empty.
.param tramp = 10u
VDDR    vdd_r      0  pwl(0 0 {tramp} {vdd})
VREFR   vref_src_r 0  pwl(0 0 {tramp} 0.6)
RREFR   vref_src_r vref_r 1k
CREFR   vref_r     0  100p
IREFR   0  iref_r     pwl(0 0 {tramp} 2u)
RIREFR  iref_r 0      10Meg
XSERVO  iref_r vref_r vrst_r vdd_r 0 spot_vrst
CLINER  vrst_r 0      33n

* ---------------------------------------------------------------- reference copy
* The same servo on steady supplies stays at its operating point throughout.
VDDS    vdd_s      0  {vdd}
VREFS   vref_src_s 0  0.6
RREFS   vref_src_s vref_s 1k
CREFS   vref_s     0  100p
IREFS   0  iref_s     2u
RIREFS  iref_s 0      10Meg
XREF    iref_s vref_s vrst_s vdd_s 0 spot_vrst
CLINES  vrst_s 0      33n

.control
set num_threads=1
save v(vrst_r) v(vrst_s) v(xservo.vx) v(xref.vx)
tran 1u 6m

* ---------------------------------------------------------------- settling
* Last time that VRST, and the gm loop's control node VX, were more than 1 mV
* from the reference copy's; each is printed with its error at the end.
let vrst_far = abs(v(vrst_r) - v(vrst_s)) gt 1m
let gm_far = abs(v(xservo.vx) - v(xref.vx)) gt 1m
let vrst_settle_ms = vecmax(vrst_far * time) * 1e3
let gm_settle_ms = vecmax(gm_far * time) * 1e3
let settle_ms = (vrst_settle_ms + gm_settle_ms + abs(vrst_settle_ms - gm_settle_ms)) / 2
meas tran vrst_end_v find v(vrst_r) at=6m
meas tran vrst_ref_v find v(vrst_s) at=6m
meas tran vx_end_v   find v(xservo.vx) at=6m
meas tran vx_ref_v   find v(xref.vx) at=6m
let vrst_end_error_mv = abs(vrst_end_v - vrst_ref_v) * 1e3
let vx_end_error_mv = abs(vx_end_v - vx_ref_v) * 1e3
print vrst_settle_ms gm_settle_ms settle_ms vrst_end_error_mv vx_end_error_mv
* batch mode would run the analysis a second time
quit
.endc
.end
