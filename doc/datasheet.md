# spot-readout datasheet

Written by `make datasheet` (spot/datasheet.py) from the sign-off run of commit 6a0c878 on 2026-12-23; edit the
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
window T_S of (ts_code + 1) ticks of 125 ns. A buffer copies the integrator's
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
 clk, rst_n, start, ts_code --> spot_seq --> spot_lvlshift --> PD, EN, IRST, SMP, ACQ, SHR, SHS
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
| VREF | analog in | 0.6 V | integrator and hold reference |
| VRST | analog in | 3.3 V | reset level from spot_vrst, shared by the array |
| IREF | current in | 2 uA | bias reference of spot_bias, one a column |
| PD_LV, EN_LV, IRST_LV, SMP_LV, ACQ_LV, SHR_LV, SHS_LV | digital in | 1.2 V | sequencer outputs, level-shifted inside the column |
| VDD, VDDLV, VSS | supply | 3.3 V, 1.2 V, 0 V | analog supply, logic supply, ground |
| IREF_RST | current in | 2 uA | spot_vrst reference, one an array |
| clk | digital in | 1.2 V | sequencer clock, 8 MHz (125 ns tick) |
| rst_n | digital in | 1.2 V | sequencer reset, active low |
| start | digital in | 1.2 V | starts a read, two a row, taken only in sleep |
| ts_code[3:0] | digital in | 1.2 V | read window (ts_code + 1) x 125 ns, latched at start |
| valid | digital out | 1.2 V | OUTR and OUTS hold a row |
| pd, en, irst, smp, acq, shr, shs | digital out | 1.2 V | to the column's *_LV pins |
| rst, sel | digital out | 1.2 V | to the row drivers of RST and SEL |

## 4 Sequencer timing

spot_seq counts 125 ns ticks of clk. A start that arrives in sleep begins a
wake of 16 ticks and a read, and a start at any other time is ignored. The
first start of a cycle latches ts_code and gives the reset-level read, and
the second gives the signal read with the same T_S. The table below gives
each line's ticks, counted from the start of its phase.

| phase | ticks | lines asserted |
|---|---|---|
| wake, first start | 0 to 15 | PD low; SMP 0 to 12; SEL and EN 3 to 13; RST 4 to 11 |
| wake, second start | 0 to 15 | PD low; SEL and EN 3 to 13 |
| read window | 0 to T_S - 1 | SEL and EN; IRST open from here to the end of the read |
| hold | T_S to T_S + 11 | SHR after the first start, SHS after the second |
| power-down | T_S + 13 | PD and IRST asserted, one tick after the hold opens |

ACQ is asserted with SMP only in the first wake after rst_n, and the later
wakes update the sink gate by charge sharing. VALID rises as SHS opens at
the end of the signal read, and stays high until the next accepted start.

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
names, from the sign-off run of commit 6a0c878 on 2026-12-23. The margin is the distance of the worst
figure inside its limit, negative where the limit is missed.

| row (unit) | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | margin | status | tag |
|---|---|---|---|---|---|---|---|---|---|
| function_typ (V) | 0.85 to 1.15 | 0.998 |  |  |  |  | 0.148 | met | extracted |
| function_corners (V) | 0.6 to 1.5 | 0.998 | 0.924 | 0.931 | 1.070 | 1.093 | 0.324 | met | extracted |
| gain_typ (-) | 17 to 23 | 19.92 |  |  |  |  | 2.919 | met | extracted |
| gain_corners (-) | 14 to 26 | 19.92 | 20.25 | 20.41 | 19.27 | 19.70 | 5.272 | met | extracted |
| inl (%) | at most 2 | 0.377 | 0.313 | 0.160 | 0.670 | 0.638 | 1.330 | met | extracted |
| noise (e rms) | at most 300 | 356.1 |  |  |  |  | -56.10 | not met, pending | extracted |
| wakeup (us) | at most 2 | 0.074 | 0.079 | 0.074 | 0.214 | 0.069 | 1.786 | met | extracted |
| current (uA) | at most 30 | 25.82 |  |  |  |  | 4.176 | met | extracted |
| offset (mV) | at most 10 | 3.315 |  |  |  |  | 6.685 | met | extracted |
| phase_margin (deg) | at least 60 | 72.92 | 74.50 | 76.86 | 67.65 | 71.40 | 7.647 | met | extracted |
| swing (V) | at least 0 |  | 0.247 |  |  |  | 0.247 | met | extracted |
| leakage (nA) | at most 1 | 0.002 | 0.002 | 0.002 | 0.0021 | 0.0021 | 0.998 | met | schematic |
| startup (us) | at most 2 | 1.771 | 1.793 | 1.768 | 1.773 | 1.776 | 0.207 | met | extracted |
| model_agreement (%) | at most 3 | 0.0077 |  |  |  |  | 2.992 | met | model |
| logic_bench (-) | at most 0 | 0 |  |  |  |  | 0 | met | RTL |
| logic_reset (-) | at most 0 | 0 |  |  |  |  | 0 | met | RTL |
| flow_setup (ns) | at least 0 | 81.96 |  |  |  |  | 81.96 | met | routed |
| flow_hold (ns) | at least 0 | 0.130 |  |  |  |  | 0.130 | met | routed |
| flow_route (-) | at most 0 | 0 |  |  |  |  | 0 | met | routed |

