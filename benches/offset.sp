offset: double-sampled output with no signal, one short cycle
* ============================================================================
* offset.sp: dark double-sampled offset, one cycle
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.include lib/sleep_state.spice

* ---------------------------------------------------------------- cycle
* Starts at 0.3 us and 5.3 us, ts_code 7, no photocurrent
VSTART  start_src 0 pwl(0 0 0.3u 0 0.302u {vdd_lv} 0.55u {vdd_lv} 0.552u 0
+                       5.3u 0 5.302u {vdd_lv} 5.55u {vdd_lv} 5.552u 0)
RSTART  start_src start 100
CSTART  start 0 20f
VTS3    ts3 0 0
VTS2    ts2 0 {vdd_lv}
VTS1    ts1 0 {vdd_lv}
VTS0    ts0 0 {vdd_lv}
IPH     pix 0 0

.tran 5n 10.3u 0 25n

.control
* XSPICE would cut trtol to 1, which slows the run without changing a figure
set xtrtol=7
save v(outr) v(outs)
run
meas tran outr_v find v(outr) at=10.25u
meas tran outs_v find v(outs) at=10.25u
let ds_offset_mv = (outs_v - outr_v) * 1000
print ds_offset_mv
* batch mode would run the analysis a second time
quit
.endc
.end
