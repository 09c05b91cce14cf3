# spot-readout

spot-readout is the column readout channel of a current-mediated active pixel
for an X-ray fluoroscopy imager, built at transistor level in IHP SG13G2 with
sg13_hv devices on 3.3 V (3.0 to 3.6 V, 0 to 70 C) and 1.2 V logic. The
selected pixel turns the voltage on its 1 pF detector node into a column
current. A baseline sink, copied from a replica pixel at the reset level,
removes the pixel's bias current, and a folded-cascode integrator collects the
rest on a 322 fF cap_cmim. Two switched holds keep the reset-level read and
the signal read, and the double-sampled output is V(OUTS) - V(OUTR). A servo
shared by the array sets the reset level VRST so that a replica pixel carries
3 uA, which holds the charge gain over process, supply and temperature. A
SystemVerilog sequencer, run in ngspice through d_cosim, drives the channel.

## 1 Block diagram

```
 detector (bench)      row lines RST, SEL (row drivers, 10 pF and 0.4 kOhm)
 1 pF + photocurrent     |
        |          +-----v------+  column: 999 off pixels, 10 pF, 0.4 kOhm
        +-- PIX ---| spot_pixel |-- COL ----------+----------------+
                   +------------+                 |                |
                                           +------+-----+   +------+----------+
                              VRST ------->| spot_sink  |   | spot_integrator |-- OUT --> spot_hold --> OUTR, OUTS
                                           | replica,   |   | C_F 322 fF, TG  |           (2 pF on each)
                                           | aux. amp   |   +--------+--------+
                                           +------------+            |
   clk, rst_n, start, ts_code --> spot_seq (d_cosim) --> sg13g2_buf_1 --> spot_lvlshift --> switches
   IREF --> spot_bias (VBP, VBPC, VBN, VBNC);  IREF_RST, VREF --> spot_vrst --> VRST (array-wide)
```

The blocks are listed below, one hand-written subcircuit a file.

| block | file | contents |
|---|---|---|
| spot_pixel | spice/spot_pixel.spice | AMP 20/5 um, READ 1/2 um in triode, RESET |
| spot_sink | spice/spot_sink.spice | replica pixel at VRST, auxiliary amplifier, degenerated master and output gated by EN at its foot, 5 pF sampled gate |
| spot_integrator | spice/spot_integrator.spice | PMOS-input folded cascode, C_F, transmission-gate reset, power-down |
| spot_hold | spice/spot_hold.spice | complementary-input unity-gain buffer, two transmission gates, two 1 pF holds |
| spot_bias | spice/spot_bias.spice | bias lines from IREF, power-down that keeps the lines charged |
| spot_lvlshift | spice/spot_lvlshift.spice | 1.2 V to 3.3 V shifter that powers up with PD asserted |
| spot_vrst | spice/spot_vrst.spice | reset-level servo with a clamp one body-affected threshold below VDD |
| spot_column | spice/spot_column.spice | sink, integrator, hold, bias and six level shifters (PD, EN, IRST, SMP, SHR, SHS) |
| spot_seq | rtl/spot_seq.sv | sequencer; spice/spot_logic.spice holds it with its bridges and buffers |

## 2 Results

The table below gives every row of the specification from
`signoff run signoff/spot.toml` that `.ci/run` made on a clean clone on
2026-12-22 (its report is `build/signoff/spot/report.json`). All figures are
schematic: no block is drawn yet, so nothing is extracted. The rows that are not met or
not built are in `signoff/pending` with their reasons.

| row | limit | figure | corner |
|---|---|---|---|
| function_typ, double-sampled output at 100,000 e | 0.85 to 1.15 V | 0.915 V | typ |
| function_corners | 0.6 to 1.5 V | 0.807 to 1.007 V | all |
| gain_typ, charge gain at 1 us | 17 to 23 | 18.39 | typ |
| gain_corners | 14 to 26 | 17.83 to 18.39 | all (schematic, not yet extracted) |
| inl | at most 2% | 0.26 to 0.29% | all |
| noise, estimate from .noise | at most 300 e | 297 e (the array figure is above 300 e) | typ |
| wakeup | at most 2 us | 0.89 to 1.36 us | all |
| current, per column over a 33.3 us row | at most 30 uA | 24.1 uA | typ |
| offset, sigma of 40 samples | at most 10 mV | 0.15 mV | typ |
| phase_margin | at least 60 deg | 76.3 to 78.7 deg | all |
| swing, 3 sigma of 30 samples | at least 0 V | -0.52 V, not met | slow_cold |
| leakage at 70 C | at most 1 nA | 0.0008 nA | all |
| startup, first wake after a supply ramp | at most 2 us | 1.64 to 1.77 us | all |
| model_agreement, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | |

The stretch rows are printed and gate nothing: the noise is above 200 e, and
the gain stays within 17 to 23 at every corner. The project's own rows
(sink, servo, sequencer timing, integrator gain, hold settling, overrange
recovery) are met in the same run. The five phases of one cycle at typ are
plotted in `doc/channel_typ.png`, which `make sim CORNER=typ` writes as
`build/sim/channel_typ.png`.

## 3 Set-up

On the chip machine, which carries ngspice with d_cosim, Icarus Verilog and
the IHP SG13G2 kit, these two commands install the Python packages, run the
whole channel through its five phases and run the tests:

```
python3 -m pip install numpy scipy matplotlib pytest gdstk
make sim test
```

`make sim CORNER=slow TEMP=0` runs the channel at another corner (typ, slow,
fast) and writes a PNG of the phases. `make tables` remakes the device tables,
and `python -m spot.size --gain 20 --ts 1u` prints the pixel sizes that the
netlists use.

## 4 Sign-off

The project needs the sign-off command `signoff`, which judges the benches in
`signoff/spot.toml` against the locked limits in `signoff/spot.limits.toml`.
Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`. CI (`.ci/run`)
runs the tests and `signoff run signoff/spot.toml` whole, and fails on FAIL or
ERROR.

## 5 Documents

The project's design review is `doc/design_review.rst`, and the design
failures met so far, with cause and fix, are in `doc/design_failures.rst`.
