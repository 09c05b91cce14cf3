servo_startup: reset-level servo from a supply ramp, against a copy at its operating point
* ============================================================================
* servo_startup.sp: spot_vrst and its line from 0 V to their levels
* ============================================================================
.include ../spice/spot_vrst.spice

* ---------------------------------------------------------------- ramped servo
* VDD, VREF and IREF_RST rise together from 0 V over 10 us, as they would
* from one supply, and the line starts empty. FAST follows the supply up and
* falls at 3.0 ms, as the chip's reset holds it.
.param tramp = 10u
VDDR    vdd_r      0  pwl(0 0 {tramp} {vdd})
VREFR   vref_src_r 0  pwl(0 0 {tramp} 0.6)
RREFR   vref_src_r vref_r 1k
CREFR   vref_r     0  100p
IREFR   0  iref_r     pwl(0 0 {tramp} 2u)
RIREFR  iref_r 0      10Meg
VFASTR  fast_src_r 0  pwl(0 0 {tramp} {vdd} 3m {vdd} 3.00001m 0)
RFASTR  fast_src_r fast_r 1k
XSERVO  iref_r vref_r vrst_r fast_r vdd_r 0 spot_vrst
CLINER  vrst_r 0      33n

* ---------------------------------------------------------------- reference copy
* The same servo on steady supplies, FAST low, stays at its operating point
* throughout.
VDDS    vdd_s      0  {vdd}
VREFS   vref_src_s 0  0.6
RREFS   vref_src_s vref_s 1k
CREFS   vref_s     0  100p
IREFS   0  iref_s     2u
RIREFS  iref_s 0      10Meg
VFASTS  fast_src_s 0  0
RFASTS  fast_src_s fast_s 1k
XREF    iref_s vref_s vrst_s fast_s vdd_s 0 spot_vrst
CLINES  vrst_s 0      33n

.control
set num_threads=1
save v(vrst_r) v(vrst_s) v(xservo.vx) v(xref.vx)
tran 1u 8m

* ---------------------------------------------------------------- settling
* Last time that VRST, and the gm loop's control node VX, were more than 1 mV
* from the reference copy's; each is printed with its error at the end. The
* run goes on 5 ms past the fall of FAST to show that neither walks away.
let vrst_far = abs(v(vrst_r) - v(vrst_s)) gt 1m
let gm_far = abs(v(xservo.vx) - v(xref.vx)) gt 1m
let vrst_settle_ms = vecmax(vrst_far * time) * 1e3
let gm_settle_ms = vecmax(gm_far * time) * 1e3
let settle_ms = (vrst_settle_ms + gm_settle_ms + abs(vrst_settle_ms - gm_settle_ms)) / 2
meas tran vrst_end_v find v(vrst_r) at=8m
meas tran vrst_ref_v find v(vrst_s) at=8m
meas tran vx_end_v   find v(xservo.vx) at=8m
meas tran vx_ref_v   find v(xref.vx) at=8m
let vrst_end_error_mv = abs(vrst_end_v - vrst_ref_v) * 1e3

* ---------------------------------------------------------------- fall of FAST
* Each level against the reference copy's, 10 us before and 100 us after
let vrst_diff_uv = (v(vrst_r) - v(vrst_s)) * 1e6
let vx_diff_uv = (v(xservo.vx) - v(xref.vx)) * 1e6
meas tran vrst_fast_uv find vrst_diff_uv at=2.99m
meas tran vrst_slow_uv find vrst_diff_uv at=3.1m
meas tran vx_fast_uv   find vx_diff_uv at=2.99m
meas tran vx_slow_uv   find vx_diff_uv at=3.1m
let vrst_step_uv = vrst_slow_uv - vrst_fast_uv
let vx_step_uv = vx_slow_uv - vx_fast_uv
print vrst_step_uv vx_step_uv
let vx_end_error_mv = abs(vx_end_v - vx_ref_v) * 1e3
print vrst_settle_ms gm_settle_ms settle_ms vrst_end_error_mv vx_end_error_mv
* batch mode would run the analysis a second time
quit
.endc
.end
