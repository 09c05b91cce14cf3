range2_swing: second range, reset reads and full scale against the linear swing
* ============================================================================
* range2_swing.sp: needed output range in the second range, linear swing
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sleep_state.spice

* ---------------------------------------------------------------- control lines
* The swing deck's lines at the sequencer's ticks from 0.5 us: a cycle at
* code 7 from tick 0, a reset read at code 15 from tick 130, and the ramp
* with both holds tracking from tick 196.
.param tk = 125n
.param t0 = 0.5u
.param lv = {vdd_lv}
VPD   pd_src   0 pwl(0 {lv} {t0} {lv} {t0+2n} 0 {t0+37*tk} 0 {t0+37*tk+2n} {lv}
+                    {t0+80*tk} {lv} {t0+80*tk+2n} 0 {t0+117*tk} 0 {t0+117*tk+2n} {lv}
+                    {t0+130*tk} {lv} {t0+130*tk+2n} 0 {t0+175*tk} 0 {t0+175*tk+2n} {lv}
+                    {t0+180*tk} {lv} {t0+180*tk+2n} 0)
VIRST irst_src 0 pwl(0 {lv} {t0+16*tk} {lv} {t0+16*tk+2n} 0 {t0+37*tk} 0 {t0+37*tk+2n} {lv}
+                    {t0+96*tk} {lv} {t0+96*tk+2n} 0 {t0+117*tk} 0 {t0+117*tk+2n} {lv}
+                    {t0+146*tk} {lv} {t0+146*tk+2n} 0 {t0+175*tk} 0 {t0+175*tk+2n} {lv}
+                    {t0+196*tk} {lv} {t0+196*tk+2n} 0)
VSMP  smp_src  0 pwl(0 0 {t0} 0 {t0+2n} {lv} {t0+13*tk} {lv} {t0+13*tk+2n} 0
+                    {t0+80*tk} 0 {t0+80*tk+2n} {lv} {t0+93*tk} {lv} {t0+93*tk+2n} 0)
VRSTL rst_src  0 pwl(0 0 {t0+4*tk} 0 {t0+4*tk+2n} {lv} {t0+12*tk} {lv} {t0+12*tk+2n} 0
+                    {t0+134*tk} 0 {t0+134*tk+2n} {lv} {t0+142*tk} {lv} {t0+142*tk+2n} 0)
VSEL  sel_src  0 pwl(0 0 {t0+3*tk} 0 {t0+3*tk+2n} {lv} {t0+14*tk} {lv} {t0+14*tk+2n} 0
+                    {t0+16*tk} 0 {t0+16*tk+2n} {lv} {t0+24*tk} {lv} {t0+24*tk+2n} 0
+                    {t0+83*tk} 0 {t0+83*tk+2n} {lv} {t0+94*tk} {lv} {t0+94*tk+2n} 0
+                    {t0+96*tk} 0 {t0+96*tk+2n} {lv} {t0+104*tk} {lv} {t0+104*tk+2n} 0
+                    {t0+133*tk} 0 {t0+133*tk+2n} {lv} {t0+144*tk} {lv} {t0+144*tk+2n} 0
+                    {t0+146*tk} 0 {t0+146*tk+2n} {lv} {t0+162*tk} {lv} {t0+162*tk+2n} 0)
VSHR  shr_src  0 pwl(0 0 {t0+24*tk} 0 {t0+24*tk+2n} {lv} {t0+36*tk} {lv} {t0+36*tk+2n} 0
+                    {t0+162*tk} 0 {t0+162*tk+2n} {lv} {t0+174*tk} {lv} {t0+174*tk+2n} 0
+                    {t0+196*tk} 0 {t0+196*tk+2n} {lv})
VSHS  shs_src  0 pwl(0 0 {t0+104*tk} 0 {t0+104*tk+2n} {lv} {t0+116*tk} {lv} {t0+116*tk+2n} 0
+                    {t0+196*tk} 0 {t0+196*tk+2n} {lv})
RPD   pd_src   pd_lv   100
RIRSTL irst_src irst_lv 100
RSMP  smp_src  smp_lv  100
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
* 400,000 electrons over ticks 45 to 75 of the code-7 cycle. The ramp is the
* swing deck's at four times the charge, for the same steps in volts on the
* 1.28 pF: 280 fC a step, about 0.22 V.
.param qfs = {400000*1.602177e-19}
IPH   pix 0 pwl(0 0 {t0+45*tk} 0 {t0+45*tk+10n} {qfs/(30*tk)} {t0+75*tk} {qfs/(30*tk)} {t0+75*tk+10n} 0)
IPUSH 0 col pwl(0 0 {t0+196*tk} 0 {t0+196*tk+10n} 0.8u {t0+196*tk+1.5u} 0.8u {t0+196*tk+1.51u} 0)
ISTEP col 0 pulse(0 {280f/0.31u} {t0+196*tk+1.6u} 10n 10n 0.3u 1.2u 15)

* options and truncation tolerance by phase of the swing deck
.option klu trtol=10 rshunt=1e12
.tran 5n 44.7u 0 50n

.control
save v(out) v(outr) v(outs)

* ---------------------------------------------------------------- truncation tolerance by phase
* 300 where no level is formed, 10 from half a tick before RST falls to
* each read and over the ramp
stop when time = 1.9375u
stop when time = 4.99375u
stop when time = 12.4375u
stop when time = 14.99u
stop when time = 18.1875u
stop when time = 22.245u
stop when time = 24.9375u
option trtol=300
run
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
* ticks 35.9, 115.9 and 173.9 from 0.5 us
meas tran reset7_v  find v(out) at=4.9875u
meas tran signal7_v find v(out) at=14.9875u
meas tran reset15_v find v(out) at=22.2375u
echo "reset7_v = $&reset7_v" > swing.txt
echo "signal7_v = $&signal7_v" >> swing.txt
echo "reset15_v = $&reset15_v" >> swing.txt
* the steps start 1.6 us after IRST opens (ticks 196 from 0.5 us)
echo "step_start = 26.6e-6" >> swing.txt
echo "step_period = 1.2e-6" >> swing.txt
echo "steps = 15" >> swing.txt
write swing.raw v(out) v(outr) v(outs)
* batch mode would run the analysis a second time
quit
.endc
.end
