range_ratio: charge gain of the second range over the first, integrator alone
* ============================================================================
* range_ratio.sp: charge gain of the two ranges on the integrator alone
* ============================================================================
.include ../spice/spot_bias.spice
.include ../spice/spot_integrator.spice

* ---------------------------------------------------------------- one copy a range
* Each copy has its own bias block and column, and takes its charge at the
* column's far end while awake with the reset open. Times in us:
*   0    reset closed
*   2.0  reset opens
*   3.0  charge in over 1 us, the same output step in both ranges
*   6.0  end
.param tr = 2n
.param hi = {vdd}
.param qin1 = 160f
.param qin2 = {4 * qin1}

.subckt range_copy INN OUT RNG_SRC RNGB_SRC IRST IRSTB VREF VDD VSS qin=160f
IREF    VSS   IREF  2u
RIREF   IREF  VSS   10Meg
XBIAS   IREF  VSS   VDD   VBP   VBPC  VBN   VBNC  VDD   VSS   spot_bias
RRNG    RNG_SRC  RNG   1k
RRNGB   RNGB_SRC RNGB  1k
XINT    INN   VREF  OUT   IRST  IRSTB VSS   VDD   RNG   RNGB  VBP   VBPC  VBN   VBNC  VDD VSS spot_integrator
* column: 3 pF of unselected pixels at INN, wire of 10 pF and 0.4 kOhm
XCOFF   INN   VSS   cparasitic c=3p
XW1     INN   COL1  Rparasitic r=100
XC1     COL1  VSS   cparasitic c=2.5p
XW2     COL1  COL2  Rparasitic r=100
XC2     COL2  VSS   cparasitic c=2.5p
XW3     COL2  COL3  Rparasitic r=100
XC3     COL3  VSS   cparasitic c=2.5p
XW4     COL3  COL4  Rparasitic r=100
XC4     COL4  VSS   cparasitic c=2.5p
* hold buffer input and wiring
XLOAD   OUT   VSS   cparasitic c=0.4p
VQ      COL4  QIN   0
IQ      QIN   VSS   pwl(0 0 3u 0 {3u+tr} {qin/1u} 4u {qin/1u} {4u+tr} 0)
.ends range_copy

* ---------------------------------------------------------------- supplies and references
VDD     vdd       0         {vdd}
VREFS   vref_src  0         0.6
RREF    vref_src  vref      1k
CREF    vref      0         100p
VHI     hi        0         {hi}
VLO     lo        0         0

* level-shifter outputs: 2 ns edges through 1 kOhm
VIRST   irst_src  0  pwl(0 {hi} 2.0u {hi} {2.0u+tr} 0)
VIRSTB  irstb_src 0  pwl(0 0 2.0u 0 {2.0u+tr} {hi})
RIRST   irst_src  irst   1k
RIRSTB  irstb_src irstb  1k

* ---------------------------------------------------------------- the two ranges
XONE    inn1  out1  lo  hi  irst irstb vref vdd 0 range_copy qin={qin1}
XTWO    inn2  out2  hi  lo  irst irstb vref vdd 0 range_copy qin={qin2}

.control
set num_threads=1
save v(out1) v(out2) i(v.xone.vq) i(v.xtwo.vq)
tran 2n 6u 0 5n

meas tran out1_before find v(out1) at=2.9u
meas tran out1_after  find v(out1) at=5.9u
meas tran out2_before find v(out2) at=2.9u
meas tran out2_after  find v(out2) at=5.9u

* gains in mV per fC of the charge that passed the source
meas tran q1 integ i(v.xone.vq) from=2.9u to=5.9u
meas tran q2 integ i(v.xtwo.vq) from=2.9u to=5.9u
let gain1_mv_fc = (out1_after - out1_before) / q1 * 1e-12
let gain2_mv_fc = (out2_after - out2_before) / q2 * 1e-12
let range2_ratio = gain2_mv_fc / gain1_mv_fc
print gain1_mv_fc gain2_mv_fc range2_ratio
.endc
.end