The stretch rows are printed and gate nothing.

| row (unit) | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | margin | status | tag |
|---|---|---|---|---|---|---|---|---|---|
| noise_stretch (e rms) | at most 200 | 356.1 |  |  |  |  | -156.1 | not met | extracted |
| gain_stretch (-) | 17 to 23 | 19.92 | 20.25 | 20.41 | 19.27 | 19.70 | 2.272 | met | extracted |

The project's own rows hold the blocks' loops, start-up and timing.

| row (unit) | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | margin | status | tag |
|---|---|---|---|---|---|---|---|---|---|
| overrange_recovery (%) | at most 1 | 0.065 | 0.200 | 0.121 | 0.590 | 0.621 | 0.379 | met | extracted |
| sink_acquire (us) | at most 1.5 | 0.322 | 0.428 | 0.487 | 0.235 | 0.238 | 1.013 | met | extracted |
| sink_loop (%) | at most 8.8 | 0.0021 | 0.033 | 0 | 0.348 | 0.0034 | 8.452 | met | extracted |
| sink_phase_margin (deg) | at least 60 | 77.77 | 81.03 | 81.70 | 71.97 | 73.69 | 11.97 | met | extracted |
| sink_headroom (%) | at most 5 | -0.107 | -0.534 | 1.743 | 0.408 | 0.274 | 3.257 | met | extracted |
| sink_share_drift (mV) | -0.08 to 0.08 | 0.029 | 0.0075 | -0.0036 | 0.053 | 0.051 | 0.027 | met | extracted |
| servo_phase_margin (deg) | at least 60 | 82.83 | 83.04 | 83.76 | 80.72 | 75.84 | 15.84 | met | schematic |
| servo_rows (mV) | at most 1 | 0.336 | 0.361 | 0.333 | 0.336 | 0.305 | 0.639 | met | schematic |
| servo_startup (ms) | at most 3.3 | 1.842 | 2.078 | 2.249 | 1.708 | 1.639 | 1.051 | met | schematic |
| row_line_skew (ns) | -5 to 5 | -0.081 | -0.302 | -0.290 | 0.024 | 0.044 | 4.698 | met | schematic |
| acq_first_wake (-) | at least 1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 0 | met | schematic |
| pd_after_hold (ns) | at least 100 | 122.6 | 122.3 | 121.6 | 123.1 | 122.6 | 21.60 | met | schematic |
| integrator_dc_gain (dB) | at least 70 | 83.08 | 82.04 | 81.29 | 84.23 | 82.93 | 11.29 | met | extracted |
| hold_settle (us) | at most 1.5 | 1.011 | 0.949 | 1.062 | 0.914 | 1.012 | 0.438 | met | extracted |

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
| current | average current per column over a 33 us row |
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
| overrange_recovery | full-scale double-sampled output right after a cycle at three times full scale, against the one before it |
| sink_acquire | held sink gate from 0 V to within 0.1% of its level by direct acquisition (ACQ high), first wake, inside the 13 ticks (1.625 us) that SMP is closed |
| sink_loop | overshoot of the auxiliary loop's step response; a second-order loop with 60 degrees of phase margin overshoots 8.8% |
| sink_phase_margin | phase margin of the sink's auxiliary loop by .ac, the lower of direct acquisition and a normal row's charge sharing |
| sink_headroom | drop of the sink's output current with the column 0.1 V below its reset level |
| sink_share_drift | move of the held sink gate in a normal row that has no error to correct, the share fraction's part taken out; the gate settles this over the share fraction (about 0.017) from its target, 4.7 mV at the limit, which the output's 3 uS turns into 14 nA, a sixth of the deliberate 85 nA excess and 0.04 V of reset-read residual at code 7 on 352 fF, as large as the row lines' width term in the swing budget |
| servo_phase_margin | phase margin of the reset-level servo's VRST loop on its 33 nF line, .ac with the loop opened at the amplifier's input |
| servo_rows | worst VRST error against the unloaded level once the line is periodic under a full-scale row reset every 33.3 us |
| servo_startup | VRST and the servo's gm loop within 1 mV of their levels after a 10 us supply ramp from 0 V, inside a tenth of a frame |
| row_line_skew | width of SEL at the far end of the row line against EN at the sink |
| acq_first_wake | ACQ asserted with SMP in the first wake A after reset and never again, 1 if so |
| pd_after_hold | PD asserted a tick after the reset-level hold opens |
| integrator_dc_gain | least open-loop gain of the integrator over OUT 0.5 to 2.2 V, so that the charge left on the column stays small |
| hold_settle | OUTS within 0.1 mV of its level after a full-scale read, inside the 12 ticks of settling |

