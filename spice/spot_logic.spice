* ============================================================================
* spot_logic.spice: sequencer with its bridges and vdd_lv buffers
* ============================================================================
* The vdd_lv lines go to the level shifters in spot_column and, for RST and
* SEL, to the row drivers.
.subckt spot_logic clk rst_n start ts_code3 ts_code2 ts_code1 ts_code0 gain
+ PD_LV RST_LV SEL_LV EN_LV IRST_LV SMP_LV ACQ_LV SHR_LV SHS_LV RNG_LV VALID
+ VDDLV VSS params: vlogic=1.2

* ---------------------------------------------------------------- sequencer
* One threshold on the input bridges, because a band between two would let a
* slow clock edge pass through unknown and count as two edges.
.model seq_in  adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vlogic} out_undef={0.5*vlogic} t_rise=1n t_fall=1n
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spot_seq.vvp"]

AIN  [clk rst_n start ts_code3 ts_code2 ts_code1 ts_code0 gain]
+    [d_clk d_rst_n d_start d_ts3 d_ts2 d_ts1 d_ts0 d_gain] seq_in
ASEQ [d_clk d_rst_n d_start d_ts3 d_ts2 d_ts1 d_ts0 d_gain]
+    [d_pd d_rst d_sel d_en d_irst d_smp d_acq d_shr d_shs d_rng d_valid] seq_rtl
AOUT [d_pd d_rst d_sel d_en d_irst d_smp d_acq d_shr d_shs d_rng d_valid]
+    [pd_dac rst_dac sel_dac en_dac irst_dac smp_dac acq_dac shr_dac shs_dac rng_dac valid_dac]
+    seq_out

* ---------------------------------------------------------------- vdd_lv buffers
XBPD    PD_LV   pd_dac    VDDLV VSS sg13g2_buf_1
XBRST   RST_LV  rst_dac   VDDLV VSS sg13g2_buf_1
XBSEL   SEL_LV  sel_dac   VDDLV VSS sg13g2_buf_1
XBEN    EN_LV   en_dac    VDDLV VSS sg13g2_buf_1
XBIRST  IRST_LV irst_dac  VDDLV VSS sg13g2_buf_1
XBSMP   SMP_LV  smp_dac   VDDLV VSS sg13g2_buf_1
XBACQ   ACQ_LV  acq_dac   VDDLV VSS sg13g2_buf_1
XBSHR   SHR_LV  shr_dac   VDDLV VSS sg13g2_buf_1
XBSHS   SHS_LV  shs_dac   VDDLV VSS sg13g2_buf_1
XBRNG   RNG_LV  rng_dac   VDDLV VSS sg13g2_buf_1
XBVALID VALID   valid_dac VDDLV VSS sg13g2_buf_1

.ends spot_logic
