channel: whole channel through its five phases at 100,000 electrons, in a normal row
* ============================================================================
* channel.sp: whole channel, one cycle at full scale
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.include lib/sleep_state.spice

* ---------------------------------------------------------------- cycle
* Starts at 0.3 us and 10.3 us give the first cycle after reset, whose
* wake A acquires the sink gate directly, with no charge. The judged cycle is
* the normal row that follows: starts at 20.3 us (wake A, reset read) and
* 30.3 us (wake B, signal read), ts_code 7 (T_S = 1 us). 100,000 electrons
* arrive between 25.5 and 29.5 us.
.param qin = 16.0218f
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
* C_F is the corner's own: the nine cap_cmim units of spot_integrator
* (4.815 um square), area and fringe at this corner's capacitance (cap_carea
* is per um2). The dummy units have both plates on VSS and hold no charge.
.param cf = {9*(4.815*4.815*cap_carea + 4*4.815*40e-18)}
.meas tran outr_v           find v(outr) at=35.3u
.meas tran outs_v           find v(outs) at=35.3u
.meas tran ds_fullscale_v   param='outs_v - outr_v'
.meas tran charge_gain      param='ds_fullscale_v * cf / qin'
.meas tran cf_ff            param='cf * 1e15'
* column left off its level when SHS opens, against the level as IRST opens
.meas tran col_start        find v(col)  at=32.37u
.meas tran col_hold         find v(col)  at=34.87u
.meas tran col_residue_mv   param='(col_hold - col_start) * 1000'

.tran 5n 35.4u 0 25n

.control
* XSPICE would cut trtol to 1, which slows the run without changing a figure
set xtrtol=7
save v(outr) v(outs) v(out) v(col) v(pix) v(vrst) v(pd_lv) v(sel_far) v(rst_far) v(en_lv) v(irst_lv) v(shr_lv) v(shs_lv) v(smp_lv) v(valid)
run
write channel.raw
* reset level: OUT 10 ns before IRST opens for the reset read, as the run left it
meas tran irst_open when v(irst_lv)=0.5 fall=3
let before_open = irst_open - 10n
meas tran reset_v find v(out) at=$&before_open
meas tran reset_hold find v(outr) at=35.3u
let reset_residual_v = reset_hold - reset_v
print reset_residual_v
* batch mode would run the analysis a second time
quit
.endc
.end
