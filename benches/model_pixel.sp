model pixel: reset with SEL high, then full scale drawn from PIX in two steps
* ============================================================================
* model_pixel.sp: pixel read current against the detector charge
* ============================================================================
* vrst and qin, half the full-scale charge, come from the model bench
.include model_pixel_values.spice

* ---------------------------------------------------------------- supplies, VRST held, column at VREF
VDD     vdd      0  {vdd}
VVRST   vrst     0  {vrst}
VSEL    sel      0  {vdd}
VCOL    col      0  0.6

* ---------------------------------------------------------------- reset until 1 us, 10 ns edge through 1 kOhm
VRSTS   rst_src  0  pwl(0 {vdd} 1u {vdd} 1.01u 0)
RRST    rst_src  rst 1k

* ---------------------------------------------------------------- detector, qin at 2 us and at 3.5 us
CDET    pix      0  1p
RDET    pix      0  1e15
IPH     pix      0  pwl(0 0 2u 0 2.01u {qin/0.51u} 2.51u {qin/0.51u} 2.52u 0
+                        3.5u 0 3.51u {qin/0.51u} 4.01u {qin/0.51u} 4.02u 0)
XPIX    pix col vdd vrst rst sel 0 spot_pixel

.tran 5n 5u 0 10n
.meas tran i_reset  find i(vcol) at=1.9u
.meas tran i_half   find i(vcol) at=3.4u
.meas tran i_full   find i(vcol) at=4.9u
.meas tran v_reset  find v(pix)  at=1.9u
.meas tran v_half   find v(pix)  at=3.4u
.meas tran v_full   find v(pix)  at=4.9u
.end
