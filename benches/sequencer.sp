sequencer: spot_logic through two cycles at ts_code 7, the first in the second range
* ============================================================================
* sequencer.sp: sequencer, level shifters and row drivers, two cycles
* ============================================================================
.include ../spice/spot_logic.spice
.include ../spice/spot_lvlshift.spice
.include lib/row_driver.spice
.include lib/row_line.spice

.param vdd=3.3 vdd_lv=1.2
.param tick=125n

* ---------------------------------------------------------------- supplies
VDD  vdd 0 {vdd}
VLV  vlv 0 {vdd_lv}

* ---------------------------------------------------------------- clock, reset, start, code, gain
* start rises 40 ns after a clock edge and is taken at the next one
VCLK   clk_src   0 PULSE(0 {vdd_lv} 0 1n 1n {tick/2-1n} {tick})
VRSTN  rstn_src  0 PWL(0 {vdd_lv} 20n {vdd_lv} 21n 0 300n 0 301n {vdd_lv})
VSTART start_src 0 PWL(0 0
+ {5*tick+40n} 0   {5*tick+41n} {vdd_lv}   {6*tick+40n} {vdd_lv}   {6*tick+41n} 0
+ {45*tick+40n} 0  {45*tick+41n} {vdd_lv}  {46*tick+40n} {vdd_lv}  {46*tick+41n} 0
+ {85*tick+40n} 0  {85*tick+41n} {vdd_lv}  {86*tick+40n} {vdd_lv}  {86*tick+41n} 0
+ {125*tick+40n} 0 {125*tick+41n} {vdd_lv} {126*tick+40n} {vdd_lv} {126*tick+41n} 0)
RCLK   clk_src   clk   100
RRSTN  rstn_src  rstn  100
RSTART start_src start 100
RTS3   ts3 0   1k
RTS2   ts2 vlv 1k
RTS1   ts1 vlv 1k
RTS0   ts0 vlv 1k

* gain is high at the first start of the first cycle and low at its second
* start, low at the first start of the second cycle and high at its second
VGAIN  gain_src  0 PWL(0 {vdd_lv} {30*tick} {vdd_lv} {30*tick+1n} 0
+ {110*tick} 0 {110*tick+1n} {vdd_lv})
RGAIN  gain_src  gain  100

XLOGIC clk rstn start ts3 ts2 ts1 ts0 gain
+ pd_lv rst_lv sel_lv en_lv irst_lv smp_lv acq_lv shr_lv shs_lv rng_lv valid
+ vlv 0 spot_logic vlogic={vdd_lv}

* ---------------------------------------------------------------- level shifters and row drivers
* as in spot_column, each output loaded by about 50 fF of switch gates
XLPD   pd_lv   pd   pdb   vlv vdd 0 spot_lvlshift
XLEN   en_lv   en   enb   vlv vdd 0 spot_lvlshift
XLIRST irst_lv irst irstb vlv vdd 0 spot_lvlshift
XLSMP  smp_lv  smp  smpb  vlv vdd 0 spot_lvlshift
XLACQ  acq_lv  acq  acqb  vlv vdd 0 spot_lvlshift
XLSHR  shr_lv  shr  shrb  vlv vdd 0 spot_lvlshift
XLSHS  shs_lv  shs  shsb  vlv vdd 0 spot_lvlshift
XLRNG  rng_lv  rng  rngb  vlv vdd 0 spot_lvlshift
XDRST  rst_lv  rst  vlv vdd 0 spot_row_driver
XDSEL  sel_lv  sel  vlv vdd 0 spot_row_driver
XLRST  rst     rst_far 0 spot_row_line
XLSEL  sel     sel_far 0 spot_row_line

