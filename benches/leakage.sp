leakage: the 999 unselected pixels on the column at 70 C
* ============================================================================
* leakage.sp: off-pixel leakage into the column
* ============================================================================
.include ../spice/spot_pixel.spice
.include lib/servo_line.spice

* ---------------------------------------------------------------- supplies and references
VDD     vdd      0  {vdd}
VDDRST  vddrst   0  {vdd}
VREFS   vref_src 0  0.6
RREF    vref_src vref 1k
CREF    vref     0  100p
IREFRST 0  iref_rst 2u
RIRST   iref_rst 0  10Meg

* ---------------------------------------------------------------- one unselected pixel
* Column held at its reset level, row lines low. The detector node is dark
* and sits at the servo's own VRST, which this corner sets. The column
* carries 999 such pixels.
VCOL  col  0 0.6
XPIX  vrst col vdd vrst 0 0 0 spot_pixel

.op

.control
run
let column_leak_na = 999 * abs(i(vcol)) * 1e9
let vrst_v = v(vrst)
print column_leak_na vrst_v
* batch mode would run the analysis a second time
quit
.endc
.end
