# spot-readout

spot-readout is the column readout channel of a current-mediated active pixel
for an X-ray fluoroscopy imager, built at transistor level in IHP SG13G2 with
sg13_hv devices on 3.3 V (3.0 to 3.6 V, 0 to 70 C) and 1.2 V logic. The
selected pixel turns the voltage on its 1 pF detector node into a column
current. A cascoded baseline sink, copied from a replica pixel at the reset
level, removes the pixel's bias current, and a folded-cascode integrator
collects the rest on 320 fF of cap_cmim, nine unit capacitors, or in the
second gain range on 1.28 pF, where a bank of 27 more units joins them
behind a transmission gate and 400,000 electrons give 1.0 V. A buffer with
one PMOS input pair, driven through capacitive dividers that are set to VREF
while the integrator is in reset, copies OUT onto two switched holds, which
keep the reset-level read and the signal read. The double-sampled output is
V(OUTS) - V(OUTR). A servo shared by the array sets the reset level VRST so
that a replica pixel keeps a set transconductance, which holds the charge
gain over process, supply and temperature; its gm loop crosses over near
0.1 Hz, with a start-up mode on its FAST pin. The sink samples in the wake
of the signal read, which resets no row, and its sampled gate is updated by
charge sharing, with direct acquisition in the first wake after reset. A
SystemVerilog sequencer, run in ngspice through d_cosim, drives the channel
and latches the gain range with the read window at a cycle's first start.
The integrator and the sink are drawn.

## 1 Block diagram

```
 detector (bench)      row lines RST, SEL (row drivers, 10 pF and 0.4 kOhm)
 1 pF + photocurrent     |
        |          +-----v------+  column: 999 off pixels, 10 pF, 0.4 kOhm
        +-- PIX ---| spot_pixel |-- COL ----------+----------------+
                   +------------+                 |                |
                                           +------+-----+   +------+----------+
                              VRST ------->| spot_sink  |   | spot_integrator |-- OUT --> spot_hold --> OUTR, OUTS
                                           | replica,   |   | C_F 320 fF, TG  |           (2 pF on each)
                                           | aux. amp   |   +--------+--------+
                                           +------------+            |
   clk, rst_n, start, ts_code --> spot_seq (d_cosim) --> sg13g2_buf_1 --> spot_lvlshift --> switches
   IREF --> spot_bias (VBP, VBPC, VBN, VBNC);  IREF_RST, VREF --> spot_vrst --> VRST (array-wide)
```

The blocks are listed below, one hand-written subcircuit a file.

| block | file | contents |
|---|---|---|
| spot_pixel | spice/spot_pixel.spice | AMP 20/5 um, READ 2/2 um in triode, RESET |
| spot_sink | spice/spot_sink.spice | replica pixel at VRST, auxiliary amplifier, cascoded and degenerated master and output (output gated by EN at its foot), 10 pF held gate updated by charge sharing, direct acquisition on ACQ |
| spot_integrator | spice/spot_integrator.spice | PMOS-input folded cascode with degenerated folding sinks on a bias line of their own, C_F of nine unit cap_cmim in a ring of dummies, transmission-gate reset, power-down |
| spot_hold | spice/spot_hold.spice | unity-gain buffer with one PMOS input pair behind matched capacitive dividers, refreshed to VREF while IRST is closed and on OUT only while a hold is closed; two transmission gates, two 0.5 pF holds |
| spot_bias | spice/spot_bias.spice | bias lines from IREF, power-down that keeps the lines charged |
| spot_lvlshift | spice/spot_lvlshift.spice | 1.2 V to 3.3 V shifter that powers up with PD asserted |
| spot_vrst | spice/spot_vrst.spice | reset-level servo holding a replica's transconductance at DI/DV by a gm loop of about 0.1 nA tails (a faster copy while FAST is high), replica follower inside the loop and a matched follower into the 33 nF line, clamp one body-affected threshold below VDD |
| spot_column | spice/spot_column.spice | sink, integrator, hold, bias and seven level shifters (PD, EN, IRST, SMP, ACQ, SHR, SHS) |
| spot_seq | rtl/spot_seq.sv | sequencer; spice/spot_logic.spice holds it with its bridges and buffers |

