startup: supply ramps from 0 V, then the first wake, both ramp orders
* ============================================================================
* startup.sp: first wake after a supply ramp, both ramp orders
* ============================================================================
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.param trelease = 21u
.param tagain = 26u
.param trelease2 = 49u
* the sequencer sits in reset through the first ramp, so its clock starts late
.param tclock = 20u

* ---------------------------------------------------------------- supplies
* First power-up (0 to 26 us): vdd_lv ramps over 0 to 10 us, then VDD over
* 10 to 20 us. Both fall to 0 V at 26 us. Second power-up (28 to 54 us): VDD
* ramps over 28 to 38 us, then vdd_lv over 38 to 48 us.
VDD     vdd     0  pwl(0 0 10u 0 20u {vdd} 26u {vdd} 27u 0 28u 0 38u {vdd})
VDDROW  vddrow  0  pwl(0 0 10u 0 20u {vdd} 26u {vdd} 27u 0 28u 0 38u {vdd})
VDDRST  vddrst  0  pwl(0 0 10u 0 20u {vdd} 26u {vdd} 27u 0 28u 0 38u {vdd})
VDDLV   vdd_lv  0  pwl(0 0 10u {vdd_lv} 26u {vdd_lv} 27u 0 38u 0 48u {vdd_lv})

* ---------------------------------------------------------------- sequence
* The sequencer is held in reset through each ramp and released at 21 us and
* 49 us; the first start follows at 22 us and 50 us. The settled reset level
* is the one that OUT holds at the end of that wake, before IRST opens. The
* VRST line takes milliseconds to charge after power-up, so the level still
* drifts slowly; the drift over the last 0.5 us of the wake is printed too.
VSTART  start_src 0 pwl(0 0 22u 0 22.002u {vdd_lv} 22.25u {vdd_lv} 22.252u 0
+                       50u 0 50.002u {vdd_lv} 50.25u {vdd_lv} 50.252u 0)
RSTART  start_src start 100
CSTART  start 0 20f
VTS3    ts3 0 0
VTS2    ts2 0 {vdd_lv}
VTS1    ts1 0 {vdd_lv}
VTS0    ts0 0 {vdd_lv}
IPH     pix 0 0

.tran 5n 52.5u 0 25n uic

.control
* XSPICE would cut trtol to 1, which slows the run without changing a figure
set xtrtol=7
save v(out) v(pd_lv) v(irst_lv)
run
let worst = 0
let drift = 0
let k = 0
while k < 2
  let t_release = 21e-6 + k * 28e-6
  meas tran pd_fall   when v(pd_lv)=0.6 fall=1 td=$&t_release
  meas tran irst_open when v(irst_lv)=0.6 fall=1 td=$&t_release
  let t_settled = irst_open - 10e-9
  let t_before = t_settled - 0.5e-6
  meas tran settled_v find v(out) at=$&t_settled
  meas tran before_v  find v(out) at=$&t_before
  let band = abs(v(out) - settled_v)
  let outside = (band gt 1m) and (time gt pd_fall) and (time lt t_settled)
  let late = vecmax(outside * time) - pd_fall
  let wake = (late + abs(late)) / 2 * 1e6
  let end_drift = abs(settled_v - before_v) * 1e3
  echo "first_wake_us_$&k = $&wake"
  echo "end_drift_mv_$&k = $&end_drift"
  if wake > worst
    let worst = wake
  end
  if end_drift > drift
    let drift = end_drift
  end
  let k = k + 1
end
let end_drift_mv = drift
print end_drift_mv
let first_wake_us = worst
print first_wake_us
* batch mode would run the analysis a second time
quit
.endc
.end
