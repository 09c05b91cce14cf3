integrator: integrator, holds and bias through wake, reset and ramps
* ============================================================================
* integrator.sp: integrator block bench, wake, reset and ramps
* ============================================================================
.include ../spice/spot_bias.spice
.include ../spice/spot_integrator.spice
.include ../spice/spot_hold.spice

* ---------------------------------------------------------------- supplies, one meter a block
VDD     vdd       0         {vdd}
VMINT   vdd       vdd_int   0
VMHOLD  vdd       vdd_hold  0
VMBIAS  vdd       vdd_bias  0

* ---------------------------------------------------------------- references
VREFS   vref_src  0         0.6
RREF    vref_src  vref      1k
CREF    vref      0         100p
IREF    0         iref      2u
RIREF   iref      0         10Meg

* ---------------------------------------------------------------- controls
* Level-shifter outputs: 2 ns edges through 1 kOhm. Times in us:
*   0     awake, reset closed, holds open with OUTS at 0.6 V and OUTR at 2.4 V
*   2.0   reset opens, ramp up to about 2 V
*   3.4   ramp ends, SHS closes (a step up of about 1.4 V);  5.4 SHS opens
*   5.5   asleep, reset closed
*   6.6   awake, reset closed
*   8.6   reset opens; ramp up through the top
*   11.7  reset;  12.4 reset opens, ramp up to 2.4 V, then down through the floor
*   16.8  reset;  17.6 reset opens, a full-scale read of 1 us
*   18.6  SHR closes (a step down of about 0.8 V) and stays closed
.param tr = 2n
.param hi = {vdd}
VPD     pd_src    0  pwl(0 0 5.5u 0 {5.5u+tr} {hi} 6.6u {hi} {6.6u+tr} 0)
VPDB    pdb_src   0  pwl(0 {hi} 5.5u {hi} {5.5u+tr} 0 6.6u 0 {6.6u+tr} {hi})
VIRST   irst_src  0  pwl(0 {hi} 2.0u {hi} {2.0u+tr} 0 5.5u 0 {5.5u+tr} {hi} 8.6u {hi} {8.6u+tr} 0
+                        11.7u 0 {11.7u+tr} {hi} 12.4u {hi} {12.4u+tr} 0 16.8u 0 {16.8u+tr} {hi}
+                        17.6u {hi} {17.6u+tr} 0)
VIRSTB  irstb_src 0  pwl(0 0 2.0u 0 {2.0u+tr} {hi} 5.5u {hi} {5.5u+tr} 0 8.6u 0 {8.6u+tr} {hi}
+                        11.7u {hi} {11.7u+tr} 0 12.4u 0 {12.4u+tr} {hi} 16.8u {hi} {16.8u+tr} 0
+                        17.6u 0 {17.6u+tr} {hi})
VSHR    shr_src   0  pwl(0 0 18.6u 0 {18.6u+tr} {hi})
VSHRB   shrb_src  0  pwl(0 {hi} 18.6u {hi} {18.6u+tr} 0)
VSHS    shs_src   0  pwl(0 0 3.4u 0 {3.4u+tr} {hi} 5.4u {hi} {5.4u+tr} 0)
VSHSB   shsb_src  0  pwl(0 {hi} 3.4u {hi} {3.4u+tr} 0 5.4u 0 {5.4u+tr} {hi})
RPD     pd_src    pd     1k
RPDB    pdb_src   pdb    1k
RIRST   irst_src  irst   1k
RIRSTB  irstb_src irstb  1k
RSHR    shr_src   shr    1k
RSHRB   shrb_src  shrb   1k
RSHS    shs_src   shs    1k
RSHSB   shsb_src  shsb   1k

* ---------------------------------------------------------------- blocks
XBIAS   iref pd pdb vbp vbpc vbn vbnc vdd_bias 0 spot_bias
XINT    inn vref out irst irstb pd pdb 0 vdd vbp vbpc vbn vbnc vdd_int 0 spot_integrator
XHOLD   out shr shrb shs shsb irst irstb vref vbp vbn outr outs vdd_hold 0 spot_hold
.ic v(outs)=0.6 v(outr)=2.4

