* ============================================================================
* spot_sink.spice: baseline sink copying a replica pixel at VRST
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_sink COL VDD VRST EN ENB SMP SMPB ACQ ACQB PD PDB VBN VSS

* ---------------------------------------------------------------- replica pixel
* Same AMP and READ as spot_pixel. READ is driven by PDB as the row line drives
* SEL, so the replica runs exactly while the channel is awake.
XRAMP   VDD   VRST  RMID  VSS  sg13_hv_nmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRREAD  RMID  PDB   RCOL  VSS  sg13_hv_nmos w=2u    l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- master
* The auxiliary amplifier drives the master's gate MG, not the held gate of
* the output. The enable device sits at the foot, below the resistor, so that
* switching the sink moves its source node and not COL; the master has the
* same device, always on while awake.
* weak inversion, 0.19 V above saturation at typ
XMASC   RCOL  VCAS  MD    VSS  sg13_hv_nmos w=40u   l=1u    ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 100 um2 against mismatch and flicker, W/L 16 for a low saturation voltage
XMAS    MD    MG    MS    VSS  sg13_hv_nmos w=40u   l=2.5u   ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* About 0.14 V at 3.2 uA, the most that COL = 0.5 V leaves at slow_hot
* (4.6 uA), where the output cascode keeps 59 mV of saturation and XOUT
* 93 mV, 3 UT, within 5% of its saturated current. rppd spreads 10% over
* process against 25% for rhigh and matches three times better for its
* area. Four pieces, interdigitated with the output's.
XRMAS1  MS    MR1   VSS  rppd  w=1u l=42.3u
XRMAS2  MR1   MR2   VSS  rppd  w=1u l=42.3u
XRMAS3  MR2   MR3   VSS  rppd  w=1u l=42.3u
XRMAS4  MR3   MF    VSS  rppd  w=1u l=42.3u
XMSW    MF    PDB   VSS   VSS  sg13_hv_nmos w=4u    l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- output, gated by EN
XOUTC   COL   VCAS  OD    VSS  sg13_hv_nmos w=40u   l=1u    ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XOUT    OD    GATE  OS    VSS  sg13_hv_nmos w=40u   l=2.5u   ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 1.7% less resistance than the master's: a deliberate excess near 85 nA
XROUT1  OS    OR1   VSS  rppd  w=1u l=41.6u
XROUT2  OR1   OR2   VSS  rppd  w=1u l=41.6u
XROUT3  OR2   OR3   VSS  rppd  w=1u l=41.6u
XROUT4  OR3   OF    VSS  rppd  w=1u l=41.6u
XOSW    OF    EN    VSS   VSS  sg13_hv_nmos w=4u    l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- cascode bias
* XCD runs in strong inversion at 1 uA, 0.23 V above the cascodes' VGS. Its
* overdrive grows at hot as the cascodes' saturation voltage does, so OD and
* MD stay near 0.3 V at every corner. 1 uA from VBN, off asleep.
XCBN    CBP   VBN   CBS   VSS  sg13_hv_nmos w=4u    l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCBSW   CBS   PDB   VSS   VSS  sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCBP    CBP   CBP   VDD   VDD  sg13_hv_pmos w=2u    l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBM    VCAS  CBP   VDD   VDD  sg13_hv_pmos w=2u    l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCD     VCAS  VCAS  CR    VSS  sg13_hv_nmos w=1u    l=4u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 80 mV on rppd in four upright pieces, the same kind as the degeneration
XRC1    CR    CR1   VSS  rppd  w=0.5u l=36.5u
XRC2    CR1   CR2   VSS  rppd  w=0.5u l=36.5u
XRC3    CR2   CR3   VSS  rppd  w=0.5u l=36.5u
XRC4    CR3   VSS   VSS  rppd  w=0.5u l=36.5u

