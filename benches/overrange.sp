overrange: recovery after a cycle at three times full scale
* ============================================================================
* overrange.sp: normal cycle, overrange cycle, normal cycle
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice
.include lib/tick_drive.spice

* ---------------------------------------------------------------- cycles
* Three cycles of 11 us from 0.5 us (tick_drive.spice), each taking its
* charge over ticks 38 to 58. Cycles 0 and 2 take 100,000 electrons, cycle 1
* takes 300,000.
.param qfs = {100000*1.602177e-19}
.param tq = {20*tk+10n}
IPH1    pix 0 pulse(0 {qfs/tq}   {t0+38*tk+0*tper} 10n 10n {20*tk} 1)
IPH2    pix 0 pulse(0 {3*qfs/tq} {t0+38*tk+1*tper} 10n 10n {20*tk} 1)
IPH3    pix 0 pulse(0 {qfs/tq}   {t0+38*tk+2*tper} 10n 10n {20*tk} 1)

.tran 5n 33.4u 0 25n

.control
save v(outr) v(outs)
run
meas tran outr_0 find v(outr) at=10.9u
meas tran outs_0 find v(outs) at=10.9u
meas tran outr_1 find v(outr) at=21.9u
meas tran outs_1 find v(outs) at=21.9u
meas tran outr_2 find v(outr) at=32.9u
meas tran outs_2 find v(outs) at=32.9u
let ds_before_v = outs_0 - outr_0
let ds_overrange_v = outs_1 - outr_1
let ds_after_v = outs_2 - outr_2
let recovery_error_pct = abs(ds_after_v - ds_before_v) / ds_before_v * 100
print ds_before_v ds_overrange_v ds_after_v recovery_error_pct
* batch mode would run the analysis a second time
quit
.endc
.end
