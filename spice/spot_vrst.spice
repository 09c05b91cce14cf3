* ============================================================================
* spot_vrst.spice: reset-level servo for the pixel array
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_vrst IREF_RST VREF VRST VDD VSS

* ---------------------------------------------------------------- replica pixel
* Same AMP and READ as spot_pixel, READ fully on as under a selected row
XRAMP   VDD   VRST  RMID  VSS  sg13_hv_nmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRREAD  RMID  VDD   RCOL  VSS  sg13_hv_nmos w=1u    l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- current references
* IREF_RST into two unit devices; the replica sink is three units, 3 uA
XREF1   IREF_RST IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XREF2   IREF_RST IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSNK1   RCOL  IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSNK2   RCOL  IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSNK3   RCOL  IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 uA into the amplifier's PMOS bias diode
XPBN    PB    IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB     PB    PB    VDD   VDD  sg13_hv_pmos w=2u    l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- error amplifier
* 10 uA tail; VREF on the diode side so that VRST falls as RCOL rises
XTAIL   TAIL  PB    VDD   VDD  sg13_hv_pmos w=20u   l=4u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XINP    D1    VREF  TAIL  VDD  sg13_hv_pmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XINM    VRST  RCOL  TAIL  VDD  sg13_hv_pmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XLD     D1    D1    VSS   VSS  sg13_hv_nmos w=4u    l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLO     VRST  D1    VSS   VSS  sg13_hv_nmos w=4u    l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- clamp
* K1 sits one body-affected NMOS threshold below VDD, as the highest level that
* RESET can pass; the clamp device sinks the amplifier's current once VRST
* comes within a PMOS overdrive of it, which keeps RESET hard at slow and cold.
XCN     VDD   VDD   K1    VSS  sg13_hv_nmos w=1u    l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP     K1    K2    K2    VDD  sg13_hv_pmos w=1u    l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCS     K2    IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCL     VSS   K2    VRST  VDD  sg13_hv_pmos w=20u   l=1u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends spot_vrst
