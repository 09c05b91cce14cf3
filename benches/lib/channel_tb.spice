* ============================================================================
* channel_tb.spice: whole-channel testbench around one column
* ============================================================================
* Shared by the channel-level decks. Each deck adds the supplies (vdd, vddrow,
* vddrst, vdd_lv), what drives the control lines, the photocurrent IPH, the
* analysis and its measurements.
.include ../../spice/spot_pixel.spice
.include ../../spice/spot_column.spice
.include column_load.spice
.include row_line.spice
.include row_driver.spice

* ---------------------------------------------------------------- references
* VREF through 1 kOhm with 100 pF; currents with 10 MOhm in parallel
VREFS   vref_src 0  0.6
RREF    vref_src vref 1k
CREF    vref     0   100p
IREF    0  iref      2u
RIREF   iref 0       10Meg
IREFRST 0  iref_rst  2u
RIRST   iref_rst 0   10Meg

* ---------------------------------------------------------------- reset-level line
* The line is driven by spot_vrst (servo_line.spice) or, in the noise deck,
* by a source at its level. The row's other 999 pixels are reset from it
* too: their RESET devices, and detector nodes that about 1 nA in all
* discharges between resets.
XROWRES vrst rst_far pix_row 0 sg13_hv_nmos w=0.6u  l=0.6u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=999
CROWPIX pix_row 0 1.15n
RROWPIX pix_row 0 1.5G

* ---------------------------------------------------------------- row drivers
* The vdd_lv control lines (pd_lv, rst_lv, sel_lv, en_lv, irst_lv, smp_lv,
* acq_lv, shr_lv, shs_lv) come from the sequencer in spot_logic or from a
* deck's own sources.
XDRST   rst_lv rst_near vdd_lv vddrow 0 spot_row_driver
XDSEL   sel_lv sel_near vdd_lv vddrow 0 spot_row_driver
XLRST   rst_near rst_far 0 spot_row_line
XLSEL   sel_near sel_far 0 spot_row_line

* A deck that leaves ACQ undriven holds it high through 1 GOhm, so the sink
* acquires its gate directly in every wake, as a first wake after reset does.
VACQDEF acq_default 0 {vdd_lv}
RACQDEF acq_default acq_lv 1G

* A deck that leaves the range line undriven holds it low through 1 GOhm,
* in the first range.
VRNGDEF rng_default 0 0
RRNGDEF rng_default rng_lv 1G

* ---------------------------------------------------------------- pixel and detector
* 1 pF detector; its photocurrent IPH is each deck's own. 1 POhm keeps the
* operating point of the floating node solvable.
CDET    pix 0 1p
RDET    pix 0 1e15
XPIX    pix col_pix vdd vrst rst_far sel_far 0 spot_pixel
* ammeter for the pixel's column current
VPIXI   col_pix col_far 0
XLOAD   col_far col vrst vdd 0 spot_column_load

* ---------------------------------------------------------------- column
XCOL    col vref vrst iref pd_lv en_lv irst_lv smp_lv acq_lv shr_lv shs_lv rng_lv out outr outs vdd vdd_lv 0 spot_column
* next stage: 2 pF on each output
XLOADR  outr 0 cap_cmim w=36.5u l=36.5u
XLOADS  outs 0 cap_cmim w=36.5u l=36.5u
