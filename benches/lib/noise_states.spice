* ============================================================================
* noise_states.spice: .noise states and transient read of the channel
* ============================================================================
* The noise deck of each gain range sets cf, C_F's unit capacitors there.
.include supplies.spice
.include channel_tb.spice
.include ../../spice/spot_vrst.spice

* spot_vrst sets VRST, and VPIXS holds the detector node at that level, which
* the control section reads from the operating point. The pixel's reset
* noise is common to both reads of a row, so the node carries none here.
* LPIX rises to 1 GH to let PIX float on the detector for one AC run, and
* is a short at DC, so the operating point stays that of the other states.
* A 300 MOhm resistor there left Newton without an operating point at
* fast_cold.
VPIXS  pix_src 0 dc 1.5
VPIXD  pix_drv pix_src pwl(0 0 7.7u 0 7.71u -5m)
RPIX   pix_drv pix_tie 1m
LPIX   pix_tie pix 1p

* spot_vrst on the array's line with its decoupling, its start-up mode off;
* VSTEP moves VRST by +10 mV and then by -20 mV for the two normal rows at
* the end of the transient
XVRST  iref_rst vref vrst_servo noise_fast vddrst 0 spot_vrst
VNOISEFAST noise_fast 0 0
CVRST  vrst_servo 0 10n
VSTEP  vrst vrst_servo pwl(0 0 11.1u 0 11.11u 10m 13.2u 10m 13.21u -10m)

* The held sink gate and Cs have no DC path while SMP is high in a normal
* row, the state whose noise the gate samples, so every node gets 1 TOhm.
.option rshunt=1e12
* The kit's default gmin of 1 pS on every junction left Newton without an
* operating point at fast_hot, where the slow servo's 0.1 nA nodes meet the
* leakage of 70 C; 0.1 pS converges at once, to the level that spot_vrst
* alone finds there.
.option gmin=1e-13

.csparam cf = {cf}

* The read state holds the sink gate at the level that its own loop left,
* with the loop open as in a read. 1 TOhm elsewhere.
VGATE  gate_level 0 0
RGATE  gate_level xcol.xsink.gate 1e12

* The hold buffer's gates have no DC path while IRST is open, so the states
* below tie each gate through 1 GH to the level that its divider gives. That
* sets the operating point, is open above a few hertz and carries no noise.
* In the transient read the series resistors keep it open, because the
* inductors stopped its first step.
BGIN   gin_level 0 v = v(vref) + 0.7 * (v(xcol.xhold.plate) - v(vref))
BGFB   gfb_level 0 v = v(vref) + 0.7 * (v(xcol.xhold.buf) - v(vref))
RGIN   gin_level gin_tie 1e15
RGFB   gfb_level gfb_tie 1e15
LGIN   gin_tie   xcol.xhold.gin 1G
LGFB   gfb_tie   xcol.xhold.gfb 1G

* ---------------------------------------------------------------- charge probe
* The charge that the reset loop leaves on the column net when IRST opens,
* over C_F: C_F with its wiring at its voltage, and C_COL spread evenly over
* the wire's four sections, as the column load spreads the wire and its
* pixels. The probe loads nothing; its gains are set once both are known.
EQW1   qw1   0   xload.n1 0 0
EQW2   qw2   qw1 xload.n2 0 0
EQW3   qw3   qw2 xload.n3 0 0
EQW4   qw4   qw3 col      0 0
EQF    qc    qw4 col out  1

