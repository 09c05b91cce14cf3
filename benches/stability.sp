stability: integrator loops and hold buffer loop, return ratio by .ac
* ============================================================================
* stability.sp: integrator and hold buffer loop gains
* ============================================================================
.include ../spice/spot_bias.spice
.include ../spice/spot_integrator.spice
.include ../spice/spot_hold.spice

* Each loop is opened for AC at the amplifier's non-inverting input: the test
* signal drives VREF (or the buffer's IN), and the return ratio is
* T = V(INN) / (V(VREF) - V(INN)). This equals a series voltage injection at
* the differential input, up to the common-mode response of the pair; against
* a copy of the integrator with its input gate broken out it read 1.5 degrees
* high at every corner. DC paths stay closed, so each copy keeps its own
* operating point. Every copy has its own bias block.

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
* IRST high closes the reset loop. The hold buffer at OUT is awake with both
* holds closed onto their loads; 20 fF stands for the wire from OUT to it.
.subckt bench_loop INN VREF OUT IRST IRSTB VDD VSS
IREF    VSS   IREF  2u
RIREF   IREF  VSS   10Meg
XBIAS   IREF  VSS   VDD   VBP   VBPC  VBN   VBNC  VDD   VSS   spot_bias
XINT    INN   VREF  OUT   IRST  IRSTB VSS   VDD   VBP   VBPC  VBN   VBNC  VDD VSS spot_integrator
XHOLD   OUT   VDD   VSS   VDD   VSS   VSS   VDD   VBP   VBN   OUTR  OUTS  VDD VSS spot_hold
XLOADR  OUTR  VSS   cap_cmim w=36.5u l=36.5u
XLOADS  OUTS  VSS   cap_cmim w=36.5u l=36.5u
XWOUT   OUT   VSS   cparasitic c=20f
XCOL    INN   VSS   bench_column
.ends bench_loop

VDD     vdd   0     {vdd}
VREF    vref  0     dc 0.6 ac 1

* ---------------------------------------------------------------- integrating loop at three output levels
* OUT is held at VREF + VSHIFT for DC by 1 GH; C_F alone closes the loop for AC.
XINTA   inn_a vref  out_a 0     vdd   vdd 0 bench_loop
LDCA    out_a sh_a  1G
VSHA    sh_a  inn_a 0
XINTB   inn_b vref  out_b 0     vdd   vdd 0 bench_loop
LDCB    out_b sh_b  1G
VSHB    sh_b  inn_b 0.9
XINTC   inn_c vref  out_c 0     vdd   vdd 0 bench_loop
LDCC    out_c sh_c  1G
VSHC    sh_c  inn_c 1.7

* ---------------------------------------------------------------- reset loop
XRST    inn_r vref  out_r vdd   0     vdd 0 bench_loop

* ---------------------------------------------------------------- hold buffer alone
* driven at IN, one hold closed with its 2 pF and both holds open, at the
* bottom and top of the range
IREFH   0     iref_h  2u
RIREFH  iref_h 0      10Meg
XBIASH  iref_h 0 vdd vbp_h vbpc_h vbn_h vbnc_h vdd 0 spot_bias
VHLO    hin_lo 0  dc 0.6 ac 1
VHHI    hin_hi 0  dc 2.2 ac 1
XHCL    hin_lo 0   vdd vdd 0   0 vdd vbp_h vbn_h hr_cl hs_cl vdd 0 spot_hold
XHOL    hin_lo 0   vdd 0   vdd 0 vdd vbp_h vbn_h hr_ol hs_ol vdd 0 spot_hold
XHCH    hin_hi 0   vdd vdd 0   0 vdd vbp_h vbn_h hr_ch hs_ch vdd 0 spot_hold
XHOH    hin_hi 0   vdd 0   vdd 0 vdd vbp_h vbn_h hr_oh hs_oh vdd 0 spot_hold
XLHCL   hs_cl 0 cap_cmim w=36.5u l=36.5u
XLHCH   hs_ch 0 cap_cmim w=36.5u l=36.5u
* open holds float at DC: 1 TOhm gives them an operating point
RDCRCL  hr_cl 0 1T
RDCRCH  hr_ch 0 1T
RDCROL  hr_ol 0 1T
RDCSOL  hs_ol 0 1T
RDCROH  hr_oh 0 1T
RDCSOH  hs_oh 0 1T

* ---------------------------------------------------------------- reset switch resistance
* 1 mV across the closed switch. The copy is awake with its bias lines at the
* rails, so every branch is off but no node floats, and only the switch and
* leakage carry the current.
VTGIN   inn_t  0      0.75
VTGD    inn_t  out_t  1m
XTG     inn_t  vref   out_t vdd 0 0 vdd vdd vdd 0 0 vdd 0 spot_integrator

.control
set num_threads=1

* ---------------------------------------------------------------- switch resistance, 0.5 to 1.0 V
dc VTGIN 0.5 1.0 0.05
let tg_kohm = 1m / abs(i(vtgd)) / 1k
let tg_max_kohm = vecmax(tg_kohm)
print tg_max_kohm

* ---------------------------------------------------------------- loop gains
op
print v(out_a) v(out_b) v(out_c) v(out_r)
ac dec 50 1k 1g

let t_a = v(inn_a) / (v(vref) - v(inn_a))
let t_b = v(inn_b) / (v(vref) - v(inn_b))
let t_c = v(inn_c) / (v(vref) - v(inn_c))
let t_r = v(inn_r) / (v(vref) - v(inn_r))
let t_hcl = v(xhcl.buf) / (v(hin_lo) - v(xhcl.buf))
let t_hol = v(xhol.buf) / (v(hin_lo) - v(xhol.buf))
let t_hch = v(xhch.buf) / (v(hin_hi) - v(xhch.buf))
let t_hoh = v(xhoh.buf) / (v(hin_hi) - v(xhoh.buf))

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
let mag_t_hcl = db(t_hcl)
let ph_t_hcl = 180 / pi * cph(t_hcl)
meas ac fu_t_hcl when mag_t_hcl=0 fall=1
meas ac phu_t_hcl find ph_t_hcl at=fu_t_hcl
let mag_t_hol = db(t_hol)
let ph_t_hol = 180 / pi * cph(t_hol)
meas ac fu_t_hol when mag_t_hol=0 fall=1
meas ac phu_t_hol find ph_t_hol at=fu_t_hol
let mag_t_hch = db(t_hch)
let ph_t_hch = 180 / pi * cph(t_hch)
meas ac fu_t_hch when mag_t_hch=0 fall=1
meas ac phu_t_hch find ph_t_hch at=fu_t_hch
let mag_t_hoh = db(t_hoh)
let ph_t_hoh = 180 / pi * cph(t_hoh)
meas ac fu_t_hoh when mag_t_hoh=0 fall=1
meas ac phu_t_hoh find ph_t_hoh at=fu_t_hoh

* lower of two: (x + y - |x - y|) / 2
let pm_a = 180 + phu_t_a
let pm_b = 180 + phu_t_b
let pm_c = 180 + phu_t_c
let pm_ab = (pm_a + pm_b - abs(pm_a - pm_b)) / 2
let pm_integrating_deg = (pm_ab + pm_c - abs(pm_ab - pm_c)) / 2
let pm_reset_deg = 180 + phu_t_r
let phase_margin_deg = (pm_integrating_deg + pm_reset_deg - abs(pm_integrating_deg - pm_reset_deg)) / 2
let fu_integrating_mhz = fu_t_a / 1e6
let fu_reset_mhz = fu_t_r / 1e6
print pm_a pm_b pm_c
print pm_integrating_deg pm_reset_deg phase_margin_deg fu_integrating_mhz fu_reset_mhz

let pm_hold_closed_lo = 180 + phu_t_hcl
let pm_hold_open_lo = 180 + phu_t_hol
let pm_hold_closed_hi = 180 + phu_t_hch
let pm_hold_open_hi = 180 + phu_t_hoh
let pm_lo = (pm_hold_closed_lo + pm_hold_open_lo - abs(pm_hold_closed_lo - pm_hold_open_lo)) / 2
let pm_hi = (pm_hold_closed_hi + pm_hold_open_hi - abs(pm_hold_closed_hi - pm_hold_open_hi)) / 2
let pm_hold_deg = (pm_lo + pm_hi - abs(pm_lo - pm_hi)) / 2
let fu_hold_closed_mhz = fu_t_hcl / 1e6
print pm_hold_closed_lo pm_hold_open_lo pm_hold_closed_hi pm_hold_open_hi pm_hold_deg fu_hold_closed_mhz
.endc
.end
