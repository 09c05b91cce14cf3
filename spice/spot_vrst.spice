* ============================================================================
* spot_vrst.spice: reset-level servo holding the pixel's transconductance
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_vrst IREF_RST VREF VRST FAST VDD VSS

* ---------------------------------------------------------------- replica pixels
* Copies of spot_pixel's AMP and READ in parallel, READ fully on as under a
* selected row, each copy at the pixel's current: 32 in A and 4 in B. A sits
* at the column's level and sets VRR, which the output stage copies onto
* VRST; its size keeps its flicker off the line. B shares its gate, sits DV
* lower and carries DI more. The gm loop moves the current of both until the
* source transconductance between them is DI / DV, which holds the gain over
* process and temperature where a fixed current would not.
XRAMP   VDD   VRR   RMID  VSS  sg13_hv_nmos w=640u  l=5u    ng=64 as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRREAD  RMID  VDD   RCOL  VSS  sg13_hv_nmos w=64u   l=2u    ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
XBAMP   VDD   VRR   BMID  VSS  sg13_hv_nmos w=80u   l=5u    ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XBREAD  BMID  VDD   BCOL  VSS  sg13_hv_nmos w=8u    l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* ---------------------------------------------------------------- unit mirror
* IREF_RST into two units, 1 uA each, 256 um2 against flicker and mismatch
XREF1   IREF_RST IREF_RST VSS VSS sg13_hv_nmos w=8u  l=32u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XREF2   IREF_RST IREF_RST VSS VSS sg13_hv_nmos w=8u  l=32u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* DI, eight units for the four copies of B. The gain goes nearly as DI / DV, so
* it trims by the count of units here or, finely, by the length of XRT.
XDI1    BCOL  IREF_RST VSS VSS sg13_hv_nmos w=32u   l=32u   ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XDI2    BCOL  IREF_RST VSS VSS sg13_hv_nmos w=32u   l=32u   ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 1 uA into the PMOS bias diode
XPBN    PB    IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB     PB    PB    VDD   VDD  sg13_hv_pmos w=2u    l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- tracking sinks
* Near 3 uA for each copy of the pixel at typical, W/L of 2 a copy. XTRA is
* eight times XTRB at the same length, so that their ratio holds. Both stay
* saturated, 0.19 V of saturation voltage against 0.56 to 0.6 V across them.
XTRA    RCOL  VX    VSS   VSS  sg13_hv_nmos w=1024u l=16u   ng=128 as=197p ad=194.6p ps=1089.24u pd=1072.64u
XTRB    BCOL  VX    VSS   VSS  sg13_hv_nmos w=128u  l=16u   ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* ---------------------------------------------------------------- tap, DV near VREF / 14
* 1.38 MOhm from VREF in units near 107 kOhm at typical, whose ratio holds
* over the corners; XRT is trimmed to centre G_i at 20 on the drawn core at
* typical
XRT     VREF  TAP   VSS  rhigh w=1u l=66u
XRB1    TAP   T1    VSS  rhigh w=1u l=72u
XRB2    T1    T2    VSS  rhigh w=1u l=72u
XRB3    T2    T3    VSS  rhigh w=1u l=72u
XRB4    T3    T4    VSS  rhigh w=1u l=72u
XRB5    T4    T5    VSS  rhigh w=1u l=72u
XRB6    T5    T6    VSS  rhigh w=1u l=72u
XRB7    T6    T7    VSS  rhigh w=1u l=72u
XRB8    T7    T8    VSS  rhigh w=1u l=72u
XRB9    T8    T9    VSS  rhigh w=1u l=72u
XRB10   T9    T10   VSS  rhigh w=1u l=72u
XRB11   T10   T11   VSS  rhigh w=1u l=72u
XRB12   T11   VSS   VSS  rhigh w=1u l=72u