## 2 Results

The table below gives every row of the specification from
`signoff run signoff/spot.toml` that `.ci/run` made on a clean clone of
commit 45e49f8 on 2026-12-24 (report `build/signoff/spot/report.json`), as
doc/datasheet.md gives it with the margins. The channel benches simulate the
drawn spot_integrator and spot_sink as their devices with the wiring
capacitance that Magic extracts from the layout (tagged extracted); the other
blocks are schematics. Every row of the specification is met. Two of the
project's own rows for the second range are not, and stand in
signoff/pending, so the run ends SIGNOFF OPEN. The judged benches take a
normal row after the first wake's cycle, whose sink acquires its gate
directly (design failures 2.21).

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | tag |
|---|---|---|---|---|---|---|---|
| function, output at 100,000 e (V) | 0.85 to 1.15 typ, 0.6 to 1.5 | 1.018 | 0.934 | 0.951 | 1.091 | 1.118 | extracted |
| charge gain at 1 us | 17 to 23 typ, 14 to 26 | 20.33 | 20.47 | 20.84 | 19.66 | 20.14 | extracted |
| inl (% of full scale) | at most 2 | 0.35 | 0.35 | 0.21 | 0.45 | 0.32 | extracted |
| noise, array operation, estimate from .noise (e rms) | at most 300 | 283.3 | | | | | extracted |
| wakeup (us) | at most 2 | 0.454 | 0.449 | 0.464 | 0.444 | 0.459 | extracted |
| current per column over a row, with a thousandth of the servo and row drivers that 1,000 columns share (uA) | at most 30 | 29.66 | | | | | extracted |
| offset, sigma of 40 samples (mV) | at most 10 | 0.468 | | | | | extracted |
| phase margin (deg) | at least 60 | 71.3 | 72.2 | 73.9 | 68.6 | 70.4 | extracted |
| swing, 3 sigma of 30 samples (V) | at least 0 | | 0.127 | | | | extracted |
| leakage at 70 C (nA) | at most 1 | 0.0020 | 0.0020 | 0.0020 | 0.0021 | 0.0021 | schematic |
| startup, first wake after a supply ramp (us) | at most 2 | 1.77 | 1.76 | 1.76 | 1.77 | 1.77 | extracted |
| model_agreement, model gain against the transistors (%) | at most 3 | -2.41 | | | | | model |
| logic_bench, mismatches against the reference model | 0 | 0 | | | | | RTL |
| logic_reset, outputs unknown after reset | 0 | 0 | | | | | RTL |
| flow, worst setup and hold slack over slow and fast, 5% derate (ns) | at least 0 | 82.36, 0.15 | | | | | routed |
| flow, router violations | 0 | 0 | | | | | routed |

The second gain range puts 1.28 pF in the feedback. Its own rows in the same
run are given below.

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| range2_ratio, gain against the first range, drawn integrator | 0.2475 to 0.2525 | 0.250 | 0.250 | 0.250 | 0.250 | 0.250 | met |
| range2_fullscale, output at 400,000 e (V) | 0.85 to 1.15 typ, 0.6 to 1.5 | 0.952 | 0.870 | 0.930 | 0.985 | 1.069 | met |
| range2_inl (% of full scale) | at most 2 | 1.84 | 1.82 | 1.13 | 2.47 | 1.68 | not met at fast_cold |
| range2_swing, 3 sigma of 30 samples (V) | at least 0 | | 0.159 | | | | met |
| model_agreement_range2 (%) | -3 to 3 | -3.60 | | | | | not met |
| noise_range2, printed (e rms) | stretch, 300 | 286.4 | | | | | met |

The second range's INL follows the pixel, which bends over the 64 mV that
400,000 electrons take off its gate (design failures 1.31). The model misses
the transistors there because it carries no offset of the normal row and
less compression than the pixel shows (design failures 2.22). A change of
gain leaves one frame whose reset reads and signal reads lie in different
ranges, and that frame must be discarded (datasheet section 4.2).

The noise estimate splits into the part common to a row, 49.65 e against the
project's row_noise limit of 50 e, and the pixel's own part. The same run
prints the estimate at the other corners, 264.8 to 312.2 e (above 300 e at
slow_hot and fast_hot, where the row is not judged). The stretch rows are
printed and gate nothing: the gain stays within 17 to 23 at every corner,
and the noise is above 200 e.

