model integrator_range2: the integrator's charge step in the second range
* ============================================================================
* model_integrator_range2.sp: charge step with the bank in C_F
* ============================================================================
* vrst and qin come from the model bench. RNG is tied high in this copy of
* the first range's deck, because range sources there moved its figures.
.include model_integrator_range2_values.spice
.include lib/column_load.spice

* ---------------------------------------------------------------- supplies and references
VDD     vdd       0  {vdd}
VREFS   vref_src  0  0.6
RREF    vref_src  vref 1k
CREF    vref      0  100p
IREF    0  iref   2u
RIREF   iref      0  10Meg
VVRST   vrst      0  {vrst}

* ---------------------------------------------------------------- controls, 2 ns edges through 1 kOhm
.param tr = 2n
VPD     pd_src    0  0
VPDB    pdb_src   0  {vdd}
VIRST   irst_src  0  pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
VIRSTB  irstb_src 0  pwl(0 0 1u 0 {1u+tr} {vdd})
* SHR closed 1.3 to 1.9 us, SHS closed 3.1 to 4.5 us, each after the charge
VSHR    shr_src   0  pwl(0 0 1.3u 0 {1.3u+tr} {vdd} 1.9u {vdd} {1.9u+tr} 0)
VSHRB   shrb_src  0  pwl(0 {vdd} 1.3u {vdd} {1.3u+tr} 0 1.9u 0 {1.9u+tr} {vdd})
VSHS    shs_src   0  pwl(0 0 3.1u 0 {3.1u+tr} {vdd} 4.5u {vdd} {4.5u+tr} 0)
VSHSB   shsb_src  0  pwl(0 {vdd} 3.1u {vdd} {3.1u+tr} 0 4.5u 0 {4.5u+tr} {vdd})
RPD     pd_src    pd    1k
RPDB    pdb_src   pdb   1k
RIRST   irst_src  irst  1k
RIRSTB  irstb_src irstb 1k
RSHR    shr_src   shr   1k
RSHRB   shrb_src  shrb  1k
RSHS    shs_src   shs   1k
RSHSB   shsb_src  shsb  1k

* ---------------------------------------------------------------- blocks
XBIAS   iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias
XINT    col vref out irst irstb pd pdb vdd 0 vbp vbpc vbn vbnc vdd 0 spot_integrator
XHOLD   out shr shrb shs shsb irst irstb vref vbp vbn outr outs vdd 0 spot_hold
XLOADR  outr 0 cap_cmim w=36.5u l=36.5u
XLOADS  outs 0 cap_cmim w=36.5u l=36.5u
XLOAD   far col vrst vdd 0 spot_column_load

* ---------------------------------------------------------------- charge in
* qin drawn from the far end over 1 us from 2 us, 10 ns edges, 10 GOhm
IIN     far 0 pwl(0 0 2u 0 2.01u {qin/1.01u} 3.01u {qin/1.01u} 3.02u 0)
RIN     far 0 10G

.param cf = {9*(4.815*4.815*cap_carea + 4*4.815*40e-18)}
.option rshunt=1e12
.tran 5n 9u 0 20n
.meas tran out_0    find v(out) at=1.85u
.meas tran outr_v   find v(outr) at=5u
.meas tran outs_v   find v(outs) at=5u
.meas tran far_0    find v(far) at=1.9u
.meas tran far_mid  find v(far) at=2.8u
.meas tran out_hold find v(out) at=4.5u
.meas tran out_end  find v(out) at=9u
.meas tran col_0    find v(col) at=1.9u
.meas tran col_hold find v(col) at=4.5u
.meas tran col_end  find v(col) at=9u
.meas tran c_f      param='cf'
.control
run
let gm_o = @n.xint.xinn.nsg13_hv_pmos[gm]
echo "gm_o_op = $&gm_o"
quit
.endc
.end
