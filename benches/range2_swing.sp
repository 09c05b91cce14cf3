range2_swing: second range, reset reads and full scale against the linear swing
* ============================================================================
* range2_swing.sp: needed output range in the second range, linear swing
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice

* ---------------------------------------------------------------- control lines
* Driven by sources at the sequencer's ticks (125 ns), as the sequencer bench
* checks them, so that the ramp can follow in the same run. From 0.5 us, the
* first wake after reset (ACQ with SMP in wake A) and its normal wake B, as
* in tick_drive.spice. From t0, the judged rows, which are normal (ACQ low,
* the sink samples only in wake B): a cycle at code 7 (T_S = 8 ticks), wake
* A at tick 0, reset read at 16, wake B at 80, signal read at 96; a cycle at
* code 15 (T_S = 16 ticks), wake A at 130, reset read at 146. Ramp from tick
* 180: wake, IRST opens at tick 196, both holds track.
.param tk = 125n
.param tf = 0.5u
.param t0 = {tf + 88*tk}
.param lv = {vdd_lv}
VPDF  pd_src   pd_j   pwl(0 0 {tf} 0 {tf+2n} {-lv} {tf+37*tk} {-lv} {tf+37*tk+2n} 0
+                    {tf+44*tk} 0 {tf+44*tk+2n} {-lv} {tf+81*tk} {-lv} {tf+81*tk+2n} 0)
VPD   pd_j     0 pwl(0 {lv} {t0} {lv} {t0+2n} 0 {t0+37*tk} 0 {t0+37*tk+2n} {lv}
+                    {t0+80*tk} {lv} {t0+80*tk+2n} 0 {t0+117*tk} 0 {t0+117*tk+2n} {lv}
+                    {t0+130*tk} {lv} {t0+130*tk+2n} 0 {t0+175*tk} 0 {t0+175*tk+2n} {lv}
+                    {t0+180*tk} {lv} {t0+180*tk+2n} 0)
VIRSTF irst_src irst_j pwl(0 0 {tf+16*tk} 0 {tf+16*tk+2n} {-lv} {tf+37*tk} {-lv} {tf+37*tk+2n} 0
+                    {tf+60*tk} 0 {tf+60*tk+2n} {-lv} {tf+81*tk} {-lv} {tf+81*tk+2n} 0)
VIRST irst_j   0 pwl(0 {lv} {t0+16*tk} {lv} {t0+16*tk+2n} 0 {t0+37*tk} 0 {t0+37*tk+2n} {lv}
+                    {t0+96*tk} {lv} {t0+96*tk+2n} 0 {t0+117*tk} 0 {t0+117*tk+2n} {lv}
+                    {t0+146*tk} {lv} {t0+146*tk+2n} 0 {t0+175*tk} 0 {t0+175*tk+2n} {lv}
+                    {t0+196*tk} {lv} {t0+196*tk+2n} 0)
VSMP  smp_src  0 pwl(0 0 {tf} 0 {tf+2n} {lv} {tf+13*tk} {lv} {tf+13*tk+2n} 0
+                    {tf+44*tk} 0 {tf+44*tk+2n} {lv} {tf+57*tk} {lv} {tf+57*tk+2n} 0
+                    {t0+80*tk} 0 {t0+80*tk+2n} {lv} {t0+93*tk} {lv} {t0+93*tk+2n} 0)
VACQ  acq_src  0 pwl(0 0 {tf} 0 {tf+2n} {lv} {tf+13*tk} {lv} {tf+13*tk+2n} 0)
VRSTL rst_src  0 pwl(0 0 {tf+4*tk} 0 {tf+4*tk+2n} {lv} {tf+12*tk} {lv} {tf+12*tk+2n} 0
+                    {t0+4*tk} 0 {t0+4*tk+2n} {lv} {t0+12*tk} {lv} {t0+12*tk+2n} 0
+                    {t0+134*tk} 0 {t0+134*tk+2n} {lv} {t0+142*tk} {lv} {t0+142*tk+2n} 0)
VSEL  sel_src  0 pwl(0 0 {tf+3*tk} 0 {tf+3*tk+2n} {lv} {tf+14*tk} {lv} {tf+14*tk+2n} 0
+                    {tf+16*tk} 0 {tf+16*tk+2n} {lv} {tf+24*tk} {lv} {tf+24*tk+2n} 0
+                    {tf+47*tk} 0 {tf+47*tk+2n} {lv} {tf+58*tk} {lv} {tf+58*tk+2n} 0
+                    {tf+60*tk} 0 {tf+60*tk+2n} {lv} {tf+68*tk} {lv} {tf+68*tk+2n} 0
+                    {t0+3*tk} 0 {t0+3*tk+2n} {lv} {t0+14*tk} {lv} {t0+14*tk+2n} 0
+                    {t0+16*tk} 0 {t0+16*tk+2n} {lv} {t0+24*tk} {lv} {t0+24*tk+2n} 0
+                    {t0+83*tk} 0 {t0+83*tk+2n} {lv} {t0+94*tk} {lv} {t0+94*tk+2n} 0
+                    {t0+96*tk} 0 {t0+96*tk+2n} {lv} {t0+104*tk} {lv} {t0+104*tk+2n} 0
+                    {t0+133*tk} 0 {t0+133*tk+2n} {lv} {t0+144*tk} {lv} {t0+144*tk+2n} 0
+                    {t0+146*tk} 0 {t0+146*tk+2n} {lv} {t0+162*tk} {lv} {t0+162*tk+2n} 0)
VSHR  shr_src  0 pwl(0 0 {tf+24*tk} 0 {tf+24*tk+2n} {lv} {tf+36*tk} {lv} {tf+36*tk+2n} 0
+                    {t0+24*tk} 0 {t0+24*tk+2n} {lv} {t0+36*tk} {lv} {t0+36*tk+2n} 0
+                    {t0+162*tk} 0 {t0+162*tk+2n} {lv} {t0+174*tk} {lv} {t0+174*tk+2n} 0
+                    {t0+196*tk} 0 {t0+196*tk+2n} {lv})
VSHS  shs_src  0 pwl(0 0 {tf+68*tk} 0 {tf+68*tk+2n} {lv} {tf+80*tk} {lv} {tf+80*tk+2n} 0
+                    {t0+104*tk} 0 {t0+104*tk+2n} {lv} {t0+116*tk} {lv} {t0+116*tk+2n} 0
+                    {t0+196*tk} 0 {t0+196*tk+2n} {lv})
RPD   pd_src   pd_lv   100
RIRSTL irst_src irst_lv 100
RSMP  smp_src  smp_lv  100
RACQ  acq_src  acq_lv  100
RRSTL rst_src  rst_lv  100
RSEL  sel_src  sel_lv  100
REN   sel_src  en_lv   100
RSHR  shr_src  shr_lv  100
RSHS  shs_src  shs_lv  100

