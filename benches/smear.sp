smear: held sink gate after full-scale rows on the servo line, against dark rows
* ============================================================================
* smear.sp: sink sample after bright rows, referred to the input
* ============================================================================
.include lib/supplies.spice
.include lib/servo_line.spice
.include ../spice/spot_sink.spice
.include ../spice/spot_bias.spice
.include ../spice/spot_pixel.spice
.include lib/row_driver.spice
.include lib/row_line.spice

* The held gate and Cs have no DC path while SMP is high in a normal row.
.option rshunt=1e12
* A tenfold tighter relative tolerance holds the sample to about a
* microvolt, a few electrons, where the sign-off's own leaves tens.
.option reltol=1e-5

* ---------------------------------------------------------------- references
VREFS   vref_src 0  0.6
RREF    vref_src vref 1k
CREF    vref     0   100p
IREF    0  iref      2u
RIREF   iref 0       10Meg
IREFRST 0  iref_rst  2u
RIRST   iref_rst 0   10Meg

* ---------------------------------------------------------------- array rows
* Rows of 33.3 us at the sequencer's ticks from t0: wake B at tick 0 (the
* sink samples for 13 ticks), wake A at tick 44 with RST high from tick 48
* to 55. The 1,000 pixels that each reset returns to VRST are lumped as in
* the servo bench. The photocurrent starts after the reset of row ndark - 1,
* so the first ndark resets draw nothing and every later one returns a
* full-scale 16.0 fC to each pixel.
.param tk = 125n
.param trow = 33.3u
.param t0 = 3u
.param ndark = 4
.param nrows = 30
.param tstop = {t0 + nrows*trow}
.param qrow = {1000 * 16.0218f}
.param light = 1
.csparam t0 = {t0}
.csparam trow = {trow}
.csparam tk = {tk}
.csparam ndark = {ndark}
.csparam nrows = {nrows}
.csparam tstop = {tstop}
.param lv = {vdd_lv}
XROWRES vrst rst_far pix_row 0 sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1000
CROWPIX pix_row 0 1.2n
IPH     pix_row 0 pulse(0 {light * qrow / 25u} {t0 + (ndark-1)*trow + 58*tk} 10n 10n 25u {trow})
* RST is high until shortly before t0, so the operating point has every
* detector node at VRST.
VRSTL1  rst_a   0 pwl(0 {lv} {t0-0.5u} {lv} {t0-0.5u+2n} 0)
VRSTL2  rst_src rst_a pulse(0 {lv} {t0 + 48*tk} 2n 2n {8*tk-2n} {trow})
RRSTL   rst_src rst_lv 100
CRSTL   rst_lv  0 20f
XDRST   rst_lv rst_near vdd_lv vddrow 0 spot_row_driver
XLRST   rst_near rst_far 0 spot_row_line

