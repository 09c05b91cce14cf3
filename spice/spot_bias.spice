* ============================================================================
* spot_bias.spice: bias lines from the reference current
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_bias IREF PD PDB VBP VBPC VBN VBNC VDD VSS

* ---------------------------------------------------------------- reference, always on
* VBN: sg13_hv_nmos w=8u l=2u carries 2 uA (IREF), gate at VBN, VDS = VGS
XREF    IREF  IREF  VSS   VSS   sg13_hv_nmos w=8u   l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* the VBN line taps the reference through about 1 kOhm
XRVBN   IREF  VBN   VSS   rppd w=0.5u l=2u
* 0.3 pF on each line holds it while asleep and filters it
XCBN    VBN   VSS   cap_cmim w=14u l=14u

* ---------------------------------------------------------------- VBP, 2 uA
* Each branch copies IREF one to one from VBN, or from VBP for VBNC.
* VBP: sg13_hv_pmos w=4u l=2u carries 2 uA, gate at VBP, source at VDD, VSD = VSG
XN1     D1    VBN   S1    VSS   sg13_hv_nmos w=8u   l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP1     D1    VBP   VDD   VDD   sg13_hv_pmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XCBP    VBP   VDD   cap_cmim w=14u l=14u

* ---------------------------------------------------------------- VBPC, 2 uA
* narrow diode: VBPC leaves 0.28 to 0.33 V across the integrator's PMOS
* sources at the three corners
XN2     D2    VBN   S2    VSS   sg13_hv_nmos w=8u   l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP2     D2    VBPC  VDD   VDD   sg13_hv_pmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XCBPC   VBPC  VDD   cap_cmim w=14u l=14u

* ---------------------------------------------------------------- VBNC, 2 uA
* narrow diode: VBNC leaves 0.15 to 0.19 V across the integrator's folding
* sinks, above their 0.1 V of degeneration. The source resistor is rppd like
* the degeneration, so the two move together over the corners.
XP3     D3    VBP   S3    VDD   sg13_hv_pmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XN3     D3    VBNC  R3    VSS   sg13_hv_nmos w=1u   l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XR31    R3    R31   VSS   rppd w=0.5u l=17u
XR32    R31   R32   VSS   rppd w=0.5u l=17u
XR33    R32   R33   VSS   rppd w=0.5u l=17u
XR34    R33   VSS   VSS   rppd w=0.5u l=17u
XCBNC   VBNC  VSS   cap_cmim w=14u l=14u

* ---------------------------------------------------------------- power-down switches
* Each branch is opened at its foot (or head) and each diode is split from its
* gate line, so the lines keep their charge on the capacitors while asleep.
* 1 um switches drop a few millivolts at 2 uA and inject little.
* The blocks' power-down edges still kick the lines by up to 60 mV (VBNC by
* 130 mV going to sleep); awake, the diodes restore them to 1 mV in 0.4 us.
XS1     S1    PDB   VSS   VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XD1     D1    PD    VBP   VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XS2     S2    PDB   VSS   VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XD2     D2    PD    VBPC  VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XS3     S3    PD    VDD   VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XD3     D3    PDB   VBNC  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends spot_bias
