* ============================================================================
* supplies.spice: steady supplies of the channel testbench
* ============================================================================
* The row drivers (vddrow) and the reset-level servo (vddrst) serve the whole
* array, so their supplies are apart from the column's.
VDD     vdd     0  {vdd}
VDDROW  vddrow  0  {vdd}
VDDRST  vddrst  0  {vdd}
VDDLV   vdd_lv  0  {vdd_lv}
