* ============================================================================
* spot_hold.spice: double-sampling holds with unity-gain buffer
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_hold IN SHR SHRB SHS SHSB PD PDB VBP VBN OUTR OUTS VDD VSS

* ---------------------------------------------------------------- power-down switches
* about 15 mV across each at 12 uA
XHEAD   VDDH  PD    VDD   VDD   sg13_hv_pmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XFOOT   VSSH  PDB   VSS   VSS   sg13_hv_nmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---------------------------------------------------------------- local cascode bias, 0.5 uA each
* narrow and long diodes, so the sources below the cascodes keep 0.2 to 0.35 V
XBPD    VBPCH VBPCH VDDH  VDD   sg13_hv_pmos w=1u   l=12u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XBPS    VBPCH VBN   VSSH  VSS   sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XBNS    VBNCH VBP   VDDH  VDD   sg13_hv_pmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XBND    VBNCH VBNCH VSSH  VSS   sg13_hv_nmos w=1u   l=12u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------- complementary input pairs
* The PMOS pair covers the input up to about 1.9 V and the NMOS pair from
* about 1.0 V at slow_cold, 3.0 V; the output BUF is the inverting input.
* At either end of the range one pair works alone and must follow the
* integrator's ramp into both closed holds, then settle within 1.3 us. Tails
* of twice and one and a half times the reference (about 3.3 and 2.7 uA at
* typical) give it the slew and the gm to do so.
XPT     PTAIL VBP   VDDH  VDD   sg13_hv_pmos w=8u   l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNT     NTAIL VBN   VSSH  VSS   sg13_hv_nmos w=12u  l=2u   ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* Kept at 10 um: where a pair turns off, its gate capacitance on IN changes,
* and at twice this width that moved the integrator's ramp by more than 1%
* near 2.4 V at the 3.0 V crossings.
XPINA   FBA   IN    PTAIL PTAIL sg13_hv_pmos w=10u  l=1u   ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XPINB   FBB   BUF   PTAIL PTAIL sg13_hv_pmos w=10u  l=1u   ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XNINA   FTA   IN    NTAIL VSS   sg13_hv_nmos w=10u  l=1u   ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XNINB   FTB   BUF   NTAIL VSS   sg13_hv_nmos w=10u  l=1u   ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ---------------------------------------------------------------- folded cascode
* 3.7 uA sources, above the NMOS tail, so that the fully steered pair never
* starves its cascode
XPSA    FTA   VBP   VDDH  VDD   sg13_hv_pmos w=9u   l=2u   ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XPSB    FTB   VBP   VDDH  VDD   sg13_hv_pmos w=9u   l=2u   ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* cascodes saturated with about 0.15 V at these currents
XPCA    MIRH  VBPCH FTA   VDD   sg13_hv_pmos w=6u   l=1u   ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPCB    BUF   VBPCH FTB   VDD   sg13_hv_pmos w=6u   l=1u   ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNCA    MIRH  VBNCH FBA   VSS   sg13_hv_nmos w=12u  l=1u   ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNCB    BUF   VBNCH FBB   VSS   sg13_hv_nmos w=12u  l=1u   ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* mirror, long for its output resistance at about 4 uA
XNBA    FBA   MIRH  VSSH  VSS   sg13_hv_nmos w=12u  l=2u   ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XNBB    FBB   MIRH  VSSH  VSS   sg13_hv_nmos w=12u  l=2u   ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* ---------------------------------------------------------------- output compensation
* 0.34 pF keeps the buffer stable with both holds open, when nothing else
* loads BUF
XCC     BUF   VSS   cap_cmim w=15u l=15u

* ---------------------------------------------------------------- holds
* The two switches and capacitors are identical, so that their injection
* cancels in OUTS - OUTR. 1 um switches: about 2.5 kOhm, so 8 ns into the
* 3 pF of hold and load, and about 1 mV of injection.
XTNR    BUF   SHR   OUTR  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTPR    BUF   SHRB  OUTR  VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTNS    BUF   SHS   OUTS  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTPS    BUF   SHSB  OUTS  VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* 1 pF each
XCHR    OUTR  VSS   cap_cmim w=25.8u l=25.8u
XCHS    OUTS  VSS   cap_cmim w=25.8u l=25.8u

.ends spot_hold
