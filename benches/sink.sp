sink: baseline sink acquisition, excess, output drop, charge sharing and loop margin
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
XVRST  iref_rst vref vrst_servo vdd 0 spot_vrst
CVRST  vrst_servo 0 10n
* VRST steps by 5 mV at 1.2 us (loop step, first wake) and by 10 mV more at
* 10.3 us (one normal row's share of the new error)
VSTEP  vrst vrst_servo pwl(0 0 1.2u 0 1.21u 5m 10.3u 5m 10.31u 15m)

* ---------------------------------------------------------------- control, 3.3 V through 100 Ohm
* First wake: SMP and ACQ high until 2.6 us. Normal rows: SMP high from 7.5
* to 9 us, 10.5 to 12 us and 13.5 to 15 us with ACQ low.
VPD    pd   0 0
VPDB   pdb  0 {vdd}
VSMP   smp_src  0 pwl(0 {vdd} 2.6u {vdd} 2.602u 0 7.5u 0 7.502u {vdd} 9u {vdd} 9.002u 0
+                       10.5u 0 10.502u {vdd} 12u {vdd} 12.002u 0 13.5u 0 13.502u {vdd} 15u {vdd} 15.002u 0)
VSMPB  smpb_src 0 pwl(0 0 2.6u 0 2.602u {vdd} 7.5u {vdd} 7.502u 0 9u 0 9.002u {vdd}
+                       10.5u {vdd} 10.502u 0 12u 0 12.002u {vdd} 13.5u {vdd} 13.502u 0 15u 0 15.002u {vdd})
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

.ic v(xsink.gate)=0 v(xsink.mg)=0 v(xsink.sh)=0
.tran 2n 15.5u

.control
save i(vcol) i(vcolp) v(xsink.gate) v(xsink.mg) v(xsink.rcol) v(col) v(vdd)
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

* ---------------------------------------------------------------- normal rows, charge sharing
* The first share has no error to correct, so its step is the switches'
* injection; the second follows the 10 mV step of VRST.
meas tran gate_0   find v(xsink.gate) at=7.45u
meas tran gate_1   find v(xsink.gate) at=10.2u
meas tran target_2 find v(xsink.mg)   at=11.95u
meas tran gate_2   find v(xsink.gate) at=13.2u
meas tran target_3 find v(xsink.mg)   at=14.95u
meas tran gate_3   find v(xsink.gate) at=15.4u
let share_fraction = (gate_2 - gate_1) / (target_2 - gate_1)
let share_fraction_next = (gate_3 - gate_2) / (target_3 - gate_2)
let share_offset_mv = (gate_1 - gate_0) / share_fraction * 1000
print sink_excess_na acquire_us step_overshoot_pct step_settled_pct sink_drop_pct
print share_fraction share_fraction_next share_offset_mv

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
