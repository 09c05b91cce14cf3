integrator_gain: open-loop gain of spot_integrator at three output levels
* ============================================================================
* integrator_gain.sp: open-loop gain of the integrator alone
* ============================================================================
.include ../spice/spot_bias.spice
.include ../spice/spot_integrator.spice

* Three copies, each with its own bias block, hold OUT at 0.5, 1.35 and
* 2.2 V for DC through 1 GH from OUT to the inverting input and a level
* shift. At 10 Hz the inductor is open and C_F alone closes the loop, so
* V(OUT) / (V(VREF) - V(INN)) is the amplifier's own gain there.
.subckt gain_copy INN VREF OUT VDD VSS
IREF    VSS   IREF  2u
RIREF   IREF  VSS   10Meg
XBIAS   IREF  VSS   VDD   VBP   VBPC  VBN   VBNC  VDD   VSS   spot_bias
XINT    INN   VREF  OUT   VSS   VDD   VSS   VDD   VSS   VDD   VBP   VBPC  VBN   VBNC  VDD VSS spot_integrator
XLOAD   OUT   VSS   cparasitic c=0.4p
.ends gain_copy

VDD     vdd   0     {vdd}
VREF    vref  0     dc 0.6 ac 1
.option rshunt=1e12

XLOW    inn_l vref  out_l vdd 0 gain_copy
LDCL    out_l sh_l  1G
VSHL    sh_l  inn_l -0.1
XMID    inn_m vref  out_m vdd 0 gain_copy
LDCM    out_m sh_m  1G
VSHM    sh_m  inn_m 0.75
XHIGH   inn_h vref  out_h vdd 0 gain_copy
LDCH    out_h sh_h  1G
VSHH    sh_h  inn_h 1.6

.control
op
* an operating point that failed into a transient one leaves OUT elsewhere
let op_ok = (abs(v(out_l) - 0.5) lt 0.01) and (abs(v(out_m) - 1.35) lt 0.01) and (abs(v(out_h) - 2.2) lt 0.01)
set op_ok = "$&op_ok"
ac lin 1 10 10
let op_ok = $op_ok
let gain_l = db(mean(abs(v(out_l) / (v(vref) - v(inn_l)))))
let gain_m = db(mean(abs(v(out_m) / (v(vref) - v(inn_m)))))
let gain_h = db(mean(abs(v(out_h) / (v(vref) - v(inn_h)))))
let gain_lm = (gain_l + gain_m - abs(gain_l - gain_m)) / 2
let open_gain_db = (gain_lm + gain_h - abs(gain_lm - gain_h)) / 2 * op_ok
print gain_l gain_m gain_h open_gain_db
.endc
.end
