sink: baseline sink acquisition, excess, output drop, cascode margin, charge sharing, drift and loop margin
* ============================================================================
* sink.sp: spot_sink against a pixel at the reset level
* ============================================================================
.include ../spice/spot_sink.spice
.include ../spice/spot_bias.spice
.include ../spice/spot_pixel.spice
.include ../spice/spot_vrst.spice

* The held gate and Cs have no DC path while SMP is high in a normal row, so
* the operating point of the loop-gain run needs 1 TOhm at every node. Over
* the 15 us of the transient it moves the 10 pF gate by a few microvolts.
.option rshunt=1e12

* ---------------------------------------------------------------- supplies and references
VDD    vdd   0 {vdd}
VREFS  vref_src 0 0.6
RREF   vref_src vref 1k
CREF   vref  0 100p
IREF   0 iref 2u
RIREF  iref 0 10Meg
IRR    0 iref_rst 2u
RIRR   iref_rst 0 10Meg
XVRST  iref_rst vref vrst_servo sink_fast vdd 0 spot_vrst
VSINKFAST sink_fast 0 0
CVRST  vrst_servo 0 10n
* VRST steps by 5 mV at 1.2 us (loop step, first wake) and by 10 mV more at
* 25.3 us (one normal row's share of the new error)
VSTEP  vrst vrst_servo pwl(0 0 1.2u 0 1.21u 5m 25.3u 5m 25.31u 15m)

* ---------------------------------------------------------------- control, 3.3 V through 100 Ohm
* First wake: SMP and ACQ high until 2.6 us. Normal rows k = 0 to 7: SMP high
* from 7.5 + 3k to 9 + 3k us with ACQ low, VRST steady in rows 0 to 5.
VPD    pd   0 0
VPDB   pdb  0 {vdd}
VSMP   smp_src  0 pwl(0 {vdd} 2.6u {vdd} 2.602u 0
+   7.5u 0 7.502u {vdd} 9u {vdd} 9.002u 0      10.5u 0 10.502u {vdd} 12u {vdd} 12.002u 0
+   13.5u 0 13.502u {vdd} 15u {vdd} 15.002u 0  16.5u 0 16.502u {vdd} 18u {vdd} 18.002u 0
+   19.5u 0 19.502u {vdd} 21u {vdd} 21.002u 0  22.5u 0 22.502u {vdd} 24u {vdd} 24.002u 0
+   25.5u 0 25.502u {vdd} 27u {vdd} 27.002u 0  28.5u 0 28.502u {vdd} 30u {vdd} 30.002u 0)
VSMPB  smpb_src 0 pwl(0 0 2.6u 0 2.602u {vdd}
+   7.5u {vdd} 7.502u 0 9u 0 9.002u {vdd}      10.5u {vdd} 10.502u 0 12u 0 12.002u {vdd}
+   13.5u {vdd} 13.502u 0 15u 0 15.002u {vdd}  16.5u {vdd} 16.502u 0 18u 0 18.002u {vdd}
+   19.5u {vdd} 19.502u 0 21u 0 21.002u {vdd}  22.5u {vdd} 22.502u 0 24u 0 24.002u {vdd}
+   25.5u {vdd} 25.502u 0 27u 0 27.002u {vdd}  28.5u {vdd} 28.502u 0 30u 0 30.002u {vdd})
RSMP   smp_src  smp  100
RSMPB  smpb_src smpb 100
* VACQO and VACQBO are 0 V in the transient; the loop-gain run of a normal
* row moves them to turn ACQ off.
VACQ   acq_src  0 pwl(0 {vdd} 2.6u {vdd} 2.602u 0)
VACQB  acqb_src 0 pwl(0 0 2.6u 0 2.602u {vdd})
VACQO  acq_src  acq_o  0
VACQBO acqb_src acqb_o 0
RACQ   acq_o    acq  100
RACQB  acqb_o   acqb 100
VEN    en   0 {vdd}
VENB   enb  0 0

* ---------------------------------------------------------------- blocks
XBIAS  iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias
XSINK  col vdd vrst en enb smp smpb acq acqb pd pdb vbn 0 spot_sink
* the column: held at 0.6 V, at 0.5 V from 4 to 7 us; ac 1 opens the loop
VCOL   col 0 pwl(0 0.6 4u 0.6 4.01u 0.5 7u 0.5 7.01u 0.6) ac 1
* a pixel at the reset level on its own column at 0.6 V
XPIX   vrst colp vdd vrst vdd vdd 0 spot_pixel
VCOLP  colp 0 0.6

* ---------------------------------------------------------------- cascode probes
* The drawn sink's extraction renames and splits its devices, so vdss is read
* from kit devices of the cascodes' size held at the cascodes' own terminal
* voltages.
EPOD   probe_od  0 col        0 1
EPOG   probe_g   0 xsink.vcas 0 1
EPOS   probe_os  0 xsink.od   0 1
XPOUTC probe_od  probe_g  probe_os 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
EPMD   probe_md  0 xsink.rcol 0 1
EPMS   probe_ms  0 xsink.md   0 1
XPMASC probe_md  probe_g  probe_ms 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

.ic v(xsink.gate)=0 v(xsink.mg)=0 v(xsink.sh)=0
.tran 2n 30.5u

.control
save i(vcol) i(vcolp) v(xsink.gate) v(xsink.mg) v(xsink.rcol) v(col) v(vdd)
+ @n.xpoutc.nsg13_hv_nmos[vds] @n.xpoutc.nsg13_hv_nmos[vdss] @n.xpoutc.nsg13_hv_nmos[ids]
+ @n.xpmasc.nsg13_hv_nmos[vds] @n.xpmasc.nsg13_hv_nmos[vdss] @n.xpmasc.nsg13_hv_nmos[ids]
run

* ---------------------------------------------------------------- first wake, direct
meas tran gate_before find v(xsink.gate) at=1.19u
meas tran acquire_s when v(xsink.gate)=gate_before*0.999 rise=1
meas tran gate_final find v(xsink.gate) at=2.59u
meas tran gate_mid   find v(xsink.gate) at=1.9u
meas tran gate_peak   max  v(xsink.gate) from=1.2u to=2.59u
meas tran sink_i   find i(vcol)  at=2.9u
meas tran pixel_i  find i(vcolp) at=2.9u
let sink_excess_na = (-sink_i - pixel_i) * 1e9
let acquire_us = acquire_s * 1e6
let step_settled_pct = 100 * (gate_final - gate_mid) / (gate_final - gate_before)
let step_overshoot_pct = 100 * (gate_peak - gate_final) / (gate_final - gate_before)
meas tran sink_low_i find i(vcol) at=6.9u
let sink_drop_pct = 100 * (sink_i - sink_low_i) / sink_i

* ---------------------------------------------------------------- cascode saturation, COL at 0.5 V
* vdss is PSP's drain saturation voltage at the bias point. At typ it reads
* 110 mV for XOUTC, where 2 UT sqrt(IC + 1/4) + 3 UT gives 119 mV with IC
* 0.38 from its gm/ID and n = 1 + gmb/gm. On the schematic the probes read
* the cascodes' own vds and vdss within 0.1 mV. A node that the sink lacks
* would float to 0 V and give its probe tens of microamperes, so a probe
* half or more off the sink's current leaves the margins undefined and the
* bench fails. The master runs 10 to 18% low here, with MG held since the
* first wake.
meas tran outc_vds  find @n.xpoutc.nsg13_hv_nmos[vds]  at=6.9u
meas tran outc_vdss find @n.xpoutc.nsg13_hv_nmos[vdss] at=6.9u
meas tran outc_i    find @n.xpoutc.nsg13_hv_nmos[ids]  at=6.9u
meas tran masc_vds  find @n.xpmasc.nsg13_hv_nmos[vds]  at=6.9u
meas tran masc_vdss find @n.xpmasc.nsg13_hv_nmos[vdss] at=6.9u
meas tran masc_i    find @n.xpmasc.nsg13_hv_nmos[ids]  at=6.9u
let outc_off = abs(outc_i / sink_low_i + 1)
let masc_off = abs(masc_i / sink_low_i + 1)
if outc_off < 0.5 & masc_off < 0.5
  let outc_margin_mv = 1000 * (outc_vds - outc_vdss)
  let masc_margin_mv = 1000 * (masc_vds - masc_vdss)
  let cascode_margin_mv = (outc_margin_mv + masc_margin_mv - abs(outc_margin_mv - masc_margin_mv)) / 2
end

* ---------------------------------------------------------------- normal rows, charge sharing
* Each row moves the gate by a (MG - gate) + d: a is the share fraction and
* d the drift that the switches' edges and the wiring give a row with no
* error to correct. Rows 2 to 5 (steady VRST) and row 6 (after the step)
* give both; the gate would settle d / a away from its target.
meas tran gate_0 find v(xsink.gate) at=7.45u
meas tran gate_1 find v(xsink.gate) at=10.45u
meas tran gate_2 find v(xsink.gate) at=13.45u
meas tran gate_3 find v(xsink.gate) at=16.45u
meas tran gate_4 find v(xsink.gate) at=19.45u
meas tran gate_5 find v(xsink.gate) at=22.45u
meas tran gate_6 find v(xsink.gate) at=25.45u
meas tran gate_7 find v(xsink.gate) at=28.45u
meas tran gate_8 find v(xsink.gate) at=30.45u
meas tran mg_2   find v(xsink.mg)   at=14.95u
meas tran mg_3   find v(xsink.mg)   at=17.95u
meas tran mg_4   find v(xsink.mg)   at=20.95u
meas tran mg_5   find v(xsink.mg)   at=23.95u
meas tran mg_6   find v(xsink.mg)   at=26.95u
meas tran mg_7   find v(xsink.mg)   at=29.95u
let steady_step = (gate_6 - gate_2) / 4
let steady_error = (mg_2 + mg_3 + mg_4 + mg_5 - gate_2 - gate_3 - gate_4 - gate_5) / 4
let share_fraction = (gate_7 - gate_6 - steady_step) / (mg_6 - gate_6 - steady_error)
let share_drift = steady_step - share_fraction * steady_error
let share_fraction_next = (gate_8 - gate_7 - share_drift) / (mg_7 - gate_7)
let share_drift_mv = share_drift * 1000
let share_offset_mv = share_drift / share_fraction * 1000
print sink_excess_na acquire_us step_overshoot_pct step_settled_pct sink_drop_pct
print outc_margin_mv masc_margin_mv cascode_margin_mv
print share_fraction share_fraction_next share_drift_mv share_offset_mv

* ---------------------------------------------------------------- loop gain
* ac 1 on COL, the amplifier's reference input, opens the loop at its input
* pair: T = V(RCOL) / (V(COL) - V(RCOL)). The operating point is the
* transient's at t = 0, SMP high, first with ACQ high (direct), then low.
let supply = v(vdd)[0]
let supply_neg = -supply
set supply_v = "$&supply"
set supply_neg_v = "$&supply_neg"
ac dec 50 1k 1g
let loop_t = v(xsink.rcol) / (v(col) - v(xsink.rcol))
let loop_db = db(loop_t)
let loop_ph = 180 / pi * cph(loop_t)
meas ac fu_t when loop_db=0 fall=1
meas ac ph_t find loop_ph at=fu_t
let fu_direct = fu_t / 1e6
let pm_direct = 180 + ph_t
set fu_direct_v = "$&fu_direct"
set pm_direct_v = "$&pm_direct"

alter vacqo dc = $supply_v
alter vacqbo dc = $supply_neg_v
ac dec 50 1k 1g
let loop_t = v(xsink.rcol) / (v(col) - v(xsink.rcol))
let loop_db = db(loop_t)
let loop_ph = 180 / pi * cph(loop_t)
meas ac fu_t when loop_db=0 fall=1
meas ac ph_t find loop_ph at=fu_t
let fu_normal = fu_t / 1e6
let pm_normal = 180 + ph_t
let fu_direct = $fu_direct_v
let pm_direct = $pm_direct_v
let sink_pm_deg = (pm_direct + pm_normal - abs(pm_direct - pm_normal)) / 2
print fu_direct pm_direct fu_normal pm_normal sink_pm_deg
.endc
.end
