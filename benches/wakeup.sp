wakeup: wake A after the sleep of a repeated row, against a channel kept awake
* ============================================================================
* wakeup.sp: wake-up from the power-up edge to 1 mV of the settled reset level
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice

* ---------------------------------------------------------------- control lines
* One row at the sequencer's ticks from t0 (wake A and reset read, wake B and
* signal read, ts_code 7, as tick_drive.spice), sleep to the next row at
* t1 = t0 + 33.3 us, then wake A of that row as the sequencer drives it. IRST
* stays closed for 48 ticks after t1, where the sequencer would open it at
* tick 16, so that the settling can be followed past 2 us.
* The deck runs twice: first with PD released at t1, then with PD released
* 10 us earlier (tawake). The second run gives the settled level of the same
* state under the same edges, and the wake-up time is the last instant at
* which the two runs' OUT differ by more than 1 mV.
.param tk = 125n
.param t0 = 0.5u
.param t1 = {t0 + 33.3u}
.param tawake = {t1}
.param lv = {vdd_lv}
VPD   pd_src   0 pwl(0 {lv} {t0} {lv} {t0+2n} 0 {t0+37*tk} 0 {t0+37*tk+2n} {lv}
+                    {t0+44*tk} {lv} {t0+44*tk+2n} 0 {t0+81*tk} 0 {t0+81*tk+2n} {lv}
+                    {tawake} {lv} {tawake+2n} 0)
VIRST irst_src 0 pwl(0 {lv} {t0+16*tk} {lv} {t0+16*tk+2n} 0 {t0+37*tk} 0 {t0+37*tk+2n} {lv}
+                    {t0+60*tk} {lv} {t0+60*tk+2n} 0 {t0+81*tk} 0 {t0+81*tk+2n} {lv})
VSMP  smp_src  0 pwl(0 0 {t0} 0 {t0+2n} {lv} {t0+13*tk} {lv} {t0+13*tk+2n} 0
+                    {t0+44*tk} 0 {t0+44*tk+2n} {lv} {t0+57*tk} {lv} {t0+57*tk+2n} 0)
VRSTL rst_src  0 pwl(0 0 {t0+4*tk} 0 {t0+4*tk+2n} {lv} {t0+12*tk} {lv} {t0+12*tk+2n} 0
+                    {t1+4*tk} 0 {t1+4*tk+2n} {lv} {t1+12*tk} {lv} {t1+12*tk+2n} 0)
VSEL  sel_src  0 pwl(0 0 {t0+3*tk} 0 {t0+3*tk+2n} {lv} {t0+14*tk} {lv} {t0+14*tk+2n} 0
+                    {t0+16*tk} 0 {t0+16*tk+2n} {lv} {t0+24*tk} {lv} {t0+24*tk+2n} 0
+                    {t0+47*tk} 0 {t0+47*tk+2n} {lv} {t0+58*tk} {lv} {t0+58*tk+2n} 0
+                    {t0+60*tk} 0 {t0+60*tk+2n} {lv} {t0+68*tk} {lv} {t0+68*tk+2n} 0
+                    {t1+3*tk} 0 {t1+3*tk+2n} {lv} {t1+14*tk} {lv} {t1+14*tk+2n} 0)
* direct acquisition of the sink gate in the first row only, as after reset
VACQ  acq_src  0 pwl(0 0 {t0} 0 {t0+2n} {lv} {t0+13*tk} {lv} {t0+13*tk+2n} 0)
VSHR  shr_src  0 pwl(0 0 {t0+24*tk} 0 {t0+24*tk+2n} {lv} {t0+36*tk} {lv} {t0+36*tk+2n} 0)
VSHS  shs_src  0 pwl(0 0 {t0+68*tk} 0 {t0+68*tk+2n} {lv} {t0+80*tk} {lv} {t0+80*tk+2n} 0)
RPD   pd_src   pd_lv   100
RIRSTL irst_src irst_lv 100
RSMP  smp_src  smp_lv  100
RRSTL rst_src  rst_lv  100
RSEL  sel_src  sel_lv  100
REN   sel_src  en_lv   100
RSHR  shr_src  shr_lv  100
RSHS  shs_src  shs_lv  100
RACQ  acq_src  acq_lv  100
IPH   pix 0 0

.tran 5n 39.9u 0 25n

.control
save v(out) v(pd_lv)
run
meas tran pd_edge when v(pd_lv)=0.5 fall=3
set edge = "$&pd_edge"
linearize v(out)
set waking = $curplot

alterparam tawake = 23.8u
reset
run
meas tran awake_pd_v find v(pd_lv) at=30u
set awake_pd = "$&awake_pd_v"
linearize v(out)
meas tran settled_v find v(out) at=39.8u
let pd_edge = $edge
let difference = abs(v(out) - {$waking}.v(out))
let window = (time gt pd_edge) and (time lt 39.8u)
let outside = (difference gt 1m) and window
let last_out = vecmax(outside * time)
let late = last_out - pd_edge
* a second run that slept like the first has no reference, so it fails
let reference_awake = $awake_pd lt 0.1
let wake_us = (late + abs(late)) / 2 * 1e6 + (1 - reference_awake) * 99
let end_difference_mv = difference[length(difference) - 1] * 1000
print settled_v wake_us end_difference_mv
* both runs' OUT for the datasheet's wake-up curve
let waking_out = {$waking}.v(out)
wrdata wakeup_out.txt waking_out v(out)
* batch mode would run the analysis a second time
quit
.endc
.end
