* ============================================================================
* spot_sink.spice: baseline sink copying a replica pixel at VRST
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_sink COL VDD VRST EN ENB SMP SMPB PD PDB VBN VSS

* ---------------------------------------------------------------- replica pixel
* Same AMP and READ as spot_pixel. READ is driven by PDB as the row line drives
* SEL, so the replica runs exactly while the channel is awake.
XRAMP   VDD   VRST  RMID  VSS  sg13_hv_nmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRREAD  RMID  PDB   RCOL  VSS  sg13_hv_nmos w=1u    l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- master
* No cascode fits above the 0.3 V degeneration drop at COL = 0.6 V, so the
* master and output rely on degeneration and a wide, short device that stays
* saturated down to COL = 0.5 V. The enable device sits at the foot, below the
* resistor, so that switching the sink moves its source node and not COL; the
* master has the same device, always on while awake.
* 50 um2 for matching against the output device, W/L 8 for a low saturation voltage
XMAS    RCOL  GATE  MS    VSS  sg13_hv_nmos w=20u   l=2.5u  ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* about 0.3 V at 3 uA: degeneration sets the sink noise and keeps headroom
XRMAS   MS    MF    VSS  rhigh w=0.5u l=34u
XMSW    MF    PDB   VSS   VSS  sg13_hv_nmos w=4u    l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- output, gated by EN
XOUT    COL   GATE  OS    VSS  sg13_hv_nmos w=20u   l=2.5u  ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 1.5% shorter than the master's resistor: a deliberate excess of about 45 nA
XROUT   OS    OF    VSS  rhigh w=0.5u l=33.5u
XOSW    OF    EN    VSS   VSS  sg13_hv_nmos w=4u    l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- sampled gate
* 5 pF keeps the sampled kT/C of the array case near 115 e
XCG     GATE  VSS  cap_cmim w=57.7u l=57.7u
XSN     AOUT  SMP   GATE  VSS  sg13_hv_nmos w=0.5u  l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP     AOUT  SMPB  GATE  VDD  sg13_hv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------- auxiliary amplifier
* Runs only while SMP is high. XABN copies the VBN reference (2 uA), the tail
* is twenty times XABP. Input at RCOL, reference at COL, which the
* integrator holds at its own reset level while SMP is high.
XABN    ABN   VBN   VSS   VSS  sg13_hv_nmos w=8u    l=2u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XABEN   ABP   SMP   ABN   VSS  sg13_hv_nmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XABP    ABP   ABP   VDD   VDD  sg13_hv_pmos w=4u    l=4u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XABOFF  ABP   SMP   VDD   VDD  sg13_hv_pmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail, 40 uA: acquires the 5 pF from 0 V within wake A
XATAIL  ATAIL ABP   VDD   VDD  sg13_hv_pmos w=80u   l=4u    ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
* input pair, 400 um2 each for about 0.5 mV of offset, wide for gm
XAIP    AD1   RCOL  ATAIL VDD  sg13_hv_pmos w=100u  l=4u    ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XAIN    AOUT  COL   ATAIL VDD  sg13_hv_pmos w=100u  l=4u    ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* mirror load, long for matching
XALD    AD1   AD1   VSS   VSS  sg13_hv_nmos w=10u   l=10u   ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XALO    AOUT  AD1   VSS   VSS  sg13_hv_nmos w=10u   l=10u   ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends spot_sink
