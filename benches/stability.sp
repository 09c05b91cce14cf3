stability: integrator loops and hold buffer loop, return ratio by .ac
* ============================================================================
* stability.sp: integrator and hold buffer loop gains
* ============================================================================
.include ../spice/spot_bias.spice
.include ../spice/spot_integrator.spice
.include ../spice/spot_hold.spice

* Each loop is opened for AC at the amplifier's non-inverting input: the test
* signal drives VREF, and the return ratio is T = V(INN) / (V(VREF) - V(INN)),
* which equals a series voltage injection at the differential input up to the
* common-mode response of the pair. Against a copy of the integrator with its
* input gate broken out by 1 GH and 1 F, this read the phase margin 1.2 to 1.7
* degrees high at the three corners. The hold buffer's loop is read the same
* way, from its input OUT and its output BUF, which its two equal dividers
* allow. DC paths stay closed, so each copy keeps its own operating point,
* and every copy has its own bias block.

* ---------------------------------------------------------------- column model
* wire of 10 pF and 0.4 kOhm in four sections, 3 pF of unselected pixels
.subckt bench_column NEAR VSS
XCOFF   NEAR  VSS   cparasitic c=3p
XW1     NEAR  C1    Rparasitic r=100
XC1     C1    VSS   cparasitic c=2.5p
XW2     C1    C2    Rparasitic r=100
XC2     C2    VSS   cparasitic c=2.5p
XW3     C2    C3    Rparasitic r=100
XC3     C3    VSS   cparasitic c=2.5p
XW4     C3    C4    Rparasitic r=100
XC4     C4    VSS   cparasitic c=2.5p
.ends bench_column

* ---------------------------------------------------------------- one integrator with its load
* IRST high closes the reset loop and puts the hold buffer to sleep. With
* IRST open the buffer is awake, and with SH high its input is on OUT and its
* holds closed onto their 2 pF loads; 20 fF stands for the wire from OUT.
* The buffer's gates have no DC path while it is awake, so 1 GH from each
* gate to the level that its divider gives sets the operating point and
* leaves every loop open above 1 Hz.
.subckt bench_loop INN VREF OUT IRST IRSTB SH SHB VDD VSS
IREF    VSS   IREF  2u
RIREF   IREF  VSS   10Meg
XBIAS   IREF  VSS   VDD   VBP   VBPC  VBN   VBNC  VDD   VSS   spot_bias
XINT    INN   VREF  OUT   IRST  IRSTB VSS   VDD   VSS   VDD   VBP   VBPC  VBN   VBNC  VDD VSS spot_integrator
XHOLD   OUT   SH    SHB   SH    SHB   IRST  IRSTB VREF  VBP   VBN   OUTR  OUTS  VDD VSS spot_hold
BGIN    GINDC VSS   v = v(VREF) + 0.7 * (v(XHOLD.PLATE) - v(VREF))
BGFB    GFBDC VSS   v = v(VREF) + 0.7 * (v(XHOLD.BUF) - v(VREF))
LGIN    GINDC XHOLD.GIN 1G
LGFB    GFBDC XHOLD.GFB 1G
XLOADR  OUTR  VSS   cap_cmim w=36.5u l=36.5u
XLOADS  OUTS  VSS   cap_cmim w=36.5u l=36.5u
XWOUT   OUT   VSS   cparasitic c=20f
XCOL    INN   VSS   bench_column
.ends bench_loop

VDD     vdd   0     {vdd}
VREF    vref  0     dc 0.6 ac 1

* Four high-gain loops and the open holds, whose nodes have no DC path but the
* switches, made the operating point fail at fast_hot. 10 GOhm from every node
* to ground fixes it and moves no loop gain above 100 Hz; with the hold
* buffers' gate levels, 1 TOhm no longer converged there.
.option rshunt=1e10

* ---------------------------------------------------------------- integrating loop at three output levels
* OUT is held at VREF + VSHIFT for DC by 1 GH; C_F alone closes the loop for
* AC. The holds are closed at 0.6 V and 2.3 V and open at 1.5 V.
XINTA   inn_a vref  out_a 0     vdd   vdd 0   vdd 0 bench_loop
LDCA    out_a sh_a  1G
VSHA    sh_a  inn_a 0
XINTB   inn_b vref  out_b 0     vdd   0   vdd vdd 0 bench_loop
LDCB    out_b sh_b  1G
VSHB    sh_b  inn_b 0.9
XINTC   inn_c vref  out_c 0     vdd   vdd 0   vdd 0 bench_loop
LDCC    out_c sh_c  1G
VSHC    sh_c  inn_c 1.7

