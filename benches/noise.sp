noise: column current noise in the read state, for the double-sampled estimate
* ============================================================================
* noise.sp: .noise of the channel in its read state
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice

* ---------------------------------------------------------------- read state
* Awake, pixel selected, sink enabled, IRST open as in a read, both holds
* closed. ITEST at the column is the .noise input, so inoise_spectrum is the
* column current noise that the read integrates. RFB gives the integrator a
* DC path for the operating point, low enough that a pixel-to-sink mismatch
* of a microampere still leaves the read state. It is the bench's own, so its
* noise is left out with the frozen devices.
VPD    pd_lv   0 0
VEN    en_lv   0 {vdd_lv}
VSELL  sel_lv  0 {vdd_lv}
VRSTL  rst_lv  0 0
VIRST  irst_lv 0 0
RFB    out     col 1Meg
VSMP   smp_lv  0 {vdd_lv}
VSHR   shr_lv  0 {vdd_lv}
VSHS   shs_lv  0 {vdd_lv}
ITEST  0 col   dc 0 ac 1

* The detector node and the VRST line are held at the servo's typical level
* (1.475 V, from the servo bench). The pixel's reset noise is frozen on its
* node and common to both reads of a cycle, so the node carries none here.
* The servo's noise is common to the pixel and the replica and frozen in the
* sampled sink gate. SMP stays closed for the operating point, so the noise
* of the replica, master and auxiliary amplifier reaches the column through
* the sink gate as running noise. The cycle freezes it there in one sample
* for both reads, so the script takes those devices out (noise_frozen.txt).
* The integrator's noise (noise_output.txt) is taken once when IRST opens
* and again when the hold opens, and the hold buffer's (noise_hold.txt) as it
* is; the output is OUTS with its hold closed, so that the hold buffer's
* bandwidth limits both. The rest is a column current that the read window
* integrates.
VPIXS  pix     0 1.475
VVRST  vrst_src 0 1.475
RVRST  vrst_src vrst 10
CVRST  vrst 0 10n

.control
* The loops of the sink and the integrator defeat the Newton search for the
* operating point, so it is taken from a transient of 20 us.
optran 0 0 0 10n 20u 0
op
let col_op = v(col)
let out_op = v(out)
set col_v = "$&col_op"
set out_v = "$&out_op"
noise v(outs) itest dec 20 0.1 1g 1
* the trailing 1 (points per summary) makes ngspice keep each device's part
setplot noise1
write noise.raw
echo "n.xcol.xsink.xramp." > noise_frozen.txt
echo "n.xcol.xsink.xrread." >> noise_frozen.txt
echo "n.xcol.xsink.xmas." >> noise_frozen.txt
echo "n.xcol.xsink.xrmas." >> noise_frozen.txt
echo "n.xcol.xsink.xmsw." >> noise_frozen.txt
echo "n.xcol.xsink.xsn." >> noise_frozen.txt
echo "n.xcol.xsink.xsp." >> noise_frozen.txt
echo "n.xcol.xsink.xabn." >> noise_frozen.txt
echo "n.xcol.xsink.xaben." >> noise_frozen.txt
echo "n.xcol.xsink.xabp." >> noise_frozen.txt
echo "n.xcol.xsink.xatail." >> noise_frozen.txt
echo "n.xcol.xsink.xaip." >> noise_frozen.txt
echo "n.xcol.xsink.xain." >> noise_frozen.txt
echo "n.xcol.xsink.xald." >> noise_frozen.txt
echo "n.xcol.xsink.xalo." >> noise_frozen.txt
echo "rfb" >> noise_frozen.txt
echo "n.xcol.xint." > noise_output.txt
echo "n.xcol.xbias." >> noise_output.txt
echo "rref" >> noise_output.txt
echo "n.xcol.xhold." > noise_hold.txt

* charge gain: column current per volt on the detector node over the node's
* capacitance, both from the ac current of its source, times T_S
alter @vpixs[acmag] = 1
alter @itest[acmag] = 0
ac lin 1 10k 10k
let c_pix = mean(abs(i(vpixs))) / (2 * 3.14159265 * 10e3)
let gm_pix = mean(abs(i(vpixi)))
let charge_gain = gm_pix * 1e-6 / c_pix
echo "t_s = 1e-6" > noise.txt
echo "t_frame = 33.3e-3" >> noise.txt
echo "charge_gain = $&charge_gain" >> noise.txt
* C_F of spot_integrator at typical, 14.6 um square of cap_cmim
echo "cf = 322.08e-15" >> noise.txt
echo "r_fb = 1e6" >> noise.txt
echo "col_v = $col_v" >> noise.txt
echo "vref_v = 0.6" >> noise.txt
echo "out_v = $out_v" >> noise.txt
* column capacitance: 10 pF of wire and about 3 pF of devices, an estimate
echo "c_col = 13.1e-12" >> noise.txt
* IRST opens T_S plus 12 ticks before the hold opens
echo "delta_s = 2.5e-6" >> noise.txt
echo "temp_c = $temp" >> noise.txt
echo "c_sink_hold = 5e-12" >> noise.txt
echo "sink_gm = 8e-6" >> noise.txt
let c_pix_ff = c_pix * 1e15
let gm_pix_us = gm_pix * 1e6
print c_pix_ff gm_pix_us
* batch mode would run the analysis a second time
quit
.endc
.end