* The open holds have no DC path but their switches' junctions, so the
* operating point fails. 1 TOhm from every node to ground leaks under 3 pA,
* which moves a hold by 20 uV over the run.
.option rshunt=1e12

* ---------------------------------------------------------------- column and loads
* Wire of 10 pF and 0.4 kOhm in four sections, 3 pF of unselected pixels at
* INN, the ramp current at the far end. 2 pF of next stage on each hold, and
* 20 fF of wire from OUT to the holds.
XCOFF   inn   0     cparasitic c=3p
XW1     inn   col1  Rparasitic r=100
XC1     col1  0     cparasitic c=2.5p
XW2     col1  col2  Rparasitic r=100
XC2     col2  0     cparasitic c=2.5p
XW3     col2  col3  Rparasitic r=100
XC3     col3  0     cparasitic c=2.5p
XW4     col3  col4  Rparasitic r=100
XC4     col4  0     cparasitic c=2.5p
XLOADR  outr  0     cap_cmim w=36.5u l=36.5u
XLOADS  outs  0     cap_cmim w=36.5u l=36.5u
XWOUT   out   0     cparasitic c=20f

* ramp of about 1 V/us on C_F
.param iramp = 0.32u
IRAMP   col4  0  pwl(0 0 2.0u 0 {2.0u+tr} {iramp} 3.4u {iramp} {3.4u+tr} 0
+                    8.6u 0 {8.6u+tr} {iramp} 11.6u {iramp} {11.6u+tr} 0
+                    12.4u 0 {12.4u+tr} {iramp} 14.2u {iramp} {14.2u+2*tr} {-iramp} 16.8u {-iramp} {16.8u+tr} 0
+                    17.6u 0 {17.6u+tr} {iramp} 18.6u {iramp} {18.6u+tr} 0)

* ---------------------------------------------------------------- open-loop copy for the DC gain
* The copy with feedback through a 0.85 V shift finds the input at which the
* open-loop copy sits at 1.45 V; the sweep then runs around that input.
* Both copies have a bias block of their own, so that the transient sees
* only the real load on its bias lines.
IREFDC  0       iref_dc  2u
RIREFDC iref_dc 0        10Meg
XBIASDC iref_dc 0 vdd vbp_dc vbpc_dc vbn_dc vbnc_dc vdd 0 spot_bias
VSHIFT  out_fb  inn_fb   0.85
XFB     inn_fb  vref  out_fb  0 vdd 0 vdd 0 vdd vbp_dc vbpc_dc vbn_dc vbnc_dc vdd 0 spot_integrator
VOL     inn_ol  0        0.6
XOL     inn_ol  vref  out_ol  0 vdd 0 vdd 0 vdd vbp_dc vbpc_dc vbn_dc vbnc_dc vdd 0 spot_integrator

.control
set num_threads=1

* ---------------------------------------------------------------- DC gain over 0.5 to 2.2 V
* The DC analyses run with rshunt at 100 GOhm, because the asleep hold buffer
* floats on rshunt alone. At 1 TOhm Newton failed at every sweep point at ff,
* 70 C and 3.0 V, and where source stepping failed too, the transient op that
* stood in left the open-loop copy off its DC level. 100 GOhm lowers the
* copy's gain by under 0.1% at any one output level.
option rshunt=1e11
op
let vmid = v(inn_fb)
let lo = vmid - 0.25m
let hi = vmid + 0.25m
dc VOL $&lo $&hi 1u
let gain = -deriv(v(out_ol)) / deriv(v(inn_ol))
let inside = (v(out_ol) ge 0.5) and (v(out_ol) le 2.2)
let covered = (vecmax(v(out_ol)) gt 2.2) and (vecmin(v(out_ol)) lt 0.5)
let gmask = gain * inside + 1e9 * (1 - inside)
let dc_gain_db = 20 * log10(vecmin(gmask)) * covered
print dc_gain_db
option rshunt=1e12

* ---------------------------------------------------------------- transient
save v(out) v(outs) v(outr) v(inn) i(vmint) i(vmhold) i(vmbias)
tran 1n 20.6u 0 5n

