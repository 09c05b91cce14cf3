overrange: recovery after a cycle at three times full scale
* ============================================================================
* overrange.sp: normal cycles around one at three times full scale
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice
.include lib/tick_drive.spice

* ---------------------------------------------------------------- cycles
* Four cycles of 11 us from 0.5 us (tick_drive.spice), each taking its
* charge over ticks 38 to 58. Cycles 0, 1 and 3 take 100,000 electrons,
* cycle 2 takes 300,000. Cycle 0 is the first wake after reset, whose sink
* acquires directly, so the comparison is between cycles 1 and 3, both with
* the sink's shared update.
.param qfs = {100000*1.602177e-19}
.param tq = {20*tk+10n}
IPH1    pix 0 pulse(0 {qfs/tq}   {t0+38*tk+0*tper} 10n 10n {20*tk} 1)
IPH2    pix 0 pulse(0 {qfs/tq}   {t0+38*tk+1*tper} 10n 10n {20*tk} 1)
IPH3    pix 0 pulse(0 {3*qfs/tq} {t0+38*tk+2*tper} 10n 10n {20*tk} 1)
IPH4    pix 0 pulse(0 {qfs/tq}   {t0+38*tk+3*tper} 10n 10n {20*tk} 1)

* The wake of the second cycle stopped on 'timestep too small' at slow_cold
* and fast_cold; a truncation tolerance of 10, 1 TOhm shunts and a 10 ns
* largest step let it pass.
* A charge tolerance of 100 fC and the KLU solver shorten the run by about
* two fifths, as in the inl deck.
.option trtol=10 rshunt=1e12 chgtol=1e-13 klu
.tran 5n 44.4u 0 10n

.control
save v(outr) v(outs)
run
meas tran outr_1 find v(outr) at=21.9u
meas tran outs_1 find v(outs) at=21.9u
meas tran outr_2 find v(outr) at=32.9u
meas tran outs_2 find v(outs) at=32.9u
meas tran outr_3 find v(outr) at=43.9u
meas tran outs_3 find v(outs) at=43.9u
let ds_before_v = outs_1 - outr_1
let ds_overrange_v = outs_2 - outr_2
let ds_after_v = outs_3 - outr_3
let recovery_error_pct = abs(ds_after_v - ds_before_v) / ds_before_v * 100
print ds_before_v ds_overrange_v ds_after_v recovery_error_pct
* batch mode would run the analysis a second time
quit
.endc
.end
