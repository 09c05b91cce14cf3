channel: whole channel through its five phases at 100,000 electrons
* ============================================================================
* channel.sp: whole channel, one cycle at full scale
* ============================================================================
.include lib/channel_tb.spice
.include lib/sequencer_drive.spice

* ---------------------------------------------------------------- cycle
* Starts at 0.3 us (wake A, reset read) and 10.3 us (wake B, signal read),
* ts_code 7 (T_S = 1 us). 100,000 electrons arrive between 5.5 and 9.5 us.
.param qin = 16.0218f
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

.tran 5n 15.4u

.control
save v(outr) v(outs) v(out) v(col) v(pix) v(vrst) v(pd_lv) v(sel_far) v(rst_far) v(en_lv) v(irst_lv) v(shr_lv) v(shs_lv) v(smp_lv) v(valid)
run
write channel.raw
meas tran outr_v   find v(outr) at=15.3u
meas tran outs_v   find v(outs) at=15.3u
meas tran reset_v  find v(out)  at=0.29u
let ds_fullscale_v = outs_v - outr_v
let reset_residual_v = outr_v - reset_v
print ds_fullscale_v reset_residual_v
.endc
.end