* ---------------------------------------------------------------- control lines
* Each line is a DC source, which sets the state of an operating point, in
* series with a PWL source that is 0 V at t = 0 and drives the transient read.
* The DC sources start in wake A with the sink acquiring directly (SMP and ACQ
* high, IRST closed, SEL and EN high); the holds are open except in the read
* state. Transient, in us:
*   1.0 SMP and ACQ open, 1.1 SEL and EN fall
*   1.5 IRST opens, SEL and EN high for T_S, OUT read at 4.0 (first read)
*   5.0 IRST opens, SEL and EN high for T_S, OUT read at 7.5 (second read)
*   7.5 IRST closes, 7.7 the detector node falls by 5 mV
*   8.5 IRST opens, SEL and EN high for T_S, OUT read at 11.0 (third read)
*   11.0 IRST closes, 11.1 VRST rises by 10 mV, 11.5 to 13.0 SMP high with
*        ACQ low (a normal row)
*   13.2 VRST falls by 20 mV, 13.5 to 15.0 SMP high (a second normal row)
* The two rows' errors have opposite signs, so the charge that the switches
* give the held gate in every row drops out of the share fraction.
* OUT at the end of a read drifts down for tens of microseconds after the
* wake state ends: with no step, the first read ends 6 mV above the second
* and the second 1.3 mV above the third. The gain is taken from the second
* and third to keep most of that drift out of the step.
.param lv = {vdd_lv}
VPDD    pd_d    0       0
VPDT    pd_lv   pd_d    0
VIRD    irst_d  0       {lv}
VIRT    irst_t  irst_d  pwl(0 0 1.5u 0 1.502u {-lv} 4u {-lv} 4.002u 0 5u 0 5.002u {-lv} 7.5u {-lv} 7.502u 0
+                           8.5u 0 8.502u {-lv} 11u {-lv} 11.002u 0)
VSMD    smp_d   0       {lv}
VSMT    smp_t   smp_d   pwl(0 0 1u 0 1.002u {-lv} 11.5u {-lv} 11.502u 0 13u 0 13.002u {-lv}
+                           13.5u {-lv} 13.502u 0 15u 0 15.002u {-lv})
VACD    acq_d   0       {lv}
VACT    acq_t   acq_d   pwl(0 0 1u 0 1.002u {-lv})
VSLD    sel_d   0       {lv}
VSLT    sel_t   sel_d   pwl(0 0 1.1u 0 1.102u {-lv} 1.5u {-lv} 1.502u 0 2.5u 0 2.502u {-lv}
+                           5u {-lv} 5.002u 0 6u 0 6.002u {-lv} 8.5u {-lv} 8.502u 0 9.5u 0 9.502u {-lv}
+                           11.3u {-lv} 11.302u 0)
VRSD    rst_lv  0       0
VSHR    shr_lv  0       0
VSHS    shs_lv  0       0
RTIRST  irst_t  irst_lv 100
RTSMP   smp_t   smp_lv  100
RTACQ   acq_t   acq_lv  100
RTSEL   sel_t   sel_lv  100
RTEN    sel_t   en_lv   100

* ---------------------------------------------------------------- read-state helpers
* ITEST at the column is the .noise input, so inoise_spectrum is the column
* current noise that a read integrates. RFB gives the integrator a DC path
* with IRST open, low enough that a pixel-to-sink mismatch of several uA
* still leaves the read state; it is the bench's own, so its noise is left
* out with the frozen devices, and it is 1 TOhm in the transient.
RFB    out     col 300k
ITEST  0 col   dc 0 ac 0

.control
* ---------------------------------------------------------------- detector node at VRST
op
let vrst_op = v(vrst)
let lv_op = v(vdd_lv)
set vrst_v = "$&vrst_op"
set lv_v = "$&lv_op"
alter @vpixs[dc] = $vrst_v

* ---------------------------------------------------------------- transient read
* The pixel's charge is C_pix times the 5 mV step of VPIXD, C_pix from the
* ac current of VPIXS in the read state below. The step's extra pixel
* current, against the column's rise at the pixel, gives the column's
* voltage per current during the window.
alter @rfb[resistance] = 1e12
tran 5n 15.3u
meas tran out_first  find v(out) at=3.95u
meas tran out_second find v(out) at=7.45u
meas tran out_third  find v(out) at=10.95u
meas tran gate_before find v(xcol.xsink.gate) at=12.95u
meas tran mg_end      find v(xcol.xsink.mg)   at=12.95u
meas tran gate_after  find v(xcol.xsink.gate) at=13.25u
meas tran gate_before2 find v(xcol.xsink.gate) at=14.95u
meas tran mg_end2      find v(xcol.xsink.mg)   at=14.95u
meas tran gate_after2  find v(xcol.xsink.gate) at=15.25u
meas tran far_second avg v(col_far) from=5.2u to=5.9u
meas tran far_third  avg v(col_far) from=8.7u to=9.4u
meas tran pix_second avg i(vpixi) from=5.2u to=5.9u
meas tran pix_third  avg i(vpixi) from=8.7u to=9.4u
let read_step = out_third - out_second
let k_col = (far_third - far_second) / (pix_third - pix_second)
set k_col_v = "$&k_col"
let share_step = gate_after - gate_before - gate_after2 + gate_before2
let share_fraction = share_step / (mg_end - gate_before - mg_end2 + gate_before2)
set read_step_v = "$&read_step"
set share_v = "$&share_fraction"
alter @rfb[resistance] = 300e3

