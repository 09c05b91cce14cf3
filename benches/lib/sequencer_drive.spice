* ============================================================================
* sequencer_drive.spice: clock, reset and sequencer for channel decks
* ============================================================================
* 8 MHz clock from tclock and rst_n at vdd_lv through 100 Ohm with 2 ns edges; rst_n is
* released at trelease, and a deck may assert it again at tagain and release
* it at trelease2. A deck gives the start and ts code sources (start, ts3 to
* ts0) itself. gain is held at gain_level (0 or 1), which selects the second
* range at the first start of every cycle.
.include ../../spice/spot_logic.spice

.param tclock = 0
VCLK    clk_src   0 pulse(0 {vdd_lv} {tclock} 2n 2n 60.5n 125n)
RCLK    clk_src   clk 100
CCLK    clk       0   20f
.param trelease = 0.2u
.param tagain = 1
.param trelease2 = 1.1
VRSTN   rst_n_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd_lv}
+                       {tagain} {vdd_lv} {tagain+2n} 0 {trelease2} 0 {trelease2+2n} {vdd_lv})
RRSTN   rst_n_src rst_n 100
CRSTN   rst_n     0   20f

.param gain_level = 0
VGAIN   gain      0   {gain_level*vdd_lv}

XLOGIC  clk rst_n start ts3 ts2 ts1 ts0 gain
+       pd_lv rst_lv sel_lv en_lv irst_lv smp_lv acq_lv shr_lv shs_lv rng_lv valid
+       vdd_lv 0 spot_logic vlogic={vdd_lv}
