servo: reset-level servo, loop gain and repeated full-scale rows
* ============================================================================
* servo.sp: VRST loop margin and line error under repeated rows
* ============================================================================
.include lib/servo_line.spice
.include lib/row_driver.spice
.include lib/row_line.spice

* ---------------------------------------------------------------- supplies and references
* VREF carries the test signal of the loop gain; IREF_RST has 10 MOhm beside it
VDDRST  vddrst   0  {vdd}
VDDROW  vddrow   0  {vdd}
VDDLV   vdd_lv   0  {vdd_lv}
VREFS   vref_src 0  dc 0.6 ac 1
RREF    vref_src vref 1k
CREF    vref     0   100p
IREFRST 0  iref_rst  2u
RIRST   iref_rst 0   10Meg

* ---------------------------------------------------------------- a row of 1,000 pixels
* RESET devices at spot_pixel's size and 1.2 pF detector nodes (1 pF with the
* pixel's own 0.2 pF). RST is high from the start, so the operating point has
* every node at VRST and no load, then high for 1 us in every 33.3 us row.
* Between resets the photocurrent takes a full-scale 16.0 fC from each node.
.param trow = 33.3u
.param qrow = {1000 * 16.0218f}
XROWRES vrst rst_far pix_row 0 sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1000
CROWPIX pix_row 0 1.2n
IPH     pix_row 0 pulse(0 {qrow / 30.01u} 2u 10n 10n 30u {trow})
VRSTL   rst_src 0 pulse({vdd_lv} 0 1u 2n 2n {trow - 1u} {trow})
RRSTL   rst_src rst_lv 100
CRSTL   rst_lv  0 20f
XDRST   rst_lv rst_near vdd_lv vddrow 0 spot_row_driver
XLRST   rst_near rst_far 0 spot_row_line

.control
set num_threads=1

* ---------------------------------------------------------------- loop gain
* The loop is opened for AC at the amplifier's input: VREF carries the test
* signal and the return ratio is T = V(RCOL) / (V(VREF) - V(RCOL)), a series
* injection at the differential input. VREF reaches the gm loop too, through
* the tap, but with FAST low that loop crosses over below 1 Hz. Against a copy
* of spot_vrst with the amplifier's input gate broken out by 1 GH and 1 F,
* this read the margin 1.2 to 2.4 degrees low at the five corners.
op
let unloaded_v = v(vrst)
let replica_col_v = v(xvrst.rcol)
let op_ok = (abs(v(xvrst.rcol) - v(vref)) lt 5m) and (v(vrst) gt 1.2) and (v(vrst) lt 1.9)
set unloaded = "$&unloaded_v"
set op_ok = "$&op_ok"
print unloaded_v replica_col_v
ac dec 50 10 100meg
let op_ok = $op_ok
let t_loop = v(xvrst.rcol) / (v(vref) - v(xvrst.rcol))
let mag_t = db(t_loop)
let ph_t = 180 / pi * cph(t_loop)
meas ac fu_hz when mag_t=0 fall=1
meas ac phu find ph_t at=fu_hz
meas ac dc_gain_db find mag_t at=10
let phase_margin_deg = (180 + phu) * op_ok
let fu_khz = fu_hz / 1e3
print phase_margin_deg fu_khz dc_gain_db

* ---------------------------------------------------------------- row-correlated noise
* VRST's density on its line for spot.servo_noise, which passes it through
* the held gate's share filter and the frame difference
noise v(vrst) vrefs dec 20 0.1 1g
setplot previous
write servo_noise.raw

* ---------------------------------------------------------------- repeated rows
* Thirty rows. The worst error is taken over the last row against the
* unloaded level; its change from the row before shows that the line is
* periodic.
save v(vrst) v(rst_far)
tran 20n 999u
let unloaded_v = $unloaded
meas tran low_last    min v(vrst) from=965.7u to=999u
meas tran high_last   max v(vrst) from=965.7u to=999u
meas tran low_before  min v(vrst) from=932.4u to=965.7u
meas tran high_before max v(vrst) from=932.4u to=965.7u
let dip_last = unloaded_v - low_last
let rise_last = high_last - unloaded_v
let dip_before = unloaded_v - low_before
let rise_before = high_before - unloaded_v
let worst_last = (dip_last + rise_last + abs(dip_last - rise_last)) / 2
let worst_before = (dip_before + rise_before + abs(dip_before - rise_before)) / 2
let vrst_error_mv = worst_last * 1e3
let period_change_uv = abs(worst_last - worst_before) * 1e6
meas tran rst_fall when v(rst_far)=1.5 fall=last
meas tran at_release find v(vrst) at=rst_fall
let release_error_mv = (unloaded_v - at_release) * 1e3
print vrst_error_mv period_change_uv release_error_mv
let shift_uv = (v(vrst) - unloaded_v) * 1e6
meas tran presample_shift_uv find shift_uv at=998.8u
meas tran presample_before_uv find shift_uv at=965.5u
let presample_change_uv = presample_shift_uv - presample_before_uv
print presample_shift_uv presample_change_uv

* ---------------------------------------------------------------- clamp
* VREF raised until the loop asks for more than RESET can pass
alter vrefs dc = 1.2
op
let clamp_v = v(vrst)
print clamp_v
* batch mode would run the analysis a second time
quit
.endc
.end
