model blocks: pixel, sink and column at the read bias
* ============================================================================
* model_blocks.sp: operating points of the model's blocks
* ============================================================================
.include lib/column_load.spice

* ---------------------------------------------------------------- supplies, references, servo
VDD     vdd      0  {vdd}
VREFS   vref     0  0.6
IREFRST 0  iref_rst 2u
RIRST   iref_rst 0  10Meg
IREF    0  iref     2u
RIREF   iref     0  10Meg
VPD     pd       0  0
VPDB    pdb      0  {vdd}
VON     on       0  {vdd}
VOFF    off      0  0
XVRST   iref_rst vref vrst model_fast vdd 0 spot_vrst
VMODELFAST model_fast 0 0
CVRST   vrst     0  10n

* ---------------------------------------------------------------- pixel read, column held at VREF
* RPIX opens to let PIX float on the detector, as it does in a read
VPIX    pix_src  0  1.6
RPIX    pix_src  pix 1m
CDET    pix      0  1p
VCOL    col      0  0.6 ac 0
XPIX    pix col vdd vrst off on 0 spot_pixel

* ---------------------------------------------------------------- sink, acquiring directly
VSCOL   scol     0  0.6
XBIAS   iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias
XSINK   scol vdd vrst on off on off on off pd pdb vbn 0 spot_sink

* ---------------------------------------------------------------- column load alone
VLOAD   near     0  0.6 ac 0
XLOAD   far near vrst vdd 0 spot_column_load

.option rshunt=1e12

.control
op
let tmp = v(vrst)
set vrst_v = "$&tmp"
alter @vpix[dc] = $vrst_v
op
let tmp = abs(i(vcol))
set ipix = "$&tmp"
let tmp = abs(i(vscol))
set isink = "$&tmp"
let gm_out = @n.xsink.xout.nsg13_hv_nmos[gm]
let gmb_out = @n.xsink.xout.nsg13_hv_nmos[gmb]
let r_source = v(xsink.os) / @n.xsink.xout.nsg13_hv_nmos[ids]
let tmp = gm_out / (1 + (gm_out + gmb_out) * r_source)
set gm_sink = "$&tmp"
alter @vpix[dc] = $vrst_v + 1m
op
let tmp = abs(abs(i(vcol)) - $ipix) / 1m
set gm_op = "$&tmp"
alter @vpix[dc] = $vrst_v
alter @vcol[dc] = 0.601
op
let tmp = abs(abs(i(vcol)) - $ipix) / 1m
set g_held = "$&tmp"
alter @vcol[dc] = 0.6
let tmp = v(xsink.gate)
set gate_v = "$&tmp"
* PIX floating keeps its charge, so it follows COL through the AMP and READ
alter @rpix[resistance] = 1e8
alter @vcol[acmag] = 1
ac lin 1 100k 100k
let tmp = abs(real(i(vcol)))
set g = "$&tmp"
alter @vcol[acmag] = 0
alter @rpix[resistance] = 1m
alter @vload[acmag] = 1
ac lin 1 100k 100k
let tmp = abs(imag(i(vload))) / (2 * pi * 100k)
set c_load = "$&tmp"
echo "vrst_v = $vrst_v"
echo "i_pixel = $ipix"
echo "gm_op = $gm_op"
echo "g = $g"
echo "g_held = $g_held"
echo "i_sink = $isink"
echo "gm_sink = $gm_sink"
echo "gate_v = $gate_v"
echo "c_load = $c_load"
quit
.endc
.end
