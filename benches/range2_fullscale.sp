range2_fullscale: whole channel in the second range at 400,000 electrons, in a normal row
* ============================================================================
* range2_fullscale.sp: whole channel, second range, full scale
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.include lib/sleep_state.spice

* gain high at every first start, so the sequencer latches the second range
.param gain_level = 1

* ---------------------------------------------------------------- cycle
* Starts at 0.3 us and 10.3 us give the first cycle after reset, whose
* wake A acquires the sink gate directly, with no charge. The judged cycle is
* the normal row that follows: starts at 20.3 us (wake A, reset read) and
* 30.3 us (wake B, signal read), ts_code 7 (T_S = 1 us). 400,000 electrons
* arrive between 25.5 and 29.5 us.
.param qin = 64.0871f
.param tflat = 4u
.param tedge = 10n
VSTART  start_src 0 pwl(0 0 0.3u 0 0.302u {vdd_lv} 0.55u {vdd_lv} 0.552u 0
+                       10.3u 0 10.302u {vdd_lv} 10.55u {vdd_lv} 10.552u 0
+                       20.3u 0 20.302u {vdd_lv} 20.55u {vdd_lv} 20.552u 0
+                       30.3u 0 30.302u {vdd_lv} 30.55u {vdd_lv} 30.552u 0)
RSTART  start_src start 100
CSTART  start 0 20f
VTS3    ts3 0 0
VTS2    ts2 0 {vdd_lv}
VTS1    ts1 0 {vdd_lv}
VTS0    ts0 0 {vdd_lv}
IPH     pix 0 pwl(0 0 25.5u 0 {25.5u+tedge} {qin/(tflat+tedge)} {25.5u+tedge+tflat} {qin/(tflat+tedge)} {25.5u+2*tedge+tflat} 0)

* ---------------------------------------------------------------- figures
* C_F of the second range: the nine units and the bank's 27, at this
* corner's capacitance.
.param cf = {36*(4.815*4.815*cap_carea + 4*4.815*40e-18)}
.meas tran outr_v           find v(outr) at=35.3u
.meas tran outs_v           find v(outs) at=35.3u
.meas tran range2_fullscale_v param='outs_v - outr_v'
.meas tran charge_gain      param='range2_fullscale_v * cf / qin'
.meas tran cf_ff            param='cf * 1e15'
* range line at the signal read, high if the range was latched
.meas tran rng_v            find v(rng_lv) at=34.0u
* column left off its level when SHS opens, against the level as IRST opens
.meas tran col_start        find v(col)  at=32.37u
.meas tran col_hold         find v(col)  at=34.87u
.meas tran col_residue_mv   param='(col_hold - col_start) * 1000'

.tran 5n 35.4u 0 25n

.control
* XSPICE would cut trtol to 1, which slows the run without changing a figure
set xtrtol=7
save v(outr) v(outs) v(col) v(rng_lv)
run
* batch mode would run the analysis a second time
quit
.endc
.end
