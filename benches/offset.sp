offset: double-sampled output with no signal, one normal cycle after the first wake
* ============================================================================
* offset.sp: dark double-sampled offset of a normal row
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice
.include lib/tick_drive.spice

* ---------------------------------------------------------------- cycles
* Two cycles from 0.5 us at the sequencer's ticks (tick_drive.spice), ts_code
* 7, no photocurrent. The first is the first wake after reset, whose sink
* acquires its gate directly; the second is a normal row, in which the gate
* steps at the share between the two reads, and it is the one judged. Both
* holds are open from tick 80 of each cycle.
IPH     pix 0 0

.tran 5n 22u 0 25n

.control
save v(outr) v(outs)
run
meas tran outr_v find v(outr) at=21.9u
meas tran outs_v find v(outs) at=21.9u
let ds_offset_mv = (outs_v - outr_v) * 1000
print ds_offset_mv
* batch mode would run the analysis a second time
quit
.endc
.end
