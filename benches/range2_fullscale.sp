range2_fullscale: whole channel in the second range at 400,000 electrons
* ============================================================================
* range2_fullscale.sp: whole channel, second range, one cycle at full scale
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.include lib/sleep_state.spice

* gain high at the first start, so the sequencer latches the second range
.param gain_level = 1

* ---------------------------------------------------------------- cycle
* As in the channel deck: starts at 0.3 us and 10.3 us, ts_code 7, and
* 400,000 electrons between 5.5 and 9.5 us.
.param qin = 64.0871f
.param tflat = 4u
.param tedge = 10n
VSTART  start_src 0 pwl(0 0 0.3u 0 0.302u {vdd_lv} 0.55u {vdd_lv} 0.552u 0
+                       10.3u 0 10.302u {vdd_lv} 10.55u {vdd_lv} 10.552u 0)
RSTART  start_src start 100
CSTART  start 0 20f
VTS3    ts3 0 0
VTS2    ts2 0 {vdd_lv}
VTS1    ts1 0 {vdd_lv}
VTS0    ts0 0 {vdd_lv}
IPH     pix 0 pwl(0 0 5.5u 0 {5.5u+tedge} {qin/(tflat+tedge)} {5.5u+tedge+tflat} {qin/(tflat+tedge)} {5.5u+2*tedge+tflat} 0)

* ---------------------------------------------------------------- figures
* C_F of the second range: the nine units and the bank's 27, at this
* corner's capacitance.
.param cf = {36*(4.815*4.815*cap_carea + 4*4.815*40e-18)}
.meas tran outr_v             find v(outr) at=15.3u
.meas tran outs_v             find v(outs) at=15.3u
.meas tran range2_fullscale_v param='outs_v - outr_v'
.meas tran charge_gain        param='range2_fullscale_v * cf / qin'
.meas tran cf_ff              param='cf * 1e15'
* range line at the signal read, high if the range was latched
.meas tran rng_v              find v(rng_lv) at=14.0u

.tran 5n 15.4u 0 25n

.control
set xtrtol=7
save v(outr) v(outs) v(rng_lv)
run
rusage time
quit
.endc
.end