* ---------------------------------------------------------------- range
* held high throughout, so every read is in the second range
VRNG  rng_src  0 {lv}
RRNG  rng_src  rng_lv  100

* ---------------------------------------------------------------- signals
* 400,000 electrons over ticks 45 to 75 of the judged code-7 cycle. The ramp
* is the swing deck's at four times the charge, for the same steps in volts
* on the 1.28 pF: 280 fC a step, about 0.22 V.
.param qfs = {400000*1.602177e-19}
IPH   pix 0 pwl(0 0 {t0+45*tk} 0 {t0+45*tk+10n} {qfs/(30*tk)} {t0+75*tk} {qfs/(30*tk)} {t0+75*tk+10n} 0)
IPUSH 0 col pwl(0 0 {t0+196*tk} 0 {t0+196*tk+10n} 0.8u {t0+196*tk+1.5u} 0.8u {t0+196*tk+1.51u} 0)
ISTEP col 0 pulse(0 {280f/0.31u} {t0+196*tk+1.6u} 10n 10n 0.3u 1.2u 15)

* The KLU solver and a truncation tolerance of 10 shorten a run by about a
* sixth. A charge tolerance of 100 fC, which saves a third in the inl deck,
* stopped the code-15 wake on 'timestep too small' at slow_cold. A largest
* step of 50 ns moved no level by more than 0.7 mV against 25 ns.
.option klu trtol=10 rshunt=1e12
.tran 5n 55.7u 0 50n

.control
save v(out) v(outr) v(outs)

* ---------------------------------------------------------------- truncation tolerance by phase
* Every edge flips a level shifter whose latch takes steps of about 10 ps, so
* a run is mostly edges. Where no level is formed (wake-up before the pixel
* reset ends, sleep, wake B before the signal read) the tolerance is raised
* to 300, because a reset or an acquisition sets every node again before it
* is read. Over the first cycle, from half a tick before RST falls to each
* read, and over the ramp, it stays at 10. Raised through the falling RST, SMP and SEL, it
* moved the reset reads by 12 to 23 mV at typ, and at 1000 the first wake
* stopped on 'timestep too small' in one of two samples at fast_hot. ngspice
* applies an option given while a run is stopped when the run resumes.
stop when time = 11.4375u
stop when time = 12.9375u
stop when time = 15.99375u
stop when time = 23.4375u
stop when time = 25.99u
stop when time = 29.1875u
stop when time = 33.245u
stop when time = 35.9375u
* the first cycle forms the held gate that the judged rows use
option trtol=10
run
* sleep and the code-7 wake
option trtol=300
resume
* tick 11.5, code-7 reset read
option trtol=10
resume
* tick 35.95, sleep and wake B
option trtol=300
resume
* tick 95.5, signal read
option trtol=10
resume
* tick 115.92, sleep and code-15 wake
option trtol=300
resume
* tick 141.5, code-15 reset read
option trtol=10
resume
* tick 173.96, sleep and wake before the ramp
option trtol=300
resume
* tick 195.5, ramp
option trtol=10
resume

* CPU time and iterations for the log
rusage time traniter

* ---------------------------------------------------------------- levels and staircase
* ticks 35.9, 115.9 and 173.9 from t0 (11.5 us)
meas tran reset7_v  find v(out) at=15.9875u
meas tran signal7_v find v(out) at=25.9875u
meas tran reset15_v find v(out) at=33.2375u
echo "reset7_v = $&reset7_v" > swing.txt
echo "signal7_v = $&signal7_v" >> swing.txt
echo "reset15_v = $&reset15_v" >> swing.txt
* the steps start 1.6 us after IRST opens (ticks 196 from t0)
echo "step_start = 37.6e-6" >> swing.txt
echo "step_period = 1.2e-6" >> swing.txt
echo "steps = 15" >> swing.txt
write swing.raw v(out) v(outr) v(outs)
* batch mode would run the analysis a second time
quit
.endc
.end