* ---------------------------------------------------------------- reset loop, holds open
XRST    inn_r vref  out_r vdd   0     0   vdd vdd 0 bench_loop

.control
set num_threads=1

* ---------------------------------------------------------------- loop gains
op
print v(out_a) v(out_b) v(out_c) v(out_r)
* An operating point that failed into a transient one leaves the outputs
* elsewhere; the margins are then printed as 0.
let op_ok = (abs(v(out_a) - 0.6) lt 0.01) and (abs(v(out_b) - 1.5) lt 0.01) and (abs(v(out_c) - 2.3) lt 0.01) and (abs(v(out_r) - 0.6) lt 0.01)
set op_ok = "$&op_ok"
ac dec 50 1k 1g
let op_ok = $op_ok

let t_a = v(inn_a) / (v(vref) - v(inn_a))
let t_b = v(inn_b) / (v(vref) - v(inn_b))
let t_c = v(inn_c) / (v(vref) - v(inn_c))
let t_r = v(inn_r) / (v(vref) - v(inn_r))
let t_ha = v(xinta.xhold.buf) / (v(out_a) - v(xinta.xhold.buf))
let t_hc = v(xintc.xhold.buf) / (v(out_c) - v(xintc.xhold.buf))

* unity-gain frequency and phase there, for each loop
let mag_t_a = db(t_a)
let ph_t_a = 180 / pi * cph(t_a)
meas ac fu_t_a when mag_t_a=0 fall=1
meas ac phu_t_a find ph_t_a at=fu_t_a
let mag_t_b = db(t_b)
let ph_t_b = 180 / pi * cph(t_b)
meas ac fu_t_b when mag_t_b=0 fall=1
meas ac phu_t_b find ph_t_b at=fu_t_b
let mag_t_c = db(t_c)
let ph_t_c = 180 / pi * cph(t_c)
meas ac fu_t_c when mag_t_c=0 fall=1
meas ac phu_t_c find ph_t_c at=fu_t_c
let mag_t_r = db(t_r)
let ph_t_r = 180 / pi * cph(t_r)
meas ac fu_t_r when mag_t_r=0 fall=1
meas ac phu_t_r find ph_t_r at=fu_t_r
let mag_t_ha = db(t_ha)
let ph_t_ha = 180 / pi * cph(t_ha)
meas ac fu_t_ha when mag_t_ha=0 fall=1
meas ac phu_t_ha find ph_t_ha at=fu_t_ha
let mag_t_hc = db(t_hc)
let ph_t_hc = 180 / pi * cph(t_hc)
meas ac fu_t_hc when mag_t_hc=0 fall=1
meas ac phu_t_hc find ph_t_hc at=fu_t_hc

* lower of two: (x + y - |x - y|) / 2
let pm_a = (180 + phu_t_a) * op_ok
let pm_b = (180 + phu_t_b) * op_ok
let pm_c = (180 + phu_t_c) * op_ok
let pm_ab = (pm_a + pm_b - abs(pm_a - pm_b)) / 2
let pm_integrating_deg = (pm_ab + pm_c - abs(pm_ab - pm_c)) / 2
let pm_reset_deg = (180 + phu_t_r) * op_ok
let phase_margin_deg = (pm_integrating_deg + pm_reset_deg - abs(pm_integrating_deg - pm_reset_deg)) / 2
let fu_integrating_mhz = fu_t_a / 1e6
let fu_reset_mhz = fu_t_r / 1e6
print pm_a pm_b pm_c
print pm_integrating_deg pm_reset_deg phase_margin_deg fu_integrating_mhz fu_reset_mhz

* With the holds open the buffer's input is off OUT, so its loop is read
* with them closed only.
let pm_hold_closed_lo = 180 + phu_t_ha
let pm_hold_closed_hi = 180 + phu_t_hc
let pm_hold_deg = (pm_hold_closed_lo + pm_hold_closed_hi - abs(pm_hold_closed_lo - pm_hold_closed_hi)) / 2
let fu_hold_closed_mhz = fu_t_ha / 1e6
print pm_hold_closed_lo pm_hold_closed_hi pm_hold_deg fu_hold_closed_mhz
.endc
.end
