power: average current of one column over a 33.3 us row
* ============================================================================
* power.sp: average supply current over one row
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice
.include lib/servo_line.spice
.include lib/sequencer_drive.spice
.include lib/sleep_state.spice

* ---------------------------------------------------------------- one row
* A row holds one reset read and one signal read. The row drivers and the
* reset-level servo serve 1,000 columns, so a thousandth of theirs is counted,
* as is a thousandth of IREF_RST. IREF is the column's own.
VSTART  start_src 0 pwl(0 0 0.3u 0 0.302u {vdd_lv} 0.55u {vdd_lv} 0.552u 0
+                       16.95u 0 16.952u {vdd_lv} 17.2u {vdd_lv} 17.202u 0)
RSTART  start_src start 100
CSTART  start 0 20f
VTS3    ts3 0 0
VTS2    ts2 0 {vdd_lv}
VTS1    ts1 0 {vdd_lv}
VTS0    ts0 0 {vdd_lv}
IPH     pix 0 pwl(0 0 6u 0 6.01u 2n 10u 2n 10.01u 0)

.tran 5n 33.63u 0 25n

.control
* XSPICE would cut trtol to 1, which slows the run without changing a figure
set xtrtol=7
save i(vdd) i(vddlv) i(vddrow) i(vddrst)
run
meas tran column_i  avg i(vdd)    from=0.3u to=33.63u
meas tran logic_i   avg i(vddlv)  from=0.3u to=33.63u
meas tran row_i     avg i(vddrow) from=0.3u to=33.63u
meas tran servo_i   avg i(vddrst) from=0.3u to=33.63u
let average_ua = (-column_i - logic_i + 2u + (-row_i - servo_i + 2u) / 1000) * 1e6
print average_ua
* batch mode would run the analysis a second time
quit
.endc
.end