* ---------------------------------------------------------------- sink controls, 3.3 V through 100 Ohm
* Awake for wake B and the signal read (ticks 0 to 36) and for wake A and
* the reset read (44 to 80). Before t0 the sink acquires its gate directly.
* SMP rises 5 ns after PD falls: two pulse trains of one period with edges
* at the same instant stopped the run on 'timestep too small'.
VPD     pd_src   0  pwl(0 0 {t0-1u} 0 {t0-1u+2n} {vdd})
VPDR1   pd_a     pd_src  pulse(0 {-vdd} {t0}        2n 2n {37*tk-2n} {trow})
VPDR2   pd_b     pd_a    pulse(0 {-vdd} {t0+44*tk}  2n 2n {37*tk-2n} {trow})
VPDB    pdb_src  0  pwl(0 {vdd} {t0-1u} {vdd} {t0-1u+2n} 0)
VPDBR1  pdb_a    pdb_src pulse(0 {vdd} {t0}       2n 2n {37*tk-2n} {trow})
VPDBR2  pdb_b    pdb_a   pulse(0 {vdd} {t0+44*tk} 2n 2n {37*tk-2n} {trow})
RPD     pd_b     pd   100
RPDB    pdb_b    pdb  100
VSMP1   smp_a    0  pwl(0 {vdd} {t0-1u} {vdd} {t0-1u+2n} 0)
VSMP2   smp_b    smp_a  pulse(0 {vdd} {t0+5n} 2n 2n {13*tk-7n} {trow})
VSMPB1  smpb_a   0  pwl(0 0 {t0-1u} 0 {t0-1u+2n} {vdd})
VSMPB2  smpb_b   smpb_a pulse(0 {-vdd} {t0+5n} 2n 2n {13*tk-7n} {trow})
RSMP    smp_b    smp   100
RSMPB   smpb_b   smpb  100
VACQ    acq_b    0  pwl(0 {vdd} {t0-1u} {vdd} {t0-1u+2n} 0)
VACQB   acqb_b   0  pwl(0 0 {t0-1u} 0 {t0-1u+2n} {vdd})
RACQ    acq_b    acq   100
RACQB   acqb_b   acqb  100
VEN     en_src   0  pulse(0 {vdd} {t0+3*tk} 2n 2n {11*tk-2n} {trow})
VENB    enb_src  0  pulse({vdd} 0 {t0+3*tk} 2n 2n {11*tk-2n} {trow})
REN     en_src   en    100
RENB    enb_src  enb   100

* ---------------------------------------------------------------- sink and pixel
* The column is held at its reset level, as the integrator holds it while
* the sink samples. The pixel at the reset level gives gm and C_PIX.
XBIAS   iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias
XSINK   col vdd vrst en enb smp smpb acq acqb pd pdb vbn 0 spot_sink
VCOL    col  0 0.6
BPIX    pix_level 0 v = v(vrst)
VPAC    pix pix_level dc 0 ac 0
CDET    pix 0 1p
XPIX    pix colp vdd vrst 0 vdd 0 spot_pixel
VCOLP   colp 0 0.6

.control
* ---------------------------------------------------------------- pixel gm and C_PIX at the reset level
op
let gm_master = @n.xsink.xmas.nsg13_hv_nmos[gm]
let gmb_master = @n.xsink.xmas.nsg13_hv_nmos[gmb]
let r_master = v(xsink.ms) / @n.xsink.xmas.nsg13_hv_nmos[ids]
let sink_gm = gm_master / (1 + (gm_master + gmb_master) * r_master)
set sink_gm_v = "$&sink_gm"
alter @vpac[acmag] = 1
ac lin 1 10k 10k
let c_pix = mean(imag(i(vpac))) / (2 * pi * 10e3)
let c_pix = abs(c_pix)
let pixel_gm = abs(mean(real(i(vcolp))))
set c_pix_v = "$&c_pix"
set pixel_gm_v = "$&pixel_gm"
alter @vpac[acmag] = 0

