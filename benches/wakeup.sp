wakeup: integrator and column from the power-up edge to the reset level
* ============================================================================
* wakeup.sp: wake-up from PD falling to 1 mV of the reset level
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice

* ---------------------------------------------------------------- control lines
* Asleep until 2 us, then awake with IRST closed and the sink sampling, as in
* wake A but without row activity, until 10 us. The settled level is taken at
* 10 us. vdd_lv lines through 100 Ohm with 2 ns edges.
VPD    pd_src   0 pwl(0 {vdd_lv} 2u {vdd_lv} 2.002u 0)
RPD    pd_src   pd_lv 100
VIRST  irst_lv  0 {vdd_lv}
VSMP   smp_src  0 pwl(0 0 2u 0 2.002u {vdd_lv})
RSMP   smp_src  smp_lv 100
VEN    en_lv    0 0
VSHR   shr_lv   0 0
VSHS   shs_lv   0 0
VRSTL  rst_lv   0 0
VSELL  sel_lv   0 0
IPH    pix 0 0

.tran 5n 10u

.control
save v(out) v(pd_lv)
run
meas tran settled_v find v(out) at=10u
meas tran pd_edge   when v(pd_lv)=0.6 fall=1
let band = abs(v(out) - settled_v)
let outside = (band gt 1m) and (time gt pd_edge)
let last_out = vecmax(outside * time)
let late = last_out - pd_edge
let wake_us = (late + abs(late)) / 2 * 1e6
print settled_v wake_us
* batch mode would run the analysis a second time
quit
.endc
.end