* ---------------------------------------------------------------- read state
* Awake, pixel selected, sink enabled, IRST open, holds closed. The sink loop
* first runs onto the gate (SMP and ACQ high) to give it a level, which VGATE
* then holds through 1 kOhm with SMP and ACQ low, as in a read. The gate's
* own noise is the sampled term of the third state, so the script leaves
* out the loop's devices and RGATE here.
alter @vird[dc] = 0
alter @vshr[dc] = $lv_v
alter @vshs[dc] = $lv_v
alter @rgin[resistance] = 1e-3
alter @rgfb[resistance] = 1e-3
op
let gate_op = v(xcol.xsink.gate)
set gate_v = "$&gate_op"
alter @vgate[dc] = $gate_v
alter @rgate[resistance] = 1e3
alter @vsmd[dc] = 0
alter @vacd[dc] = 0
op
let col_op = v(col)
let out_op = v(out)
let cs_op = @c.xcol.xsink.xcs.c1[capacitance]
let gm_out = @n.xcol.xsink.xout.nsg13_hv_nmos[gm]
let gmb_out = @n.xcol.xsink.xout.nsg13_hv_nmos[gmb]
let r_source = v(xcol.xsink.os) / @n.xcol.xsink.xout.nsg13_hv_nmos[ids]
let sink_gm = gm_out / (1 + (gm_out + gmb_out) * r_source)
let cf_op = cf
set col_v = "$&col_op"
set out_v = "$&out_op"
set cf_v = "$&cf_op"
set cs_v = "$&cs_op"
set sink_gm_v = "$&sink_gm"
alter @itest[acmag] = 1
noise v(outs) itest dec 20 0.1 1g 1
* the trailing 1 (points per summary) makes ngspice keep each device's part
setplot previous
write noise.raw

* ---------------------------------------------------------------- admittances at 100 kHz
* VREF driven, then ITEST: the first run gives the column's admittance over
* the feedback network's, the second the feedback network's own, so C_F
* comes with its wiring and the amplifier's finite gain drops out. RFB
* dominates that network at 100 kHz and checks the solution.
alter @itest[acmag] = 0
alter @vrefs[acmag] = 1
ac lin 1 100k 100k
let ratio = (v(out) - v(col)) / v(col)
let ratio_re = mean(real(ratio))
let ratio_im = mean(imag(ratio))
set ratio_re_v = "$&ratio_re"
set ratio_im_v = "$&ratio_im"
alter @vrefs[acmag] = 0