The verdict of that run was SIGNOFF OPEN for the channel.
Rows that are not met stand in signoff/pending with their reasons.

## 7 Drawn blocks

The integrator and the sink are drawn from the kit's PCells (`make layout`),
and each is signed off on its own.

| block | size (um) | area (um2) | DRC | LVS | verdict |
|---|---|---|---|---|---|
| spot_integrator | 93.4 x 130.6 | 12,193 | pass | pass | PASS |
| spot_sink | 91.8 x 380.7 | 34,955 | pass | pass | PASS |

![spot_integrator](datasheet/layout_spot_integrator.png)
![spot_sink](datasheet/layout_spot_sink.png)

## 8 Characteristic curves

### 8.1 Charge gain over corners and temperature

The charge gain is judged at the five corners of the sign-off run. The typical
process is also run at 0 and 70 C by `make datasheet` on the same tree, where
it reads 19.84 at 0 C and 20.02 at 70 C.

![gain over temperature](datasheet/gain_temperature.png)

### 8.2 Integral nonlinearity

![inl](datasheet/inl.png)

### 8.3 Noise by term

The noise is an estimate from .noise in array operation, because ngspice has
no periodic noise analysis. It is not met at typical. The model's terms come
from .noise runs of each block in the state that a read or a sample sees.

![noise by term](datasheet/noise_terms.png)

### 8.4 Wake-up

![wake-up](datasheet/wakeup.png)

### 8.5 One cycle at typical

![channel at typ](datasheet/channel_typ.png)

### 8.6 Photon transfer and linearity of every code

The model fitted at typ in the same run reads synthetic 256 x 256 frames
with Poisson signal and a fixed seed. Its read-noise floor is 3.86 mV at
ts_code 7.

![photon transfer](datasheet/model_photon_transfer.png)
![linearity](datasheet/model_linearity.png)

## 9 Model

The model bench fits the model's parameters at typ from block simulations,
and runs the channel on transistors at the same corner. Its figures are
listed below, tagged model except transistor_charge_gain (extracted).

| figure | value | unit |
|---|---|---|
| model_charge_gain | 19.921 |  |
| transistor_charge_gain | 19.919 |  |
| gain_error | 0.007658 | % |
| model_charge_gain_small | 20.672 |  |
| model_gm | 30.772 | uS |
| model_gm_op | 31.029 | uS |
| model_gm_slope | 0.56285 | %/mV |
| model_g | 34.438 | uS |
| model_g_held | 38.93 | uS |
| model_g_read | 33.79 | uS |
| model_i_pixel | 2.9953 | uA |
| model_gm_o | 0.41616 | mS |
| model_k | 4.1625 | kOhm |
| model_dc_gain | 87.041 | dB |
| model_e_a | 0.17169 | % |
| model_e_settle | 4.5729 | % |
| model_e_column | 0.16447 | % |
| model_c_f | 319.92 | fF |
| model_c_f_total | 337.61 | fF |
| model_c_par | 240.27 | fF |
| model_c_col | 12.355 | pF |
| model_c_load | 11.335 | pF |
| model_i_sink | 3.0843 | uA |
| model_gm_sink | 8.0487 | uS |
| model_hold_transfer | 1.0001 |  |
| model_share | 0.01703 |  |
| model_c_reset | 1336.5 | fF |
| model_amp_corner | 3.9811 | MHz |
| model_offset_mean | 0.58933 | mV |
| model_offset_sigma | 3.5435 | mV |
| model_noise_pixel | 187.04 | e rms |
| model_noise_sink_running | 109.68 | e rms |
| model_noise_sink_sample | 238.87 | e rms |
| model_noise_column_reset | 26.477 | e rms |
| model_noise_integrator | 184.12 | e rms |
| model_noise_hold | 15.763 | e rms |
| model_noise_read | 216.83 | e rms |
| model_noise_amplifier | 184.8 | e rms |
| model_noise_total | 372.73 | e rms |

The gain and full scale of each ts_code follow. A full scale above 100,000
electrons lies outside the specified input range and is the model's
extrapolation of the pixel.

```
ts_code  t_s_us  charge_gain  full_scale_e
      0   0.125        2.584       1375351
      1   0.250        5.168        463547
      2   0.375        7.752        286871
      3   0.500       10.336        208523
      4   0.625       12.920        163943
      5   0.750       15.504        135113
      6   0.875       18.088        114924
      7   1.000       20.672         99992
      8   1.125       23.256         88498
      9   1.250       25.840         79377
     10   1.375       28.424         71961
     11   1.500       31.008         65813
     12   1.625       33.592         60633
     13   1.750       36.176         56210
     14   1.875       38.760         52388
     15   2.000       41.344         49054
```

The model's noise terms at ts_code 7 are listed below.

| term | e rms |
|---|---|
| pixel_e | 187.0 |
| sink_running_e | 109.7 |
| sink_sample_e | 238.9 |
| column_reset_e | 26.5 |
| integrator_e | 184.1 |
| hold_e | 15.8 |
