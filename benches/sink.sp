sink: baseline sink acquisition, excess, output drop and loop step
* ============================================================================
* sink.sp: spot_sink against a pixel at the reset level
* ============================================================================
.include ../spice/spot_sink.spice
.include ../spice/spot_bias.spice
.include ../spice/spot_pixel.spice
.include ../spice/spot_vrst.spice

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
* a 5 mV step on the sink's VRST at 1.2 us tests the auxiliary loop
VSTEP  vrst vrst_servo pwl(0 0 1.2u 0 1.21u 5m)

* ---------------------------------------------------------------- control, 3.3 V through 100 Ohm
VPD    pd   0 0
VPDB   pdb  0 {vdd}
VSMP   smp_src  0 pwl(0 {vdd} 2.6u {vdd} 2.602u 0)
VSMPB  smpb_src 0 pwl(0 0 2.6u 0 2.602u {vdd})
RSMP   smp_src  smp  100
RSMPB  smpb_src smpb 100
VEN    en   0 {vdd}
VENB   enb  0 0

* ---------------------------------------------------------------- blocks
XBIAS  iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias
XSINK  col vdd vrst en enb smp smpb pd pdb vbn 0 spot_sink
* the column: held at 0.6 V, then at 0.5 V from 4 us
VCOL   col 0 pwl(0 0.6 4u 0.6 4.01u 0.5)
* a pixel at the reset level on its own column at 0.6 V
XPIX   vrst colp vdd vrst vdd vdd 0 spot_pixel
VCOLP  colp 0 0.6

.ic v(xsink.gate)=0
.tran 2n 7u

.control
save i(vcol) i(vcolp) v(xsink.gate) v(col)
run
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
print sink_excess_na acquire_us step_overshoot_pct step_settled_pct sink_drop_pct
.endc
.end