* ---------------------------------------------------------------- loads
XCPD    pd    0 cparasitic c=50f
XCPDB   pdb   0 cparasitic c=50f
XCEN    en    0 cparasitic c=50f
XCENB   enb   0 cparasitic c=50f
XCIRST  irst  0 cparasitic c=50f
XCIRSTB irstb 0 cparasitic c=50f
XCSMP   smp   0 cparasitic c=50f
XCSMPB  smpb  0 cparasitic c=50f
XCACQ   acq   0 cparasitic c=50f
XCACQB  acqb  0 cparasitic c=50f
XCSHR   shr   0 cparasitic c=50f
XCSHRB  shrb  0 cparasitic c=50f
XCSHS   shs   0 cparasitic c=50f
XCSHSB  shsb  0 cparasitic c=50f
XCRNG   rng   0 cparasitic c=50f
XCRNGB  rngb  0 cparasitic c=50f
XCVALID valid 0 cparasitic c=50f

* ---------------------------------------------------------------- figures
* First reset read of the first cycle: SEL's second pulse, after wake A.
.meas tran sel_width    TRIG v(sel_far) VAL={vdd/2} RISE=2 TARG v(sel_far) VAL={vdd/2} FALL=2
.meas tran en_width     TRIG v(en) VAL={vdd/2} RISE=2 TARG v(en) VAL={vdd/2} FALL=2
.meas tran lv_width     TRIG v(sel_lv) VAL={vdd_lv/2} RISE=2 TARG v(sel_lv) VAL={vdd_lv/2} FALL=2
.meas tran shr_to_pd    TRIG v(shr) VAL={vdd/2} FALL=1 TARG v(pd) VAL={vdd/2} RISE=1 TD=1u
.meas tran sel_width_ns param='sel_width*1e9'
.meas tran en_width_ns  param='en_width*1e9'
.meas tran width_skew_ns param='(sel_width-en_width)*1e9'
.meas tran shr_open_to_pd_ns param='shr_to_pd*1e9'
.meas tran t_s_ns       param='lv_width*1e9'
* ACQ goes with SMP in the first wake A (ticks 6 to 19) and never after
.meas tran acq_first    max v(acq) from={6*tick} to={20*tick}
.meas tran acq_later    max v(acq) from={20*tick} to=20.8u
.meas tran acq_rise     TRIG v(smp) VAL={vdd/2} RISE=1 TARG v(acq) VAL={vdd/2} RISE=1
.meas tran acq_fall     TRIG v(smp) VAL={vdd/2} FALL=1 TARG v(acq) VAL={vdd/2} FALL=1
.meas tran acq_first_wake param='(acq_first > 0.9*vdd) * (acq_later < 0.1*vdd)'
.meas tran acq_skew_ns  param='max(abs(acq_rise), abs(acq_fall))*1e9'
* RNG takes gain at the first start (tick 6) and holds it through the first
* cycle's signal read, which ends before the next start is taken at tick 86
.meas tran rng_cycle_v      min v(rng_lv) from={7*tick} to={86*tick}
.meas tran rng_next_cycle_v max v(rng_lv) from={87*tick} to=20.8u
.meas tran rng_latched      param='(rng_cycle_v > 0.9*vdd_lv) * (rng_next_cycle_v < 0.1*vdd_lv)'

.tran 1n 20.8u 0 25n

.control
set num_threads=1
* XSPICE would cut trtol to 1, which makes the run 1.7 times slower for no
* change in the figures
set xtrtol=7
save v(pd) v(pdb) v(rst) v(sel) v(en) v(enb) v(irst) v(irstb) v(smp) v(smpb) v(acq) v(acqb)
+ v(shr) v(shrb) v(shs) v(shsb) v(rng) v(rngb) v(valid) v(sel_far) v(rst_far) v(sel_lv) v(rng_lv)
+ v(vdd) v(vlv)
run

* every output within 10% of a rail between reset and the first start
let window = (time ge 400n) and (time le 700n)
let high = vecmax(v(vdd))
let high_lv = vecmax(v(vlv))
let between = 0
foreach node pd pdb rst sel en enb irst irstb smp smpb acq acqb shr shrb shs shsb rng rngb sel_far rst_far
  let between = between + vecmax(window and (v($node) gt 0.1*high) and (v($node) lt 0.9*high))
end
foreach node valid rng_lv
  let between = between + vecmax(window and (v($node) gt 0.1*high_lv) and (v($node) lt 0.9*high_lv))
end
let outputs_at_rails = between eq 0
print outputs_at_rails

* batch mode would run the .tran a second time
quit
.endc
.end