* supply, asleep and awake
* The hold buffer is awake only while IRST is open, so its current is taken
* during the first ramp.
meas tran i_int_sleep  avg i(vmint)  from=5.6u   to=6.5u
meas tran i_hold_sleep avg i(vmhold) from=5.6u   to=6.5u
meas tran i_bias_sleep avg i(vmbias) from=5.6u   to=6.5u
meas tran i_int_awake  avg i(vmint)  from=8.3u   to=8.55u
meas tran i_hold_awake avg i(vmhold) from=2.8u   to=3.3u
meas tran i_bias_awake avg i(vmbias) from=8.3u   to=8.55u
let integrator_awake_ua = i_int_awake * 1e6
let hold_awake_ua = i_hold_awake * 1e6
let bias_awake_ua = i_bias_awake * 1e6
let supply_awake_ua = integrator_awake_ua + hold_awake_ua + bias_awake_ua
let supply_asleep_ua = (i_int_sleep + i_hold_sleep + i_bias_sleep) * 1e6
print integrator_awake_ua hold_awake_ua bias_awake_ua supply_awake_ua supply_asleep_ua

* wake: PD falls at 6.6 us, settled reset level taken at 8.55 us
meas tran reset_level_v find v(out) at=8.55u
let wake_err = abs(v(out) - reset_level_v)
meas tran t_wake when wake_err=1m fall=last from=6.6u to=8.55u
let wake_us = (t_wake - 6.6u) * 1e6
print reset_level_v wake_us

* holds: the time each takes, from closing onto OUT after a read, to come
* within 0.1 mV of its level 2 us later, and the droop of OUTS while asleep
meas tran outs_final   find v(outs) at=5.4u
meas tran outr_final   find v(outr) at=20.6u
meas tran outs_sleep_a find v(outs) at=5.6u
meas tran outs_sleep_b find v(outs) at=6.5u
let hold_err_s = abs(v(outs) - outs_final)
let hold_err_r = abs(v(outr) - outr_final)
meas tran t_hold_s when hold_err_s=0.1m fall=last from=3.4u to=5.4u
meas tran t_hold_r when hold_err_r=0.1m fall=last from=18.6u to=20.6u
let hold_settle_up_us = (t_hold_s - 3.4u) * 1e6
let hold_settle_down_us = (t_hold_r - 18.6u) * 1e6
let hold_settle_us = (hold_settle_up_us + hold_settle_down_us + abs(hold_settle_up_us - hold_settle_down_us)) / 2
let hold_droop_mv = abs(outs_sleep_b - outs_sleep_a) * 1e3
print hold_settle_up_us hold_settle_down_us hold_settle_us hold_droop_mv

* ---------------------------------------------------------------- linear swing from the ramps
* Incremental gain over a 50 mV window slid in 10 mV steps, against the
* segment's own value at 1.45 V: the down ramp gives the floor, the up ramp
* from reset the top.
let window = 0.05
let stride = 0.01
meas tran ta when v(out)=1.425 fall=1 from=14.2u to=16.8u
meas tran tb when v(out)=1.475 fall=1 from=14.2u to=16.8u
let slope_dn_mid = window / (ta - tb)
let swing_lo_v = 1.45
let lvl = 1.45
while lvl gt 0.05
  let lvl = lvl - stride
  let lvt = lvl + window
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&lvl fall=1 from=14.2u to=16.8u
  meas tran tb when v(out)=$&lvt fall=1 from=14.2u to=16.8u
  let s = window / (ta - tb)
  if (ta lt 0) or (tb lt 0) or (abs(s / slope_dn_mid - 1) gt 0.01)
    break
  end
  let swing_lo_v = lvl
end
meas tran ta when v(out)=1.425 rise=1 from=8.6u to=11.6u
meas tran tb when v(out)=1.475 rise=1 from=8.6u to=11.6u
let slope_up_mid = window / (tb - ta)
let swing_hi_v = 1.45
let lvh = 1.45
while lvh lt 3.6
  let lvh = lvh + stride
  let lvb = lvh - window
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&lvb rise=1 from=8.6u to=11.6u
  meas tran tb when v(out)=$&lvh rise=1 from=8.6u to=11.6u
  let s = window / (tb - ta)
  if (ta lt 0) or (tb lt 0) or (abs(s / slope_up_mid - 1) gt 0.01)
    break
  end
  let swing_hi_v = lvh
end
print swing_lo_v swing_hi_v
.endc
.end