alter @itest[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let ratio = $ratio_re_v + j($ratio_im_v)
let y_f = 1 / (ratio * v(col) + v(col) - v(out))
let y_col = ratio * y_f
let c_col = mean(imag(y_col)) / omega
let g_col = mean(real(y_col))
let cf_total = mean(imag(y_f)) / omega
let r_fb_ac = 1 / mean(real(y_f))
let y_f_re = mean(real(y_f))
let y_f_im = mean(imag(y_f))
set c_col_v = "$&c_col"
set g_col_v = "$&g_col"
set cf_total_v = "$&cf_total"
set r_fb_ac_v = "$&r_fb_ac"
set y_f_re_v = "$&y_f_re"
set y_f_im_v = "$&y_f_im"
alter @itest[acmag] = 0

* the column's conductance in a read, with PIX floating on the detector
alter @lpix[inductance] = 1G
alter @vrefs[acmag] = 1
ac lin 1 100k 100k
let y_read = (v(out) - v(col)) / v(col) * ($y_f_re_v + j($y_f_im_v))
let g_read = mean(real(y_read))
set g_read_v = "$&g_read"
alter @vrefs[acmag] = 0
alter @lpix[inductance] = 1p

* ---------------------------------------------------------------- detector node and pixel
* C_pix from VPIXS's ac current and gm from the pixel's, the little that COL
* moves taken back through the column's conductance
alter @vpixs[acmag] = 1
ac lin 1 10k 10k
let c_pix = mean(abs(i(vpixs))) / (2 * pi * 10e3)
let pixel_gm = mean(real(i(vpixi) + $g_col_v * v(col_far)))
set c_pix_v = "$&c_pix"
set pixel_gm_v = "$&pixel_gm"
alter @vpixs[acmag] = 0

* ---------------------------------------------------------------- reset state
* The state in which IRST opens: awake, IRST closed, SEL, EN and SMP low,
* holds open, so that the sleeping hold buffer ties only its own node to OUT.
* The held gate stays at its read level through RGATE, which EN low keeps
* off COL; on 1 TOhm alone it left Newton without an operating point at
* fast_hot, and the fallback took spot_vrst to its zero-current state.
alter @vird[dc] = $lv_v
alter @vshr[dc] = 0
alter @vshs[dc] = 0
alter @vsld[dc] = 0
alter @vsmd[dc] = 0
alter @vacd[dc] = 0
let section = $c_col_v / (4 * $cf_v)
let plate = $cf_total_v / $cf_v
set section_v = "$&section"
set plate_v = "$&plate"
alter @eqw1[gain] = $section_v
alter @eqw2[gain] = $section_v
alter @eqw3[gain] = $section_v
alter @eqw4[gain] = $section_v
alter @eqf[gain] = $plate_v
alter @itest[acmag] = 1
noise v(qc) itest dec 20 0.1 1g 1
setplot previous
write noise_reset.raw

* ---------------------------------------------------------------- sampling state
* The state in which SMP opens in a normal row: IRST closed, SEL and EN high,
* SMP high and ACQ low, so Cs follows MG and the held gate is apart, on
* 1 TOhm.
alter @rgate[resistance] = 1e12
alter @vsld[dc] = $lv_v
alter @vsmd[dc] = $lv_v
noise v(xcol.xsink.sh) itest dec 20 0.1 1g 1
setplot previous
write noise_sample.raw

* ---------------------------------------------------------------- scalars
let charge_gain = $read_step_v * $cf_v / ($c_pix_v * 5m)
echo "t_s = 1e-6" > noise.txt
echo "t_frame = 33.3e-3" >> noise.txt
echo "t_row = 33.3e-6" >> noise.txt
echo "charge_gain = $&charge_gain" >> noise.txt
echo "cf = $cf_v" >> noise.txt
echo "cf_total = $cf_total_v" >> noise.txt
echo "r_fb = 300e3" >> noise.txt
echo "col_v = $col_v" >> noise.txt
echo "vref_v = 0.6" >> noise.txt
echo "out_v = $out_v" >> noise.txt
echo "c_col = $c_col_v" >> noise.txt
echo "g_col = $g_col_v" >> noise.txt
echo "g_read = $g_read_v" >> noise.txt
echo "k_col = $k_col_v" >> noise.txt
echo "c_pix = $c_pix_v" >> noise.txt
echo "pixel_gm = $pixel_gm_v" >> noise.txt
* IRST opens T_S plus 12 ticks before the hold opens
echo "delta_s = 2.5e-6" >> noise.txt
echo "temp_c = $temp" >> noise.txt
echo "sink_gm = $sink_gm_v" >> noise.txt
echo "share_fraction = $share_v" >> noise.txt
echo "c_share = $cs_v" >> noise.txt
* The sink samples in wake B: its sample ends 3 ticks before IRST opens for
* the signal read, and 47 ticks before it opens for the reset read.
echo "sample_to_signal = 0.375e-6" >> noise.txt
echo "sample_to_reset = 5.875e-6" >> noise.txt
* VREF as its pin must be driven, white with a flicker corner, in place of
* the bench resistor RREF's own noise
echo "vref_white = 2.5e-9" >> noise.txt
echo "vref_corner = 100" >> noise.txt
echo "vref_r = 1e3" >> noise.txt

* devices whose noise reaches the column only through the sink gate
echo "n.xcol.xsink.xramp." > noise_frozen.txt
echo "n.xcol.xsink.xrread." >> noise_frozen.txt
echo "n.xcol.xsink.xmasc." >> noise_frozen.txt
echo "n.xcol.xsink.xmas." >> noise_frozen.txt
echo "n.xcol.xsink.xrmas1." >> noise_frozen.txt
echo "n.xcol.xsink.xrmas2." >> noise_frozen.txt
echo "n.xcol.xsink.xrmas3." >> noise_frozen.txt
echo "n.xcol.xsink.xrmas4." >> noise_frozen.txt
echo "n.xcol.xsink.xmsw." >> noise_frozen.txt
echo "n.xcol.xsink.xsan." >> noise_frozen.txt
echo "n.xcol.xsink.xshn." >> noise_frozen.txt
echo "n.xcol.xsink.xsip." >> noise_frozen.txt
echo "n.xcol.xsink.xsin." >> noise_frozen.txt
echo "n.xcol.xsink.xsqn." >> noise_frozen.txt
echo "n.xcol.xsink.xsqp." >> noise_frozen.txt
echo "n.xcol.xsink.xabn." >> noise_frozen.txt
echo "n.xcol.xsink.xaben." >> noise_frozen.txt
echo "n.xcol.xsink.xabp." >> noise_frozen.txt
echo "n.xcol.xsink.xaboff." >> noise_frozen.txt
echo "n.xcol.xsink.xatail." >> noise_frozen.txt
echo "n.xcol.xsink.xatacq." >> noise_frozen.txt
echo "n.xcol.xsink.xatsw." >> noise_frozen.txt
echo "n.xcol.xsink.xaip." >> noise_frozen.txt
echo "n.xcol.xsink.xain." >> noise_frozen.txt
echo "n.xcol.xsink.xald." >> noise_frozen.txt
echo "n.xcol.xsink.xalo." >> noise_frozen.txt
echo "n.xcol.xsink.xadoff." >> noise_frozen.txt
* VRST reaches the column through the replica only, and the pixel's reset
* level keeps the VRST of its own reset
echo "n.xvrst." >> noise_frozen.txt
echo "rfb" >> noise_frozen.txt
echo "rgate" >> noise_frozen.txt
* the integrator's amplifier and its references
echo "n.xcol.xint." > noise_output.txt
echo "n.xcol.xbias." >> noise_output.txt
echo "rref" >> noise_output.txt
echo "n.xcol.xhold." > noise_hold.txt
* array-wide sources, common to every column of a row
echo "n.xvrst." > noise_row.txt
echo "rirst" >> noise_row.txt
echo "rref" > noise_vref.txt
* the integrator, whose noise the sink sample copies
echo "n.xcol.xint." > noise_joint.txt
* the same amplifier in the reset state; the reset switch stays in
echo "n.xcol.xint." > noise_reset_excluded.txt
echo "n.xcol.xbias." >> noise_reset_excluded.txt
echo "rref" >> noise_reset_excluded.txt
echo "n.xcol.xint. spot_integrator irst irstb" > noise_reset_switch.txt

let c_pix_ff = $c_pix_v * 1e15
let c_col_pf = $c_col_v * 1e12
let sink_gm_us = $sink_gm_v * 1e6
let vrst_level = $vrst_v
let cf_total_ff = $cf_total_v * 1e15
let r_fb_ac_kohm = $r_fb_ac_v * 1e-3
let g_col_us = $g_col_v * 1e6
let g_read_us = $g_read_v * 1e6
let pixel_gm_us = $pixel_gm_v * 1e6
let k_col_kohm = $k_col_v * 1e-3
print c_pix_ff c_col_pf sink_gm_us vrst_level cf_total_ff r_fb_ac_kohm g_col_us g_read_us pixel_gm_us
print k_col_kohm
* batch mode would run the analysis a second time
quit
.endc
