inl: six charges from 1,000 to 100,000 electrons in normal rows
* ============================================================================
* inl.sp: transfer curve of the channel, six cycles
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice
.include lib/tick_drive.spice

* ---------------------------------------------------------------- cycles
* Seven cycles of 11 us from 0.5 us (tick_drive.spice). The first is the
* first wake after reset, whose sink acquires its gate directly, and takes
* no charge; its double-sampled output sits about 17 mV from a normal row's.
* Cycle k + 1 takes charge k over ticks 38 to 58 (2.5 us plus 10 ns edges),
* between its reset read and its signal read.
.param q1 = {1000*1.602177e-19}
.param q2 = {10000*1.602177e-19}
.param q3 = {25000*1.602177e-19}
.param q4 = {50000*1.602177e-19}
.param q5 = {75000*1.602177e-19}
.param q6 = {100000*1.602177e-19}
.param tq = {20*tk+10n}
IPH1    pix 0 pulse(0 {q1/tq} {t0+38*tk+1*tper} 10n 10n {20*tk} 1)
IPH2    pix 0 pulse(0 {q2/tq} {t0+38*tk+2*tper} 10n 10n {20*tk} 1)
IPH3    pix 0 pulse(0 {q3/tq} {t0+38*tk+3*tper} 10n 10n {20*tk} 1)
IPH4    pix 0 pulse(0 {q4/tq} {t0+38*tk+4*tper} 10n 10n {20*tk} 1)
IPH5    pix 0 pulse(0 {q5/tq} {t0+38*tk+5*tper} 10n 10n {20*tk} 1)
IPH6    pix 0 pulse(0 {q6/tq} {t0+38*tk+6*tper} 10n 10n {20*tk} 1)

* A truncation tolerance of 10 shortens the run by about a tenth and moves no
* output by more than 0.2 mV. A charge tolerance of 100 fC and the KLU solver
* take the run at typ from 91 to 54 s of CPU and move no output by more than
* 0.6 mV (runs of 2026-12-23 at typ, each option set against the last).
* With the first wake's cycle ahead, a truncation tolerance of 10 stopped
* the run on 'timestep too small' at fast_hot, where SEL falls as SHR rises
* in the fourth cycle; 7 passes.
.option trtol=7 rshunt=1e12 chgtol=1e-13 klu
.tran 5n 77.4u 0 10n

.control
save v(outr) v(outs)
run
echo "charge_0_e = 1000"
echo "charge_1_e = 10000"
echo "charge_2_e = 25000"
echo "charge_3_e = 50000"
echo "charge_4_e = 75000"
echo "charge_5_e = 100000"
let k = 0
while k < 6
* both holds are open from tick 80 of each cycle
  let t_end = 21.9e-6 + k * 11e-6
  meas tran outr_k find v(outr) at=$&t_end
  meas tran outs_k find v(outs) at=$&t_end
  let ds = outs_k - outr_k
  echo "ds_$&k = $&ds"
  let k = k + 1
end
* batch mode would run the analysis a second time
quit
.endc
.end