The project's other rows are met in the same run, among them the smear of
full-scale rows on the servo line (9.4 to 18.1 e against 30 e), the sink's
cascode margin (57.5 to 102.8 mV against 50 mV), the servo's phase margin
(86.4 to 87.5 deg), its error under a full-scale row every 33.3 us (0.42 to
0.45 mV) and its start-up (1.25 to 2.80 ms), the sink's acquisition and
loop, the sequencer's timing, ACQ and range line, the integrator's gain
(85.8 to 87.6 dB) and hold settling (0.95 to 1.28 us), and the overrange
recovery (at most 0.25%). The four planted faults of the channel (a short
pixel READ, ts_code reloaded at every start, a narrow pixel AMP, the range
bank's short swapped) are caught. Only the first wake after reset acquires
the sink gate directly, and after a supply ramp it can fall short. The
datasheet (section 4.1) gives the walk of the held gate over the first frame,
which must be discarded.

The drawn blocks are signed off on their own by `signoff/spot_integrator.toml`
and `signoff/spot_sink.toml`: zero DRC errors, an LVS match, and one row on
each block alone (the integrator's open-loop gain, the sink's headroom), from
the same CI run.

| block | size (um) | area (um2) | picture |
|---|---|---|---|
| spot_integrator | 97.5 x 239.4 | 23,334 | doc/datasheet/layout_spot_integrator.png |
| spot_sink | 91.8 x 386.7 | 35,506 | doc/datasheet/layout_spot_sink.png |

The datasheet, doc/datasheet.md, holds every row at each corner with its
margin, the pins, the sequencer's timing, the first frames after reset and
after a change of gain, the drawn blocks, the model's figures and the
characteristic curves (gain over corners and temperature, INL in both
ranges, noise by term, wake-up, one cycle at typ, the photon-transfer curve
and the layouts). `make datasheet` writes it from the last sign-off run, and
every figure in it names that run.

## 3 Set-up

On the chip machine, which carries ngspice with d_cosim, Icarus Verilog,
KLayout, Magic, netgen and the IHP SG13G2 kit, these two commands install the
Python packages, draw the core, run the whole channel through its five phases
and run the tests:

```
python3 -m pip install numpy scipy matplotlib pytest gdstk
make sim test
```

`make sim CORNER=slow TEMP=0` runs the channel at another corner (typ, slow,
fast) and writes a PNG of the phases. `make layout` draws spot_integrator and
spot_sink from the kit's PCells (spot/layout.py), extracts them and writes
the layout pictures. `make crossings` runs each
block's shortest bench at the crossings beyond the corners and writes
doc/crossings.rst. `make model` fits the Python model (spot/model.py) from
block simulations at typ, compares it with the transistors and writes the
full linearity at every ts_code and the photon-transfer curve of a synthetic
256 x 256 frame to build/model. `make logic` runs the sequencer's
self-checking testbench and its reset test in Icarus, and `make flow` takes
the sequencer through the kit's stock OpenROAD flow into build/flow.
`make datasheet` writes doc/datasheet.md and its curves from the last
`signoff run` of each configuration (it makes the runs that are missing, and
refuses a run of other sources), with two channel runs at typ at 0 and 70 C.
`make tables` remakes the device tables, and
`python -m spot.size --gain 20 --ts 1u` prints the pixel sizes that the
netlists use.

## 4 Sign-off

The project needs the sign-off command `signoff`, which judges the benches in
`signoff/spot.toml` against the locked limits in `signoff/spot.limits.toml`,
and the drawn blocks in `signoff/spot_integrator.toml` and
`signoff/spot_sink.toml`. Its last line decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. CI (`.ci/run`) runs the tests and `signoff run` whole on
every configuration, and fails on FAIL or ERROR.

## 5 Documents

The datasheet is `doc/datasheet.md`. The project's design review is
`doc/design_review.rst`, the design failures
met so far, with cause and fix, are in `doc/design_failures.rst`, the swing
row's contributors by block in `doc/swing_contributors.rst`, and the crossing
runs in `doc/crossings.rst`.