* ---------------------------------------------------------------- gm loop, slow transconductor
* Two pairs on one cascoded mirror: VX rises while RCOL - BCOL exceeds
* VREF - TAP. Comparing the two differences keeps VRST out of this loop. The
* gm loop only follows temperature, so tails near 0.1 nA on the 320 pF of VX
* (XCX, XCXM and the tracking sinks' gates) put its crossover near 0.1 Hz,
* where the frame difference takes out its noise. The cascodes hold the two
* drains of the mirror at one level, which keeps this amplifier's offset
* within tens of uV of the start-up one's (16 uV at typical). XCXM is a PMOS
* in accumulation, its well at VSS.
XSN     SB    IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP     SB    SB    VDD   VDD  sg13_hv_pmos w=64u   l=1u    ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XST1    SS1   SB    VDD   VDD  sg13_hv_pmos w=1u    l=96u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XST2    SS2   SB    VDD   VDD  sg13_hv_pmos w=1u    l=96u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA     SD    RCOL  SS1   VDD  sg13_hv_pmos w=8u    l=16u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSB     VX    BCOL  SS1   VDD  sg13_hv_pmos w=8u    l=16u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSC     VX    VREF  SS2   VDD  sg13_hv_pmos w=8u    l=16u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSD     SD    TAP   SS2   VDD  sg13_hv_pmos w=8u    l=16u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSL     SM    SM    VSS   VSS  sg13_hv_nmos w=4u    l=64u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSO     SO    SM    VSS   VSS  sg13_hv_nmos w=4u    l=64u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSLC    SD    SD    SM    VSS  sg13_hv_nmos w=4u    l=64u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSOC    VX    SD    SO    VSS  sg13_hv_nmos w=4u    l=64u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* While FAST is high a copy of the mirror at 96 times its W/L (86 times the
* current at typical) holds SD and SM at their levels, which the tails alone
* would take tens of ms to reach.
XSTP    SDP   SB    VDD   VDD  sg13_hv_pmos w=16u   l=16u   ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XSLCP   SDP   SDP   SMP   VSS  sg13_hv_nmos w=96u   l=16u   ng=4 as=25.44p ad=18.24p ps=146.12u pd=97.52u
XSLP    SMP   SMP   VSS   VSS  sg13_hv_nmos w=96u   l=16u   ng=4 as=25.44p ad=18.24p ps=146.12u pd=97.52u
XPSD    SD    FAST  SDP   VSS  sg13_hv_nmos w=0.5u  l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSM    SM    FAST  SMP   VSS  sg13_hv_nmos w=0.5u  l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCX     VX    VSS   cap_cmim w=326u l=326u
XCXM    VSS   VX    VSS   VSS  sg13_hv_pmos w=200u  l=200u  ng=8 as=45.5p ad=38p ps=253.64u pd=203.04u

* ---------------------------------------------------------------- gm loop, start-up transconductor
* Pairs on the same inputs at 1 uA tails settle the gm loop within 2 ms while
* FAST is high. XFS joins VF to VX; once FAST falls VF is left on its own node,
* 60 mV under VX at typical, and the slow transconductor holds VX. The loads
* are sized to put GD near VX.
XGT1    GS1   PB    VDD   VDD  sg13_hv_pmos w=32u   l=64u   ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XGT2    GS2   PB    VDD   VDD  sg13_hv_pmos w=32u   l=64u   ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XGA     GD    RCOL  GS1   VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XGB     VF    BCOL  GS1   VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XGC     VF    VREF  GS2   VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XGD     GD    TAP   GS2   VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XGL     GD    GD    VSS   VSS  sg13_hv_nmos w=112u  l=256u  ng=1 as=38.08p ad=38.08p ps=224.68u pd=224.68u
XGO     VF    GD    VSS   VSS  sg13_hv_nmos w=112u  l=256u  ng=1 as=38.08p ad=38.08p ps=224.68u pd=224.68u
XFS     VF    FAST  VX    VSS  sg13_hv_nmos w=0.5u  l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------- VRST amplifier
* 1 uA tail; VREF on the diode side so that O1 falls as RCOL rises
XTAIL   TAIL  PB    VDD   VDD  sg13_hv_pmos w=2u    l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pair of 1600 um2 and loads of 2048 um2 against flicker at the replica's
* column level
XINP    D1    VREF  TAIL  VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XINM    O1    RCOL  TAIL  VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XLD     D1    D1    VSS   VSS  sg13_hv_nmos w=32u   l=64u   ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XLO     O1    D1    VSS   VSS  sg13_hv_nmos w=32u   l=64u   ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
* 160 pF integrates the DC error; the loop crosses over near 5 kHz
XCZ     O1    VSS   cap_cmim w=326u l=326u

* ---------------------------------------------------------------- output stage
* Two PMOS followers in their own wells on O1, each under a source from PB at
* one current density. XFOR drives VRR, inside the loop, and XFOL the line,
* outside it. The line's charge never reaches the integrator, so a history of
* bright rows leaves no shift behind, and XFOL's 7 mS returns a row's charge
* with a time constant near 5 us. Noise on PB moves both alike and the loop
* takes it out.
XSRR    VRR   PB    VDD   VDD  sg13_hv_pmos w=600u  l=4u    ng=12 as=129p ad=114p ps=705.16u pd=604.56u
XFOR    VSS   O1    VRR   VRR  sg13_hv_pmos w=1600u l=1u    ng=32 as=319p ad=304p ps=1712.76u pd=1612.16u
XSRC    VRST  PB    VDD   VDD  sg13_hv_pmos w=1200u l=4u    ng=24 as=243p ad=228p ps=1309.72u pd=1209.12u
XFOL    VSS   O1    VRST  VRST sg13_hv_pmos w=3200u l=1u    ng=64 as=623p ad=608p ps=3324.92u pd=3224.32u

* ---------------------------------------------------------------- clamp
* K1 sits one body-affected NMOS threshold below VDD, as the highest level that
* RESET can pass; the clamp device takes the output stage's current once VRST
* comes within a PMOS overdrive of it, which keeps RESET hard at slow and cold.
* With VREF at 1.2 V, VRST stops at 2.04 V at typical, 0.11 V under K1, where
* XCL carries half of the 0.51 mA of XSRC and XFOL the rest.
XCN     VDD   VDD   K1    VSS  sg13_hv_nmos w=1u    l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP     K1    K2    K2    VDD  sg13_hv_pmos w=1u    l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCS     K2    IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCL     VSS   K2    VRST  VDD  sg13_hv_pmos w=1440u l=1u    ng=72 as=279.6p ad=273.6p ps=1507.96u pd=1467.36u

.ends spot_vrst
