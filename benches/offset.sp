offset: double-sampled output with no signal, one short cycle
* ============================================================================
* offset.sp: dark double-sampled offset, one cycle
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice
.include lib/tick_drive.spice

* ---------------------------------------------------------------- cycle
* One cycle from 0.5 us at the sequencer's ticks (tick_drive.spice), ts_code
* 7, no photocurrent. Both holds are open from tick 80 (10.5 us).
IPH     pix 0 0

.tran 5n 11u 0 25n

.control
save v(outr) v(outs)
run
meas tran outr_v find v(outr) at=10.9u
meas tran outs_v find v(outs) at=10.9u
let ds_offset_mv = (outs_v - outr_v) * 1000
print ds_offset_mv
* batch mode would run the analysis a second time
quit
.endc
.end
