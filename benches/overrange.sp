overrange: recovery after a cycle at three times full scale
* ============================================================================
* overrange.sp: normal cycle, overrange cycle, normal cycle
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.include lib/sleep_state.spice

* ---------------------------------------------------------------- cycles
* Timing as in the inl deck: cycle k starts at 0.3 + 12k us and 6.3 + 12k us.
* Cycles 0 and 2 take 100,000 electrons, cycle 1 takes 300,000.
.param tcyc = 12u
.param tq = 2.71u
.param qfs = {100000*1.602177e-19}
VSTART  start_src 0 pulse(0 {vdd_lv} 0.3u 2n 2n 0.25u 6u)
RSTART  start_src start 100
CSTART  start 0 20f
VTS3    ts3 0 0
VTS2    ts2 0 {vdd_lv}
VTS1    ts1 0 {vdd_lv}
VTS0    ts0 0 {vdd_lv}
IPH1    pix 0 pulse(0 {qfs/tq}   {5.3u+0*tcyc} 10n 10n 2.7u 1)
IPH2    pix 0 pulse(0 {3*qfs/tq} {5.3u+1*tcyc} 10n 10n 2.7u 1)
IPH3    pix 0 pulse(0 {qfs/tq}   {5.3u+2*tcyc} 10n 10n 2.7u 1)

.tran 5n 36u 0 25n

.control
* XSPICE would cut trtol to 1, which slows the run without changing a figure
set xtrtol=7
save v(outr) v(outs)
run
meas tran outr_0 find v(outr) at=11.9u
meas tran outs_0 find v(outs) at=11.9u
meas tran outr_1 find v(outr) at=23.9u
meas tran outs_1 find v(outs) at=23.9u
meas tran outr_2 find v(outr) at=35.9u
meas tran outs_2 find v(outs) at=35.9u
let ds_before_v = outs_0 - outr_0
let ds_overrange_v = outs_1 - outr_1
let ds_after_v = outs_2 - outr_2
let recovery_error_pct = abs(ds_after_v - ds_before_v) / ds_before_v * 100
print ds_before_v ds_overrange_v ds_after_v recovery_error_pct
* batch mode would run the analysis a second time
quit
.endc
.end