* ---------------------------------------------------------------- sampled gate
* Normal rows: Cs follows MG while SMP is high and shares its charge with the
* held gate when SMP falls, so the gate moves by about 1.5% of its error in
* each row and the loop's sampled noise is averaged over many rows. With ACQ
* high (first wake after power-up) Cs, MG and the gate are joined and the
* loop acquires the gate directly.
* 10 pF in four plates of 30 x 55.5 um, under the kit's largest MIM and narrow
* enough for the column's pitch
XCG1    GATE  VSS  cap_cmim w=30u l=55.5u
XCG2    GATE  VSS  cap_cmim w=30u l=55.5u
XCG3    GATE  VSS  cap_cmim w=30u l=55.5u
XCG4    GATE  VSS  cap_cmim w=30u l=55.5u
XCS     SH    VSS  cap_cmim w=10u   l=10u
* compensation of the loop in normal rows, when MG carries no hold
XCM1    MG    VSS  cap_cmim w=30u l=42u
XCM2    MG    VSS  cap_cmim w=30u l=42u
* The gate sits 0.7 to 1.2 V from VSS, so NMOS switches suffice. SHB, the
* share switch's gate, is SMP inverted here with a slow rise, because SMPB
* from the level shifter leads SMP by a few nanoseconds and would join MG
* to the gate while the amplifier still drives it. XSHN has SH on its source,
* whose bar the layout takes out past the gate bar, clear of SHB.
XSAN    MG    SMP   SH    VSS  sg13_hv_nmos w=0.5u  l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSHN    GATE  SHB   SH    VSS  sg13_hv_nmos w=0.5u  l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-up into 25 fF, about 20 ns of delay
XSIP    SHB   SMP   VDD   VDD  sg13_hv_pmos w=0.5u  l=10u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSIN    SHB   SMP   VSS   VSS  sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCSHB   SHB   VSS  cap_cmim w=4u l=4u
XSQN    MG    ACQ   GATE  VSS  sg13_hv_nmos w=2u    l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSQP    MG    ACQB  GATE  VDD  sg13_hv_pmos w=2u    l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- auxiliary amplifier
* Runs only while SMP is high. XABN copies the VBN reference (2 uA), the tail
* is twenty times XABP. Input at RCOL, reference at COL, which the
* integrator holds at its own reset level while SMP is high.
XABN    ABN   VBN   VSS   VSS  sg13_hv_nmos w=8u    l=2u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XABEN   ABP   SMP   ABN   VSS  sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XABP    ABP   ABP   VDD   VDD  sg13_hv_pmos w=4u    l=4u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XABOFF  ABP   SMP   VDD   VDD  sg13_hv_pmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail, 8 uA in normal rows, where MG carries only Cs and XCM, and 40 uA
* with ACQ high, to acquire the 10 pF gate from 0 V within the first wake
XATAIL  ATAIL ABP   VDD   VDD  sg13_hv_pmos w=16u   l=4u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XATACQ  ATACQ ABP   VDD   VDD  sg13_hv_pmos w=64u   l=4u    ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XATSW   ATAIL ACQB  ATACQ VDD  sg13_hv_pmos w=8u    l=0.5u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* input pair, 400 um2 each for about 0.5 mV of offset, wide for gm
XAIP    AD1   RCOL  ATAIL VDD  sg13_hv_pmos w=400u  l=1u    ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XAIN    MG    COL   ATAIL VDD  sg13_hv_pmos w=400u  l=1u    ng=20 as=82p ad=76p ps=448.2u pd=407.6u
* mirror load, long for matching
XALD    AD1   AD1   VSS   VSS  sg13_hv_nmos w=10u   l=10u   ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XALO    MG    AD1   VSS   VSS  sg13_hv_nmos w=10u   l=10u   ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Turns the mirror off with the tail, so that MG keeps its level between
* rows instead of being pulled down; a normal row then starts near its target.
XADOFF  AD1   SMPB  VSS   VSS  sg13_hv_nmos w=0.5u  l=5u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends spot_sink
