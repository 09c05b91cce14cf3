noise: column current noise in the read state, for the double-sampled estimate
* ============================================================================
* noise.sp: .noise of the channel in its read state
* ============================================================================
.include lib/supplies.spice
.include lib/channel_tb.spice

* ---------------------------------------------------------------- read state
* Awake, pixel selected, sink enabled, IRST closed for a defined operating
* point. ITEST at the column is the .noise input, so inoise_spectrum is the
* column current noise that the read integrates. SMP stays closed: the
* auxiliary amplifier's noise then reaches the column as running noise,
* where the cycle would freeze it in one sample for both reads, which makes
* the estimate pessimistic.
VPD    pd_lv   0 0
VEN    en_lv   0 {vdd_lv}
VSELL  sel_lv  0 {vdd_lv}
VRSTL  rst_lv  0 0
VIRST  irst_lv 0 {vdd_lv}
VSMP   smp_lv  0 {vdd_lv}
VSHR   shr_lv  0 0
VSHS   shs_lv  0 0
ITEST  0 col   dc 0 ac 1
* The floating detector node is held at the reset level through 10 TOhm, whose
* corner (0.01 Hz) lies far below the frame rate. IPH carries the ac drive that
* gives the pixel's charge gain.
RHOLD  pix vrst 1e13
IPH    0 pix  dc 0 ac 0

.control
op
noise v(out) itest dec 20 0.1 1g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
setplot dc1

* charge gain of the pixel: column current per unit charge on the detector node
alter @iph[acmag] = 1
alter @itest[acmag] = 0
ac lin 1 10k 10k
let pixel_gain = abs(i(vpixi)) * 2 * 3.14159265 * 10e3 * 1e-6
let charge_gain = mean(pixel_gain)
echo "t_s = 1e-6" > noise.txt
echo "t_frame = 33.3e-3" >> noise.txt
echo "charge_gain = $&charge_gain" >> noise.txt
echo "c_col = 13.1e-12" >> noise.txt
echo "temp_c = $temp" >> noise.txt
echo "c_sink_hold = 5e-12" >> noise.txt
echo "sink_gm = 8e-6" >> noise.txt
shell cat noise.txt
* batch mode would run the analysis a second time
quit
.endc
.end
