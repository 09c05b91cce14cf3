range_change: reads paired across a change of gain range
* ============================================================================
* range_change.sp: double samples with the range changed between the reads
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice
.include lib/tick_drive.spice

* ---------------------------------------------------------------- range
* Five cycles of 11 us from 0.5 us (tick_drive.spice), ranges by read:
*   cycle   reset read   signal read
*   0       first        first         first wake after reset, not judged
*   1       first        first
*   2       first        second
*   3       second       second
*   4       second       first
* In the array the range changes at another row's wake A, between this
* pixel's two reads. Here the line changes as wake B begins, with the
* integrator still held in reset, as the sequencer changes it at a wake.
VRNG    rng_src 0 pwl(0 0 {t0+2*tper+tb} 0 {t0+2*tper+tb+2n} {lv}
+                     {t0+4*tper+tb} {lv} {t0+4*tper+tb+2n} 0)
RTRNG   rng_src rng_lv 100

* ---------------------------------------------------------------- charge
* 100,000 electrons in every cycle over ticks 38 to 58
.param qin = {100000*1.602177e-19}
.param tq = {20*tk+10n}
IPH     pix 0 pulse(0 {qin/tq} {t0+38*tk} 10n 10n {20*tk} {tper})

* options of the inl deck
.option trtol=10 rshunt=1e12 chgtol=1e-13 klu
.tran 5n 55.4u 0 10n

.control
save v(outr) v(outs)

* ---------------------------------------------------------------- truncation tolerance by phase
* As in the swing deck: 300 where no level is formed, 10 from half a tick
* before RST falls to the end of the reset read (ticks 11.5 to 35.95), and
* from half a tick before the signal read to its end (59.5 to 79.95). At typ
* this took the run from 88 to 55 s of CPU and moved no double sample by
* more than 5 mV against 10 throughout.
let k = 0
while k < 5
  let cycle_start = 0.5e-6 + k * 11e-6
  let t_reset = cycle_start + 11.5 * 125e-9
  let t_sleep = cycle_start + 35.95 * 125e-9
  let t_signal = cycle_start + 59.5 * 125e-9
  let t_done = cycle_start + 79.95 * 125e-9
  stop when time = $&t_reset
  stop when time = $&t_sleep
  stop when time = $&t_signal
  stop when time = $&t_done
  let k = k + 1
end
option trtol=300
run
let k = 0
while k < 10
  option trtol=10
  resume
  option trtol=300
  resume
  let k = k + 1
end
rusage time traniter

* ---------------------------------------------------------------- double samples
* both holds are open from tick 80 of each cycle
let k = 1
while k < 5
  let t_end = 10.9e-6 + k * 11e-6
  meas tran outr_k find v(outr) at=$&t_end
  meas tran outs_k find v(outs) at=$&t_end
  let ds_$&k = outs_k - outr_k
  let k = k + 1
end
let ds_range1_v = ds_1
let ds_mixed_v = ds_2
let ds_range2_v = ds_3
let ds_reverse_v = ds_4

* mixed pairs against the range of their signal read
let mixed_error_v = ds_mixed_v - ds_range2_v
let mixed_error_pct = mixed_error_v / ds_range2_v * 100
let reverse_error_v = ds_reverse_v - ds_range1_v
let reverse_error_pct = reverse_error_v / ds_range1_v * 100
print ds_range1_v ds_mixed_v ds_range2_v ds_reverse_v
print mixed_error_v mixed_error_pct reverse_error_v reverse_error_pct
quit
.endc
.end
