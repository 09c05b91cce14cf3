* ============================================================================
* spot_vrst.spice: reset-level servo holding the pixel's transconductance
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_vrst IREF_RST VREF VRST VDD VSS

* ---------------------------------------------------------------- replica pixels
* Each is four of spot_pixel's AMP and READ in parallel, READ fully on as
* under a selected row, so that each finger runs at the pixel's current and
* the flicker that reaches VRST is halved. A sits at the column's level and
* sets VRST. B shares its gate, sits DV lower and carries DI more. The gm
* loop moves the current of both until the source transconductance between
* them is DI / DV, which holds the gain over process and temperature where a
* fixed current would not.
XRAMP   VDD   VRST  RMID  VSS  sg13_hv_nmos w=80u   l=5u    ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XRREAD  RMID  VDD   RCOL  VSS  sg13_hv_nmos w=8u    l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XBAMP   VDD   VRST  BMID  VSS  sg13_hv_nmos w=80u   l=5u    ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XBREAD  BMID  VDD   BCOL  VSS  sg13_hv_nmos w=8u    l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* ---------------------------------------------------------------- unit mirror
* IREF_RST into two units, 1 uA each, 256 um2 against flicker and mismatch
XREF1   IREF_RST IREF_RST VSS VSS sg13_hv_nmos w=8u  l=32u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XREF2   IREF_RST IREF_RST VSS VSS sg13_hv_nmos w=8u  l=32u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* DI, eight units for the four replicas. The gain goes nearly as DI / DV, so
* it trims by the count of units here or, finely, by the length of XRT.
XDI1    BCOL  IREF_RST VSS VSS sg13_hv_nmos w=32u   l=32u   ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XDI2    BCOL  IREF_RST VSS VSS sg13_hv_nmos w=32u   l=32u   ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 1 uA into the PMOS bias diode
XPBN    PB    IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB     PB    PB    VDD   VDD  sg13_hv_pmos w=2u    l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- tracking sinks
* equal currents under both replicas, 10 to 25 uA over the corners; W/L of
* 8 keeps them saturated at BCOL, 2048 um2 each because their mismatch adds to DI
XTRA    RCOL  VX    VSS   VSS  sg13_hv_nmos w=128u  l=16u   ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
XTRB    BCOL  VX    VSS   VSS  sg13_hv_nmos w=128u  l=16u   ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* ---------------------------------------------------------------- tap, DV near VREF / 14
* 1.3 MOhm from VREF in units of 100 kOhm, whose ratio holds over the corners;
* XRT is trimmed to centre G_i at 20 on the drawn core at typical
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

* ---------------------------------------------------------------- gm loop amplifier
* Two pairs on one mirror: VX rises while RCOL - BCOL exceeds VREF - TAP.
* Comparing the two differences keeps VRST out of this loop. Tails of 1 uA
* and 160 pF put its crossover near 1 kHz, a tenth of the VRST loop's, so that
* the VRST loop's margin can be read with this one closed. The tails are four
* times the reference so that the pairs' thermal noise, which reaches VRST
* within this loop's bandwidth, stays under their flicker.
* Each pair leans DV to one side, so each tail's noise reaches VX; 2048 um2
* against flicker, since this loop's noise moves VRST between two reads
XGT1    GS1   PB    VDD   VDD  sg13_hv_pmos w=32u   l=64u   ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XGT2    GS2   PB    VDD   VDD  sg13_hv_pmos w=32u   l=64u   ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
* pairs of 1600 um2 and long loads at the current density of XTRA, because
* this amplifier's offset and flicker add to DV directly
XGA     GD    RCOL  GS1   VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XGB     VX    BCOL  GS1   VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XGC     VX    VREF  GS2   VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XGD     GD    TAP   GS2   VDD  sg13_hv_pmos w=80u   l=20u   ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XGL     GD    GD    VSS   VSS  sg13_hv_nmos w=16u   l=256u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XGO     VX    GD    VSS   VSS  sg13_hv_nmos w=16u   l=256u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCX     VX    VSS   cap_cmim w=326u l=326u

* ---------------------------------------------------------------- VRST amplifier
* 1 uA tail; VREF on the diode side so that O1 falls as RCOL rises
XTAIL   TAIL  PB    VDD   VDD  sg13_hv_pmos w=2u    l=4u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pair of 400 um2 and loads of 512 um2 against flicker at the replica's
* column level
XINP    D1    VREF  TAIL  VDD  sg13_hv_pmos w=40u   l=10u   ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XINM    O1    RCOL  TAIL  VDD  sg13_hv_pmos w=40u   l=10u   ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XLD     D1    D1    VSS   VSS  sg13_hv_nmos w=16u   l=32u   ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XLO     O1    D1    VSS   VSS  sg13_hv_nmos w=16u   l=32u   ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 2 MOhm and 40 pF: an integrator for the DC error, with its zero near 2 kHz,
* well under the 10 to 23 kHz crossover, above which the line's pole sets the
* slope
XRZ     O1    CZ    VSS  rhigh w=0.5u l=680u
XCZ     CZ    VSS   cap_cmim w=163u l=163u

* ---------------------------------------------------------------- output stage
* About 37 uA from VDD into the line, and a PMOS follower in its own well that
* sinks what the line does not take. The follower's 0.25 mS and the line's
* 33 nF put the loop's second pole near 1.2 kHz.
XSRC    VRST  PB    VDD   VDD  sg13_hv_pmos w=80u   l=4u    ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
XFOL    VSS   O1    VRST  VRST sg13_hv_pmos w=40u   l=1u    ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* ---------------------------------------------------------------- clamp
* K1 sits one body-affected NMOS threshold below VDD, as the highest level that
* RESET can pass; the clamp device takes the output stage's current once VRST
* comes within a PMOS overdrive of it, which keeps RESET hard at slow and cold.
* XCL is four times wider than for the 10 uA of an amplifier alone, because it
* must take the current of XSRC at the same level.
XCN     VDD   VDD   K1    VSS  sg13_hv_nmos w=1u    l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP     K1    K2    K2    VDD  sg13_hv_pmos w=1u    l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCS     K2    IREF_RST VSS VSS sg13_hv_nmos w=2u    l=8u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCL     VSS   K2    VRST  VDD  sg13_hv_pmos w=80u   l=1u    ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u

.ends spot_vrst
