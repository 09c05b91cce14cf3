inl: six charges from 1,000 to 100,000 electrons in one run
* ============================================================================
* inl.sp: transfer curve of the whole channel, six cycles
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.include lib/sleep_state.spice

* ---------------------------------------------------------------- cycles
* A start every 6 us: cycle k starts at 0.3 + 12k us (reset read) and
* 6.3 + 12k us (signal read). Its charge arrives from 5.3 + 12k us over
* 2.71 us, ts_code 7.
.param tcyc = 12u
.param tq = 2.71u
.param q1 = {1000*1.602177e-19}
.param q2 = {10000*1.602177e-19}
.param q3 = {25000*1.602177e-19}
.param q4 = {50000*1.602177e-19}
.param q5 = {75000*1.602177e-19}
.param q6 = {100000*1.602177e-19}
VSTART  start_src 0 pulse(0 {vdd_lv} 0.3u 2n 2n 0.25u 6u)
RSTART  start_src start 100
CSTART  start 0 20f
VTS3    ts3 0 0
VTS2    ts2 0 {vdd_lv}
VTS1    ts1 0 {vdd_lv}
VTS0    ts0 0 {vdd_lv}
IPH1    pix 0 pulse(0 {q1/tq} {5.3u+0*tcyc} 10n 10n 2.7u 1)
IPH2    pix 0 pulse(0 {q2/tq} {5.3u+1*tcyc} 10n 10n 2.7u 1)
IPH3    pix 0 pulse(0 {q3/tq} {5.3u+2*tcyc} 10n 10n 2.7u 1)
IPH4    pix 0 pulse(0 {q4/tq} {5.3u+3*tcyc} 10n 10n 2.7u 1)
IPH5    pix 0 pulse(0 {q5/tq} {5.3u+4*tcyc} 10n 10n 2.7u 1)
IPH6    pix 0 pulse(0 {q6/tq} {5.3u+5*tcyc} 10n 10n 2.7u 1)

.tran 5n 72u 0 25n

.control
* XSPICE would cut trtol to 1, which slows the run without changing a figure
set xtrtol=7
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
  let t_end = 11.9e-6 + k * 12e-6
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