* ---------------------------------------------------------------- dark rows
* The gate is read 3 ticks after each share, when SMP has fallen.
alterparam light = 0
reset
save v(xsink.sh) v(xsink.gate) v(vrst)
tran 10n $&tstop 0 100n
let t_first = t0 + 13 * tk - 20n
let t_last0 = t_first + (nrows - 3) * trow
let t_last1 = t_first + (nrows - 2) * trow
let t_last2 = t_first + (nrows - 1) * trow
meas tran dark0 find v(xsink.sh) at=$&t_last0
meas tran dark1 find v(xsink.sh) at=$&t_last1
meas tran dark2 find v(xsink.sh) at=$&t_last2
meas tran vrst_dark0 find v(vrst) at=$&t_last0
meas tran vrst_dark1 find v(vrst) at=$&t_last1
meas tran vrst_dark2 find v(vrst) at=$&t_last2
let t_acquired = t0 - 0.5u
let t_share0 = t0 + 16 * tk
let t_share1 = t_share0 + trow
let t_share_next = t_share0 + (nrows - 2) * trow
let t_share_last = t_share0 + (nrows - 1) * trow
meas tran gate_acquired  find v(xsink.gate) at=$&t_acquired
meas tran gate_row1      find v(xsink.gate) at=$&t_share0
meas tran gate_row2      find v(xsink.gate) at=$&t_share1
meas tran gate_row_next  find v(xsink.gate) at=$&t_share_next
meas tran gate_row_last  find v(xsink.gate) at=$&t_share_last
let dark = (dark0 + dark1 + dark2) / 3
let vrst_dark = (vrst_dark0 + vrst_dark1 + vrst_dark2) / 3
let gate_walk = gate_row_last - gate_acquired
let gate_first_step = gate_row1 - gate_acquired
let gate_second_step = gate_row2 - gate_row1
let gate_last_step = gate_row_last - gate_row_next
* the next run's plot cannot see these vectors
set dark_v = "$&dark"
set vrst_dark_v = "$&vrst_dark"
set gate_walk_v = "$&gate_walk"
set gate_first_step_v = "$&gate_first_step"
set gate_second_step_v = "$&gate_second_step"
set gate_last_step_v = "$&gate_last_step"

* ---------------------------------------------------------------- bright rows
alterparam light = 1
reset
save v(xsink.sh) v(vrst)
tran 10n $&tstop 0 100n
let t_first = t0 + 13 * tk - 20n
let t_last0 = t_first + (nrows - 3) * trow
let t_before0 = t_first + (nrows - 6) * trow
let t_last1 = t_first + (nrows - 2) * trow
let t_before1 = t_first + (nrows - 5) * trow
let t_last2 = t_first + (nrows - 1) * trow
let t_before2 = t_first + (nrows - 4) * trow
meas tran bright0 find v(xsink.sh) at=$&t_last0
meas tran before0 find v(xsink.sh) at=$&t_before0
meas tran vrst_bright0 find v(vrst) at=$&t_last0
meas tran bright1 find v(xsink.sh) at=$&t_last1
meas tran before1 find v(xsink.sh) at=$&t_before1
meas tran vrst_bright1 find v(vrst) at=$&t_last1
meas tran bright2 find v(xsink.sh) at=$&t_last2
meas tran before2 find v(xsink.sh) at=$&t_before2
meas tran vrst_bright2 find v(vrst) at=$&t_last2
let bright = (bright0 + bright1 + bright2) / 3
let bright_before = (before0 + before1 + before2) / 3
let vrst_bright = (vrst_bright0 + vrst_bright1 + vrst_bright2) / 3

* ---------------------------------------------------------------- figures
* The held gate settles to the sample, so a shift of the sample becomes a
* sink current sink_gm times as large in every read; over T_S it equals an
* input charge C_PIX / pixel_gm times that current. A step of the held gate
* at a share falls between the frame's reset read and its signal read, so
* its current through XOUT, the master's copy, is read in that frame.
let sink_gm = $sink_gm_v
let per_volt = sink_gm * $c_pix_v / ($pixel_gm_v * 1.602177e-19)
let smear_e = (bright - $dark_v) * per_volt
let smear_change_e = (bright - bright_before) * per_volt
let vrst_shift_uv = (vrst_bright - $vrst_dark_v) * 1e6
let gate_walk_mv = $gate_walk_v * 1e3
let gate_first_step_e = $gate_first_step_v * per_volt
let gate_second_step_e = $gate_second_step_v * per_volt
let gate_last_step_e = $gate_last_step_v * per_volt
let c_pix_ff = $c_pix_v * 1e15
let pixel_gm_us = $pixel_gm_v * 1e6
let sink_gm_us = sink_gm * 1e6
print smear_e smear_change_e vrst_shift_uv c_pix_ff pixel_gm_us sink_gm_us
let walk_rows = nrows
print gate_walk_mv gate_first_step_e gate_second_step_e gate_last_step_e walk_rows
* batch mode would run the analysis a second time
quit
.endc
.end
