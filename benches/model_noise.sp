model noise: pixel and sink in the read, sampled sink, column reset, integrator, hold buffer
* ============================================================================
* model_noise.sp: .noise of the model's blocks in a read and a sample
* ============================================================================
* vrst, gate (the sink's held gate), c_f and r_fb come from the model bench.
* The control section reads c_f and r_fb through .csparam.
.include model_noise_values.spice
.csparam c_f = {c_f}
.csparam r_fb = {r_fb}
.include lib/column_load.spice

* ---------------------------------------------------------------- supplies, references, servo
VDD     vdd      0  {vdd}
VREFS   vref_src 0  0.6 ac 0
RREF    vref_src vref 1k
CREF    vref     0  100p
IREFRST 0  iref_rst 2u
RIRST   iref_rst 0  10Meg
IREF    0  iref     2u
RIREF   iref     0  10Meg
VPD     pd       0  0
VPDB    pdb      0  {vdd}
VON     on       0  {vdd}
VOFF    off      0  0
VRNG    rng      0  0
VRNGB   rngb     0  {vdd}
XVRST   iref_rst vref vrst model_fast vdd 0 spot_vrst
VMODELFAST model_fast 0 0
CVRST   vrst     0  10n
XBIAS   iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias

* ---------------------------------------------------------------- pixel in the read
* PIX and COL held; HPIXR gives the current at COL as 1 V per A
VPIXR   pixr     0  {vrst} ac 0
VCOLR   colr     0  0.6
XPIXR   pixr colr vdd pixr off on 0 spot_pixel
HPIXR   ipixr    0  VCOLR 1

* ---------------------------------------------------------------- sink in the read
* EN high, SMP and ACQ low, the held gate at its level through 1 kOhm
VSCOLR  scolr    0  0.6 ac 0
XSINKR  scolr vdd vrst on off off on off on pd pdb vbn 0 spot_sink
VGATER  gater    0  {gate}
RGATER  gater    xsinkr.gate 1k
HSINKR  isinkr   0  VSCOLR 1

* ---------------------------------------------------------------- column
* Starts in the state in which SMP opens in a normal row: IRST closed, SEL,
* EN and SMP high, ACQ low. The held gate gets its level through 1 kOhm.
VSEL    sel      0  {vdd}
VEN     en       0  {vdd}
VENB    enb      0  0
VSMP    smp      0  {vdd}
VSMPB   smpb     0  0
VIRST   irst     0  {vdd}
VIRSTB  irstb    0  0
* RPIXC rises to 300 MOhm to let PIX float on its detector for one AC run
VPIXC   pixc_src 0  {vrst}
RPIXC   pixc_src pixc 1m
CDETC   pixc     0  1p
XPIXC   pixc far vdd vrst off sel 0 spot_pixel
XLOAD   far col vrst vdd 0 spot_column_load
XSINKC  col vdd vrst en enb smp smpb off on pd pdb vbn 0 spot_sink
XINT    col vref out irst irstb pd pdb rng rngb vbp vbpc vbn vbnc vdd 0 spot_integrator
XWCOL   col      0  cparasitic c=20f
XWOUT   out      0  cparasitic c=20f
VGATEC  gatec    0  {gate}
RGATEC  gatec    xsinkc.gate 1k
IGATE   0  xsinkc.gate dc 0 ac 0
* SH floats only with both of its switches open, which SMP alone cannot
* give, so RSHB can force the share switch's gate low for its capacitance.
VSHB    shb_low  0  0
RSHB    shb_low  xsinkc.shb 1e12
ISH     0  xsinkc.sh dc 0 ac 0
RFB     out      col 1e12
ITEST   0  col   dc 0 ac 0

* Charge on the column net over C_F: C_F with its wiring at its voltage and
* the load's capacitance spread over its four sections; gains set once both
* are known.
EQW1    qw1      0    xload.n1 0 0
EQW2    qw2      qw1  xload.n2 0 0
EQW3    qw3      qw2  xload.n3 0 0
EQW4    qw4      qw3  col      0 0
EQF     qc       qw4  col out  1

* ---------------------------------------------------------------- hold buffer on a closed hold
* Awake with IRST open, SHS closed, its input at a read's level. Its gates
* float on their dividers, so each is tied through 1 GH to the level that
* the divider gives, open above a few hertz and without noise.
VINH    inh      0  1.1 ac 0
VIRSTH  irsth    0  0
VIRSTBH irstbh   0  {vdd}
XHOLD   inh off on on off irsth irstbh vref vbp vbn outrh outsh vdd 0 spot_hold
XLOADR  outrh    0  cap_cmim w=36.5u l=36.5u
XLOADS  outsh    0  cap_cmim w=36.5u l=36.5u
BGIN    gin_lvl  0  v = v(vref) + 0.7 * (v(xhold.plate) - v(vref))
BGFB    gfb_lvl  0  v = v(vref) + 0.7 * (v(xhold.buf) - v(vref))
LGIN    gin_lvl  xhold.gin 1G
LGFB    gfb_lvl  xhold.gfb 1G

.option rshunt=1e12

.control
op
let tmp = v(vdd)
set vdd_v = "$&tmp"

* ---------------------------------------------------------------- reads, hold, sampled sink
noise v(ipixr) vpixr dec 10 1 1g 1
setplot previous
write noise_pixel.raw
noise v(isinkr) vscolr dec 10 1 1g 1
setplot previous
write noise_sink.raw
noise v(outsh) vinh dec 10 1 1g 1
setplot previous
write noise_hold.raw
noise v(xsinkc.sh) itest dec 10 1 1g 1
setplot previous
write noise_sample.raw
* the gate's own capacitance with its tie opened
alter @rgatec[resistance] = 1e12
alter @igate[acmag] = 1
ac lin 1 100k 100k
let tmp = 1 / (2 * pi * 100k * abs(v(xsinkc.gate)))
echo "c_gate = $&tmp"
alter @igate[acmag] = 0
alter @rgatec[resistance] = 1k
alter @vsmp[dc] = 0
alter @vsmpb[dc] = $vdd_v
alter @rshb[resistance] = 1m
alter @ish[acmag] = 1
ac lin 1 100k 100k
let tmp = 1 / (2 * pi * 100k * abs(v(xsinkc.sh)))
echo "c_share = $&tmp"
alter @ish[acmag] = 0
alter @rshb[resistance] = 1e12

* ---------------------------------------------------------------- integrating
* IRST open, pixel selected and sink enabled; r_fb across C_F keeps
* the read state against the pixel-to-sink mismatch. VREF driven, then
* ITEST: the first run gives the column's admittance over the feedback
* network's, the second the feedback network's own, so C_F comes with its
* wiring.
alter @virst[dc] = 0
alter @virstb[dc] = $vdd_v
alter @rfb[resistance] = r_fb
alter @vrefs[acmag] = 1
ac lin 1 100k 100k
let ratio = (v(out) - v(col)) / v(col)
let tmp = mean(real(ratio))
set ratio_re = "$&tmp"
let tmp = mean(imag(ratio))
set ratio_im = "$&tmp"
alter @vrefs[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let ratio = $ratio_re + j($ratio_im)
let y_f = 1 / (ratio * v(col) + v(col) - v(out))
let y_col = ratio * y_f
let tmp = mean(imag(y_col)) / omega
set c_col_v = "$&tmp"
echo "c_col = $c_col_v"
let tmp = mean(real(y_col))
echo "g_col = $&tmp"
let tmp = mean(imag(y_f)) / omega
set c_f_total_v = "$&tmp"
echo "c_f_total = $c_f_total_v"
let tmp = mean(real(y_f))
set y_f_re = "$&tmp"
let tmp = mean(imag(y_f))
set y_f_im = "$&tmp"
alter @itest[acmag] = 0

* the column's conductance in a read, PIX floating on its detector
alter @rpixc[resistance] = 300e6
alter @vrefs[acmag] = 1
ac lin 1 100k 100k
let y_read = (v(out) - v(col)) / v(col) * ($y_f_re + j($y_f_im))
let tmp = mean(real(y_read))
echo "g_read = $&tmp"
alter @rpixc[resistance] = 1m
noise v(out) vrefs dec 10 1 1g 1
setplot previous
write noise_amplifier.raw
alter @vrefs[acmag] = 0

* ---------------------------------------------------------------- reset
* IRST closed, SEL, EN and SMP low
alter @virst[dc] = $vdd_v
alter @virstb[dc] = 0
alter @vsel[dc] = 0
alter @ven[dc] = 0
alter @venb[dc] = $vdd_v
alter @rfb[resistance] = 1e12
let section = $c_col_v / (4 * c_f)
let plate = $c_f_total_v / c_f
set section_v = "$&section"
set plate_v = "$&plate"
alter @eqw1[gain] = $section_v
alter @eqw2[gain] = $section_v
alter @eqw3[gain] = $section_v
alter @eqw4[gain] = $section_v
alter @eqf[gain] = $plate_v
noise v(qc) itest dec 10 1 1g 1
setplot previous
write noise_reset.raw
alter @itest[acmag] = 0

* ---------------------------------------------------------------- second range
* RNG high, then the integrating and reset states again: C_F with its
* wiring, the amplifier's noise in the faster loop, the column's reset charge
alter @vrng[dc] = $vdd_v
alter @vrngb[dc] = 0
alter @virst[dc] = 0
alter @virstb[dc] = $vdd_v
alter @vsel[dc] = $vdd_v
alter @ven[dc] = $vdd_v
alter @venb[dc] = 0
alter @rfb[resistance] = r_fb
alter @vrefs[acmag] = 1
ac lin 1 100k 100k
let ratio = (v(out) - v(col)) / v(col)
let tmp = mean(real(ratio))
set ratio_re = "$&tmp"
let tmp = mean(imag(ratio))
set ratio_im = "$&tmp"
alter @vrefs[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let ratio = $ratio_re + j($ratio_im)
let y_f = 1 / (ratio * v(col) + v(col) - v(out))
let tmp = mean(imag(y_f)) / omega
set c_f_total2_v = "$&tmp"
echo "c_f_total_range2 = $c_f_total2_v"
let y_col = ratio * y_f
let tmp = mean(imag(y_col)) / omega
echo "c_col_range2 = $&tmp"
alter @itest[acmag] = 0
alter @vrefs[acmag] = 1
noise v(out) vrefs dec 10 1 1g 1
setplot previous
write noise_amplifier_range2.raw
alter @vrefs[acmag] = 0

alter @virst[dc] = $vdd_v
alter @virstb[dc] = 0
alter @vsel[dc] = 0
alter @ven[dc] = 0
alter @venb[dc] = $vdd_v
alter @rfb[resistance] = 1e12
let plate = $c_f_total2_v / c_f
set plate_v = "$&plate"
alter @eqf[gain] = $plate_v
alter @itest[acmag] = 1
noise v(qc) itest dec 10 1 1g 1
setplot previous
write noise_reset_range2.raw
quit
.endc
.end
