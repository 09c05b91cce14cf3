range2_inl: six charges from 4,000 to 400,000 electrons in the second range
* ============================================================================
* range2_inl.sp: transfer curve of the channel, second range, six cycles
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice
.include lib/tick_drive.spice

* ---------------------------------------------------------------- range
VRNG    rng_src 0 {lv}
RTRNG   rng_src rng_lv 100

* ---------------------------------------------------------------- cycles
* Six cycles of 11 us from 0.5 us, each charge over ticks 38 to 58, as in
* the inl deck at four times its charges.
.param q1 = {4000*1.602177e-19}
.param q2 = {40000*1.602177e-19}
.param q3 = {100000*1.602177e-19}
.param q4 = {200000*1.602177e-19}
.param q5 = {300000*1.602177e-19}
.param q6 = {400000*1.602177e-19}
.param tq = {20*tk+10n}
IPH1    pix 0 pulse(0 {q1/tq} {t0+38*tk+0*tper} 10n 10n {20*tk} 1)
IPH2    pix 0 pulse(0 {q2/tq} {t0+38*tk+1*tper} 10n 10n {20*tk} 1)
IPH3    pix 0 pulse(0 {q3/tq} {t0+38*tk+2*tper} 10n 10n {20*tk} 1)
IPH4    pix 0 pulse(0 {q4/tq} {t0+38*tk+3*tper} 10n 10n {20*tk} 1)
IPH5    pix 0 pulse(0 {q5/tq} {t0+38*tk+4*tper} 10n 10n {20*tk} 1)
IPH6    pix 0 pulse(0 {q6/tq} {t0+38*tk+5*tper} 10n 10n {20*tk} 1)

* options of the inl deck
.option trtol=10 rshunt=1e12 chgtol=1e-13 klu
.tran 5n 66.4u 0 10n

.control
save v(outr) v(outs)
run
rusage time
echo "charge_0_e = 4000"
echo "charge_1_e = 40000"
echo "charge_2_e = 100000"
echo "charge_3_e = 200000"
echo "charge_4_e = 300000"
echo "charge_5_e = 400000"
let k = 0
while k < 6
  let t_end = 10.9e-6 + k * 11e-6
  meas tran outr_k find v(outr) at=$&t_end
  meas tran outs_k find v(outs) at=$&t_end
  let ds = outs_k - outr_k
  echo "ds_$&k = $&ds"
  let k = k + 1
end
quit
.endc
.end
