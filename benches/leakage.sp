leakage: the 999 unselected pixels on the column at 70 C
* ============================================================================
* leakage.sp: off-pixel leakage into the column
* ============================================================================
.include ../spice/spot_pixel.spice

* ---------------------------------------------------------------- one unselected pixel
* Column held at its reset level, row lines low, detector node dark at the
* reset level. The column carries 999 such pixels.
VDD   vdd  0 {vdd}
VCOL  col  0 0.6
VPIX  pix  0 1.55
VRST  vrst 0 1.55
XPIX  pix col vdd vrst 0 0 0 spot_pixel

.op

.control
run
let column_leak_na = 999 * abs(i(vcol)) * 1e9
print column_leak_na
* batch mode would run the analysis a second time
quit
.endc
.end
