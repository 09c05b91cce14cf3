# spot-readout datasheet

Written by `make datasheet` (spot/datasheet.py) from the sign-off run of commit 45e49f8 on 2026-12-24; edit the
generator, not this file. Every figure is tagged: extracted (the drawn
spot_integrator and spot_sink simulated with the wiring capacitance of their
extraction, the other blocks as schematics), schematic, model (the Python
model fitted in the same run), RTL (the sequencer's logic in Icarus) or
routed (the sequencer after the stock OpenROAD flow).

## 1 Description

spot-readout is the column readout channel of a current-mediated active pixel
for an X-ray fluoroscopy imager, in IHP SG13G2 with sg13_hv devices on 3.3 V
and 1.2 V logic. The selected pixel turns the voltage on its 1 pF detector
node into a column current. A cascoded baseline sink, copied from a replica
pixel at the reset level, removes the pixel's bias current, and a
folded-cascode integrator collects the rest on 320 fF of cap_cmim for a read
window T_S of (ts_code + 1) ticks of 125 ns, or on 1.28 pF in the second
gain range, where 400,000 electrons give 1.0 V. A buffer copies the integrator's
output onto two switched holds, and the double-sampled output is
V(OUTS) - V(OUTR), 1.0 V at 100,000 electrons and ts_code 7. A servo shared
by the array sets the reset level VRST so that a replica pixel keeps a set
transconductance, which holds the charge gain G_i = gm·T_S/C_PIX near 20
over process, supply and temperature. The amplifiers sleep between rows and
wake within the first ticks of a row. A SystemVerilog sequencer drives the
channel from one start pulse.

## 2 Block diagram

```
 detector 1 pF     row lines RST, SEL
        |          +------------+
        +-- PIX ---| spot_pixel |-- COL --+-------------------+
                   +------------+         |                   |
                                   +------+-----+   +---------+-------+
                      VRST ------->| spot_sink  |   | spot_integrator |-- OUT --> spot_hold --> OUTR, OUTS
                                   +------------+   +-----------------+
 clk, rst_n, start, ts_code, gain --> spot_seq --> spot_lvlshift --> PD, EN, IRST, SMP, ACQ, SHR, SHS, RNG
 IREF --> spot_bias;  IREF_RST, VREF --> spot_vrst --> VRST (array-wide)
```

## 3 Pins

The column's pins are those of spot_column, and the array-wide and sequencer
pins follow them.

| pin | type | level | function |
|---|---|---|---|
| COL | analog in | 3.3 V | column line from the selected pixel |
| OUTR | analog out | 3.3 V | held reset-level read, 2 pF load |
| OUTS | analog out | 3.3 V | held signal read, 2 pF load |
| OUT | analog out | 3.3 V | integrator output, for test only |
| VREF | analog in | 0.6 V | integrator, hold and servo reference, shared by the array; its source must stay within 2.5 nV/sqrt(Hz) white, with a 1/f corner at most 100 Hz |
| VRST | analog in | 3.3 V | reset level from spot_vrst, shared by the array |
| IREF | current in | 2 uA | bias reference of spot_bias, one a column |
| PD_LV, EN_LV, IRST_LV, SMP_LV, ACQ_LV, SHR_LV, SHS_LV, RNG_LV | digital in | 1.2 V | sequencer outputs, level-shifted inside the column |
| VDD, VDDLV, VSS | supply | 3.3 V, 1.2 V, 0 V | analog supply, logic supply, ground |
| IREF_RST | current in | 2 uA | spot_vrst reference, one an array |
| FAST | digital in | 3.3 V | spot_vrst start-up mode, held high for 3 ms after the chip's reset, low in operation |
| clk | digital in | 1.2 V | sequencer clock, 8 MHz (125 ns tick) |
| rst_n | digital in | 1.2 V | sequencer reset, active low |
| start | digital in | 1.2 V | starts a read, two a row, taken only in sleep |
| ts_code[3:0] | digital in | 1.2 V | read window (ts_code + 1) x 125 ns, latched at a cycle's first start |
| gain | digital in | 1.2 V | gain range, high for the second, latched with ts_code |
| valid | digital out | 1.2 V | OUTR and OUTS hold a row |
| pd, en, irst, smp, acq, shr, shs, rng | digital out | 1.2 V | to the column's *_LV pins; rng is the latched gain |
| rst, sel | digital out | 1.2 V | to the row drivers of RST and SEL |

## 4 Sequencer timing

spot_seq counts 125 ns ticks of clk. A start that arrives in sleep begins a
wake of 16 ticks and a read, and a start at any other time is ignored. The
first start of a cycle latches ts_code and gives the reset-level read, and
the second gives the signal read with the same T_S. The table below gives
each line's ticks, counted from the start of its phase.

| phase | ticks | lines asserted |
|---|---|---|
| wake, first start | 0 to 15 | PD low; SEL and EN 3 to 13; RST 4 to 11 |
| wake, second start | 0 to 15 | PD low; SMP 0 to 12; SEL and EN 3 to 13 |
| read window | 0 to T_S - 1 | SEL and EN; IRST open from here to the end of the read |
| hold | T_S to T_S + 11 | SHR after the first start, SHS after the second |
| power-down | T_S + 13 | PD and IRST asserted, one tick after the hold opens |

The first start of a cycle also latches gain, and rng follows it from the
tick that begins that wake until the next cycle's first start.

The sink samples in the second wake, which resets no row, so VRST has
recovered from the last row's reset. Only the first wake after rst_n
samples too, with ACQ asserted beside SMP, and drives the sink gate
directly to its level before the first read when the gate starts below that
level (section 4.1 gives the first wake after a supply ramp). Every later
sample updates the gate by charge sharing. VALID rises as SHS opens at
the end of the signal read, and stays high until the next accepted start.

### 4.1 First frame after reset

Only the first wake after rst_n acquires the sink gate directly, and every
later row moves it by charge sharing. The gate therefore walks from the
acquired level to its periodic one during the first frame. A share falls
between a row's reset read and its signal read, so the gate's step at it
is read as signal in that row. In the smear bench's dark run of 30 rows at typ (sign-off run of commit 45e49f8 on 2026-12-24), the step referred to the input is 1436 e in the first row, -53.9 e in the second and -32.5 e in row 30.
The step falls by 1.8 % a row, so it stays above 1 e for about
222 rows. The first frame after reset must be discarded, and from the
second frame the gate is periodic.

The benches that judge reads start the held gate below its level. After a
supply ramp every level shifter comes up asserted, so SMP and ACQ are closed
while PD holds the replica off, and the auxiliary amplifier drives the held
gate far above its level. The first wake's acquisition must then pull the
gate down through the amplifier's NMOS mirror, and at slow_hot it does not
finish before the first read. The first rows of the first frame after
power-up therefore read saturated, until charge sharing has walked the gate
back to its level.

### 4.2 First frame after a change of gain

A pixel's reset read and its signal read lie a frame apart, so the first
frame read after gain changes pairs reset reads of the old range with
signal reads of the new one. That frame must be discarded, and the next one
is wholly in the new range. In the range change bench at typ (sign-off run of commit 45e49f8 on 2026-12-24), 100,000
electrons read 1.009 V in the first range and 0.262 V in the second, but -0.118 V
with the reset read in the first and the signal read in the second, and 1.393 V
the other way round, because each range leaves its own reset residual on
its own capacitance.

## 5 Operating conditions

The channel is specified over the corners below, which the sign-off run
simulates. Each output is loaded by 2 pF, the detector is 1 pF with an input
of 1,000 to 100,000 electrons, and a row lasts 33.3 us.

| corner | devices | VDD (V) | vdd_lv (V) | temperature (C) | passives |
|---|---|---|---|---|---|
| typ | tt | 3.3 | 1.2 | 27 | typ |
| slow_cold | ss | 3 | 1.08 | 0 | wcs |
| slow_hot | ss | 3 | 1.08 | 70 | wcs |
| fast_cold | ff | 3.6 | 1.32 | 0 | bcs |
| fast_hot | ff | 3.6 | 1.32 | 70 | bcs |

## 6 Electrical characteristics

The table below holds every row of the specification at each corner that it
names, from the sign-off run of commit 45e49f8 on 2026-12-24. The margin is the distance of the worst
figure inside its limit, negative where the limit is missed.

| row (unit) | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | margin | status | tag |
|---|---|---|---|---|---|---|---|---|---|
| function_typ (V) | 0.85 to 1.15 | 1.018 |  |  |  |  | 0.132 | met | extracted |
| function_corners (V) | 0.6 to 1.5 | 1.018 | 0.934 | 0.951 | 1.091 | 1.118 | 0.334 | met | extracted |
| gain_typ (-) | 17 to 23 | 20.33 |  |  |  |  | 2.672 | met | extracted |
| gain_corners (-) | 14 to 26 | 20.33 | 20.47 | 20.84 | 19.66 | 20.14 | 5.157 | met | extracted |
| inl (%) | at most 2 | 0.351 | 0.350 | 0.214 | 0.446 | 0.318 | 1.554 | met | extracted |
| noise (e rms) | at most 300 | 283.3 |  |  |  |  | 16.70 | met | extracted |
| wakeup (us) | at most 2 | 0.454 | 0.449 | 0.464 | 0.444 | 0.459 | 1.536 | met | extracted |
| current (uA) | at most 30 | 29.66 |  |  |  |  | 0.339 | met | extracted |
| offset (mV) | at most 10 | 0.468 |  |  |  |  | 9.532 | met | extracted |
| phase_margin (deg) | at least 60 | 71.34 | 72.20 | 73.85 | 68.61 | 70.38 | 8.610 | met | extracted |
| swing (V) | at least 0 |  | 0.127 |  |  |  | 0.127 | met | extracted |
| leakage (nA) | at most 1 | 0.002 | 0.002 | 0.002 | 0.0021 | 0.0021 | 0.998 | met | schematic |
| startup (us) | at most 2 | 1.768 | 1.763 | 1.764 | 1.768 | 1.771 | 0.229 | met | extracted |
| model_agreement (%) | at most 3 | -2.405 |  |  |  |  | 5.405 | met | model |
| logic_bench (-) | at most 0 | 0 |  |  |  |  | 0 | met | RTL |
| logic_reset (-) | at most 0 | 0 |  |  |  |  | 0 | met | RTL |
| flow_setup (ns) | at least 0 | 82.36 |  |  |  |  | 82.36 | met | routed |
| flow_hold (ns) | at least 0 | 0.150 |  |  |  |  | 0.150 | met | routed |
| flow_route (-) | at most 0 | 0 |  |  |  |  | 0 | met | routed |

The stretch rows are printed and gate nothing.

| row (unit) | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | margin | status | tag |
|---|---|---|---|---|---|---|---|---|---|
| noise_stretch (e rms) | at most 200 | 283.3 |  |  |  |  | -83.30 | not met | extracted |
| gain_stretch (-) | 17 to 23 | 20.33 | 20.47 | 20.84 | 19.66 | 20.14 | 2.157 | met | extracted |

The project's own rows hold the blocks' loops, start-up and timing.

| row (unit) | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | margin | status | tag |
|---|---|---|---|---|---|---|---|---|---|
| row_noise (e rms) | at most 50 | 49.65 |  |  |  |  | 0.350 | met | extracted |
| model_agreement_range2 (%) | -3 to 3 | -3.603 |  |  |  |  | -0.603 | not met, pending | model |
| overrange_recovery (%) | at most 1 | 0.034 | 0.037 | 0.034 | 0.248 | 0.199 | 0.752 | met | extracted |
| sink_acquire (us) | at most 1.5 | 0.281 | 0.349 | 0.368 | 0.221 | 0.222 | 1.132 | met | extracted |
| sink_loop (%) | at most 8.8 | 0.262 | 0 | 0 | 3.850 | 1.042 | 4.950 | met | extracted |
| sink_phase_margin (deg) | at least 60 | 72.90 | 74.79 | 77.67 | 67.36 | 71.30 | 7.357 | met | extracted |
| sink_headroom (%) | at most 5 | 0.185 | 0.143 | 0.163 | 0.218 | 0.221 | 4.779 | met | extracted |
| sink_cascode (mV) | at least 50 | 84.16 | 96.00 | 57.51 | 102.8 | 62.66 | 7.508 | met | extracted |
| sink_share_drift (mV) | -0.08 to 0.08 | 0.037 | 0.022 | 0.015 | 0.062 | 0.059 | 0.018 | met | extracted |
| servo_phase_margin (deg) | at least 60 | 87.01 | 87.33 | 87.52 | 86.42 | 86.64 | 26.42 | met | schematic |
| servo_rows (mV) | at most 1 | 0.441 | 0.448 | 0.444 | 0.425 | 0.423 | 0.552 | met | schematic |
| smear (e) | -30 to 30 | 15.07 | 13.98 | 9.405 | 18.05 | 12.21 | 11.95 | met | extracted |
| servo_startup (ms) | at most 3.3 | 1.718 | 1.847 | 2.795 | 1.254 | 1.703 | 0.505 | met | schematic |
| row_line_skew (ns) | -5 to 5 | -0.081 | -0.302 | -0.290 | 0.024 | 0.044 | 4.698 | met | schematic |
| acq_first_wake (-) | at least 1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 0 | met | schematic |
| range_latched (-) | at least 1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 0 | met | schematic |
| pd_after_hold (ns) | at least 100 | 122.6 | 122.3 | 121.6 | 123.1 | 122.6 | 21.60 | met | schematic |
| integrator_dc_gain (dB) | at least 70 | 87.57 | 86.75 | 85.92 | 87.14 | 85.79 | 15.79 | met | extracted |
| hold_settle (us) | at most 1.5 | 1.095 | 0.947 | 1.042 | 0.998 | 1.280 | 0.220 | met | extracted |
| range2_ratio (-) | 0.2475 to 0.2525 | 0.250 | 0.250 | 0.250 | 0.250 | 0.250 | 0.0025 | met | extracted |
| range2_fullscale (V) | 0.85 to 1.15 | 0.952 |  |  |  |  | 0.102 | met | extracted |
| range2_fullscale_corners (V) | 0.6 to 1.5 | 0.952 | 0.870 | 0.930 | 0.985 | 1.069 | 0.270 | met | extracted |
| range2_inl (%) | at most 2 | 1.837 | 1.824 | 1.127 | 2.467 | 1.676 | -0.467 | not met, pending | extracted |
| range2_swing (V) | at least 0 |  | 0.159 |  |  |  | 0.159 | met | extracted |

Each row measures the following.

| row | what is measured |
|---|---|
| function_typ | double-sampled output at 100,000 electrons, whole channel, typical |
| function_corners | double-sampled output at 100,000 electrons, whole channel, every corner |
| gain_typ | charge gain at a 1 us read window, output charge on the corner's own C_F over input charge |
| gain_corners | charge gain at a 1 us read window, every corner, on the extracted core |
| inl | integral nonlinearity over 1,000 to 100,000 electrons, of full scale |
| noise | input-referred noise with double sampling in array operation (the two reads a frame apart, the sink sampled again for each), an estimate from .noise |
| wakeup | from the power-up edge, out of the sleep that a repeated 33.3 us row leaves, to within 1 mV of the settled reset level |
| current | average current per column over a 33 us row, counting a thousandth of the reset-level servo with its IREF_RST and of the row drivers, which 1,000 columns share |
| offset | double-sampled output offset before any correction, sigma of 40 fixed-seed mismatch runs |
| phase_margin | integrator phase margin with its column load |
| swing | room left inside the integrator's linear swing by the reset-level residual plus full scale, 3 sigma of mismatch |
| leakage | leakage of the 999 unselected pixels into the column, below a third of the 1,000-electron signal current |
| startup | after a 10 us supply ramp from 0 V with the sequencer in reset, first wake to within 1 mV of the settled reset level |
| model_agreement | model charge gain against the transistors, fitted from block simulations at the same corner |
| logic_bench | mismatches of the sequencer against its reference model |
| logic_reset | outputs unknown after reset |
| flow_setup | worst setup slack of the routed sequencer, slow and fast corners, 5% derate |
| flow_hold | worst hold slack of the routed sequencer, slow and fast corners, 5% derate |
| flow_route | violations left by the router |
| row_noise | part of the input-referred noise common to a row: VRST, VREF at the density that its pin must meet, and the other array-wide lines |
| model_agreement_range2 | model charge gain in the second range against the transistors at 400,000 electrons, fitted from block simulations at the same corner |
| overrange_recovery | full-scale double-sampled output right after a cycle at three times full scale, against the one before it |
| sink_acquire | held sink gate from 0 V to within 0.1% of its level by direct acquisition (ACQ high), first wake, inside the 13 ticks (1.625 us) that SMP is closed |
| sink_loop | overshoot of the auxiliary loop's step response; a second-order loop with 60 degrees of phase margin overshoots 8.8% |
| sink_phase_margin | phase margin of the sink's auxiliary loop by .ac, the lower of direct acquisition and a normal row's charge sharing |
| sink_headroom | drop of the sink's output current with the column 0.1 V below its reset level |
| sink_cascode | V_DS - V_DSsat of the output and master cascodes, the lesser, with the column 0.1 V below its reset level |
| sink_share_drift | move of the held sink gate in a normal row that has no error to correct, the share fraction's part taken out; the gate settles this over the share fraction (about 0.017) from its target, 4.7 mV at the limit, which the output's 3 uS turns into 14 nA, a sixth of the deliberate 85 nA excess and 0.04 V of reset-read residual at code 7 on 352 fF, as large as the row lines' width term in the swing budget |
| servo_phase_margin | phase margin of the reset-level servo's VRST loop on its 33 nF line, .ac with the loop opened at the amplifier's input |
| servo_rows | worst VRST error against the unloaded level once the line is periodic under a full-scale row reset every 33.3 us |
| smear | settled shift of the sink's sample after full-scale rows reset on the servo line every 33.3 us, against dark rows, referred to the input |
| servo_startup | VRST and the servo's gm loop within 1 mV of their levels after a 10 us supply ramp from 0 V, inside a tenth of a frame |
| row_line_skew | width of SEL at the far end of the row line against EN at the sink |
| acq_first_wake | ACQ asserted with SMP in the first wake A after reset and never again, 1 if so |
| range_latched | the range line follows gain latched at a cycle's first start and holds through its signal read, in the sequencer bench on transistors, 1 if so |
| pd_after_hold | PD asserted a tick after the reset-level hold opens |
| integrator_dc_gain | least open-loop gain of the integrator over OUT 0.5 to 2.2 V, so that the charge left on the column stays small |
| hold_settle | OUTS within 0.1 mV of its level after a full-scale read, inside the 12 ticks of settling |
| range2_ratio | charge gain in the second range over the first, every corner, on the drawn integrator |
| range2_fullscale | double-sampled output at 400,000 electrons in the second range, whole channel with the sequencer latching the range, typical |
| range2_fullscale_corners | double-sampled output at 400,000 electrons in the second range, whole channel, every corner |
| range2_inl | integral nonlinearity in the second range over 4,000 to 400,000 electrons, of full scale |
| range2_swing | room left inside the linear swing in the second range by the reset-level residual plus full scale, 3 sigma of mismatch |

The verdict of that run was SIGNOFF OPEN for the channel.
Rows that are not met stand in signoff/pending with their reasons.

## 7 Drawn blocks

The integrator and the sink are drawn from the kit's PCells (`make layout`),
and each is signed off on its own.

| block | size (um) | area (um2) | DRC | LVS | verdict |
|---|---|---|---|---|---|
| spot_integrator | 97.5 x 239.4 | 23,334 | pass | pass | PASS |
| spot_sink | 91.8 x 386.7 | 35,506 | pass | pass | PASS |

![spot_integrator](datasheet/layout_spot_integrator.png)
![spot_sink](datasheet/layout_spot_sink.png)

## 8 Characteristic curves

### 8.1 Charge gain over corners and temperature

The charge gain is judged at the five corners of the sign-off run. The typical
process is also run at 0 and 70 C by `make datasheet` on the same tree, where
it reads 20.09 at 0 C and 20.57 at 70 C.

The rows count the output charge on C_F's nine units, 319.9 fF at typ. The whole
capacitance between OUT and the column, read by the noise bench at 100 kHz
on the extracted integrator, is 336.9 fF, so the charge that leaves the
column is 21.41 times the input charge where the row reads 20.33.

![gain over temperature](datasheet/gain_temperature.png)

### 8.2 Integral nonlinearity

![inl](datasheet/inl.png)

### 8.3 Integral nonlinearity in the second range

![inl, second range](datasheet/range2_inl.png)

### 8.4 Noise by term

The noise is an estimate from .noise in array operation, because ngspice has
no periodic noise analysis. At typical it is 283 e rms against the limit of 300 e, met. Of it, 50 e is common to every column of a row (VRST through
the sink sample, 44 e, and VREF at the density of
its pin, 23 e), and 279 e is the pixel's own. The integrator's term
holds its copy in the sink sample, which partly cancels its read. The model's
terms come from .noise runs of each block in the state that a read or a
sample sees.

![noise by term](datasheet/noise_terms.png)

### 8.5 Wake-up

![wake-up](datasheet/wakeup.png)

### 8.6 One cycle at typical

![channel at typ](datasheet/channel_typ.png)

### 8.7 Photon transfer and linearity of every code

The model fitted at typ in the same run reads synthetic 256 x 256 frames
with Poisson signal and a fixed seed. Its read-noise floor is 3.18 mV at
ts_code 7.

![photon transfer](datasheet/model_photon_transfer.png)
![linearity](datasheet/model_linearity.png)

## 9 Model

The model bench fits the model's parameters at typ from block simulations,
and runs the channel on transistors at the same corner. Its figures are
listed below, tagged model except transistor_charge_gain and
transistor_charge_gain_range2 (extracted).

| figure | value | unit |
|---|---|---|
| model_charge_gain | 19.839 |  |
| transistor_charge_gain | 20.328 |  |
| gain_error | -2.4054 | % |
| model_charge_gain_small | 20.6 |  |
| model_gm | 30.441 | uS |
| model_gm_op | 30.694 | uS |
| model_gm_slope | 0.57168 | %/mV |
| model_g | 34.071 | uS |
| model_g_held | 38.51 | uS |
| model_g_read | 33.393 | uS |
| model_i_pixel | 2.9359 | uA |
| model_gm_o | 0.46011 | mS |
| model_k | 4.4289 | kOhm |
| model_dc_gain | 88.63 | dB |
| model_e_a | 0.14282 | % |
| model_e_settle | 3.2859 | % |
| model_e_column | 0.13767 | % |
| model_c_f | 319.92 | fF |
| model_c_f_total | 336.91 | fF |
| model_c_par | 239.98 | fF |
| model_c_col | 12.34 | pF |
| model_c_load | 11.335 | pF |
| model_i_sink | 3.012 | uA |
| model_gm_sink | 13.412 | uS |
| model_hold_transfer | 1 |  |
| model_share | 0.017034 |  |
| model_c_reset | 1337.8 | fF |
| model_amp_corner | 3.1623 | MHz |
| model_offset_mean | 10.181 | mV |
| model_offset_sigma | 0.10332 | mV |
| model_noise_pixel | 187.68 | e rms |
| model_noise_sink_running | 136.56 | e rms |
| model_noise_sink_sample | 136.98 | e rms |
| model_noise_column_reset | 26.771 | e rms |
| model_noise_integrator | 146.3 | e rms |
| model_noise_hold | 15.818 | e rms |
| model_noise_read | 232.1 | e rms |
| model_noise_amplifier | 147.15 | e rms |
| model_noise_total | 308.23 | e rms |
| model_charge_gain_range2 | 18.34 |  |
| transistor_charge_gain_range2 | 19.025 |  |
| gain_error_range2 | -3.6034 | % |
| model_charge_gain_small_range2 | 21.519 |  |
| model_k_range2 | 2.9846 | kOhm |
| model_e_a_range2 | 0.035704 | % |
| model_e_settle_range2 | 3.399 | % |
| model_c_f_range2 | 1279.7 | fF |
| model_c_f_total_range2 | 1330.9 | fF |
| model_c_reset_range2 | 2661.1 | fF |
| model_amp_corner_range2 | 6.3096 | MHz |
| model_noise_pixel_range2 | 187.68 | e rms |
| model_noise_sink_running_range2 | 136.56 | e rms |
| model_noise_sink_sample_range2 | 136.98 | e rms |
| model_noise_column_reset_range2 | 37.757 | e rms |
| model_noise_integrator_range2 | 142.43 | e rms |
| model_noise_hold_range2 | 60.57 | e rms |
| model_noise_read_range2 | 232.1 | e rms |
| model_noise_amplifier_range2 | 154.77 | e rms |
| model_noise_total_range2 | 313.08 | e rms |

The gain and full scale of each ts_code follow. A full scale above 100,000
electrons lies outside the specified input range and is the model's
extrapolation of the pixel.

```
ts_code  t_s_us  charge_gain  full_scale_e
      0   0.125        2.575       1353781
      1   0.250        5.150        479716
      2   0.375        7.725        295370
      3   0.500       10.300        214327
      4   0.625       12.875        168357
      5   0.750       15.450        138677
      6   0.875       18.025        117913
      7   1.000       20.600        102566
      8   1.125       23.175         90758
      9   1.250       25.750         81391
     10   1.375       28.325         73778
     11   1.500       30.900         67468
     12   1.625       33.475         62153
     13   1.750       36.050         57615
     14   1.875       38.625         53694
     15   2.000       41.200         50274
```

The model's noise terms at ts_code 7 are listed below.

| term | e rms |
|---|---|
| pixel_e | 187.7 |
| sink_running_e | 136.6 |
| sink_sample_e | 137.0 |
| column_reset_e | 26.8 |
| integrator_e | 146.3 |
| hold_e | 15.8 |
