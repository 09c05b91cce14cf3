leakage: the 999 unselected pixels on the column at 70 C
* ============================================================================
* leakage.sp: off-pixel leakage into the column
* ============================================================================
.include lib/column_load.spice

VDD   vdd  0 {vdd}
* column held at its reset level, unselected pixels dark at the reset level
VCOL  col  0 0.6
VFAR  far  0 0.6
VPIX  vpix 0 1.55
XLOAD far col vpix vdd 0 spot_column_load

.op

.control
run
let leak = abs(i(vcol) + i(vfar))
let column_leak_na = leak * 1e9
print column_leak_na
.endc
.end
