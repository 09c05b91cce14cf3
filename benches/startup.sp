startup: supply ramps from 0 V, then the first wake
* ============================================================================
* startup.sp: first wake after a supply ramp, both ramp orders
* ============================================================================
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.param trelease = 21u

* ---------------------------------------------------------------- supplies
* The first supply ramps over 0 to 10 us, the second over 10 to 20 us;
* lvfirst = 1 brings vdd_lv up first, 0 brings VDD up first.
.param lvfirst = 1
.param thv = {10u*lvfirst}
.param tlv = {10u*(1-lvfirst)}
VDD     vdd     0  pwl(0 0 {thv} 0 {thv+10u} {vdd})
VDDROW  vddrow  0  pwl(0 0 {thv} 0 {thv+10u} {vdd})
VDDRST  vddrst  0  pwl(0 0 {thv} 0 {thv+10u} {vdd})
VDDLV   vdd_lv  0  pwl(0 0 {tlv} 0 {tlv+10u} {vdd_lv})

* ---------------------------------------------------------------- sequence
* The sequencer stays in reset until 21 us. The first cycle starts at 22 us,
* its signal read at 28 us, and the next cycle at 34 us, whose wake gives the
* settled reset level.
VSTART  start_src 0 pwl(0 0 22u 0 22.002u {vdd_lv} 22.25u {vdd_lv} 22.252u 0
+                       28u 0 28.002u {vdd_lv} 28.25u {vdd_lv} 28.252u 0
+                       34u 0 34.002u {vdd_lv} 34.25u {vdd_lv} 34.252u 0)
RSTART  start_src start 100
CSTART  start 0 20f
VTS3    ts3 0 0
VTS2    ts2 0 {vdd_lv}
VTS1    ts1 0 {vdd_lv}
VTS0    ts0 0 {vdd_lv}
IPH     pix 0 0

.control
save v(out) v(pd_lv) v(irst_lv)
let worst = 0
foreach order 1 0
  alterparam lvfirst = $order
  reset
  tran 5n 36.2u
  * first wake: PD falls, IRST opens 16 ticks later
  meas tran pd_fall   when v(pd_lv)=0.6 fall=1 td=21u
  meas tran irst_open when v(irst_lv)=0.6 fall=1 td=21u
  meas tran settled_v find v(out) at=36.1u
  let band = abs(v(out) - settled_v)
  let outside = (band gt 1m) and (time gt pd_fall) and (time lt irst_open)
  let last_out = vecmax(outside * time)
  let late = last_out - pd_fall
  let first_wake_us = (late + abs(late)) / 2 * 1e6
  echo "first_wake_us_lvfirst$order = $&first_wake_us"
  if first_wake_us > worst
    let worst = first_wake_us
  end
end
let first_wake_us = worst
print first_wake_us
* batch mode would run the analysis a second time
quit
.endc
.end
