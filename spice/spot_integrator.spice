* ============================================================================
* spot_integrator.spice: folded-cascode charge integrator with reset
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_integrator INN VREF OUT IRST IRSTB PD PDB RNG RNGB VBP VBPC VBN VBNC VDD VSS

* ---------------------------------------------------------------- power-down switches
* The tail and the folding sinks are opened at their drains, so their sources
* and gates stay put and the bias lines see little of the edge; the output
* mirror, whose gate is its own node, is opened at its sources. A few
* millivolts across each at the branch currents.
XTSW    TAIL  PD    TAILD VDD   sg13_hv_pmos w=20u  l=0.5u ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
XSSWN   FOLDN PDB   SINKN VSS   sg13_hv_nmos w=20u  l=0.5u ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
XSSWP   FOLDP PDB   SINKP VSS   sg13_hv_nmos w=20u  l=0.5u ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
XHEAD   VDDI  PD    VDD   VDD   sg13_hv_pmos w=8u   l=0.5u ng=2  as=2.72p ad=1.52p ps=17.36u  pd=8.76u

* ---------------------------------------------------------------- input pair
* 44 uA tail, 22x the VBP reference
XTAIL   TAILD VBP   VDD   VDD   sg13_hv_pmos w=88u  l=2u   ng=8  as=20.02p ad=16.72p ps=113.64u pd=91.04u
* deep weak inversion for gm (0.47 mS at typical); 490 um2 each against
* flicker noise at a noise gain of 42. 34 um fingers are the longest that the
* latch-up rule allows between the row's taps. A larger pair couples the
* tail's wake edge into the column through its gate capacitance: at 653 um2
* the column was still 0.3 V low at the end of wake A at fast_hot, and the
* channel's reads ran into the rail.
XINN    FOLDN INN   TAIL  TAIL  sg13_hv_pmos w=612u l=0.8u ng=18 as=126.5p ad=116.3p ps=687.44u pd=618.84u
XINP    FOLDP VREF  TAIL  TAIL  sg13_hv_pmos w=612u l=0.8u ng=18 as=126.5p ad=116.3p ps=687.44u pd=618.84u

* ---------------------------------------------------------------- folding sink bias
* The degenerated sinks need a gate line of their own, because VBN also feeds
* plain mirrors elsewhere. A 1 uA copy of the VBN reference runs a diode with
* 27.5x the sinks' resistance, so the line is VBN's diode plus about 0.1 V.
* Both branches stay on asleep and take VBN, which is never switched: VBF
* then never floats, and it is already settled at the first wake after
* power-up, when the switched lines are not.
* 3.4 um, not 4 um: at 2.4 V of drain it carries 18% more than the reference
XBFM    BFQ   VBN   VSS   VSS   sg13_hv_nmos w=3.4u l=2u   ng=1  as=1.156p ad=1.156p ps=7.48u pd=7.48u
XBFQ    BFQ   BFQ   VDD   VDD   sg13_hv_pmos w=2u   l=2u   ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
XBFP    VBF   BFQ   VDD   VDD   sg13_hv_pmos w=2u   l=2u   ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
XBFN    VBF   VBF   RBF   VSS   sg13_hv_nmos w=5.8u l=2u   ng=1  as=1.972p ad=1.972p ps=12.28u pd=12.28u
XRBF1   RBF   RBF1  VSS   rppd w=0.5u l=13.5u
XRBF2   RBF1  RBF2  VSS   rppd w=0.5u l=13.5u
XRBF3   RBF2  RBF3  VSS   rppd w=0.5u l=13.5u
XRBF4   RBF3  RBF4  VSS   rppd w=0.5u l=13.5u
XRBF5   RBF4  RBF5  VSS   rppd w=0.5u l=13.5u
XRBF6   RBF5  RBF6  VSS   rppd w=0.5u l=13.5u
XRBF7   RBF6  RBF7  VSS   rppd w=0.5u l=13.5u
XRBF8   RBF7  RBF8  VSS   rppd w=0.5u l=13.5u
XRBF9   RBF8  RBF9  VSS   rppd w=0.5u l=13.5u
XRBF10  RBF9  RBF10 VSS   rppd w=0.5u l=13.5u
XRBF11  RBF10 RBF11 VSS   rppd w=0.5u l=13.5u
XRBF12  RBF11 RBF12 VSS   rppd w=0.5u l=13.5u
XRBF13  RBF12 RBF13 VSS   rppd w=0.5u l=13.5u
XRBF14  RBF13 RBF14 VSS   rppd w=0.5u l=13.5u
XRBF15  RBF14 RBF15 VSS   rppd w=0.5u l=13.5u
XRBF16  RBF15 VSS   VSS   rppd w=0.5u l=13.5u

* ---------------------------------------------------------------- folding sinks and cascodes
* 27.5x the bias diode, 26 to 27 uA each, leaving about 4 uA in each output
* branch. About 0.1 V of degeneration: sinks and resistors give 57 e of the
* amplifier's noise at typical, the plain sinks gave 109 e. Wide for a low
* saturation voltage, because the degeneration already takes 0.1 V from the
* low end of the swing.
XSINKN  SINKN VBF   SDN   VSS   sg13_hv_nmos w=160u l=2u   ng=10 as=35.2p ad=30.4p ps=196.4u  pd=163.8u
XSINKP  SINKP VBF   SDP   VSS   sg13_hv_nmos w=160u l=2u   ng=10 as=35.2p ad=30.4p ps=196.4u  pd=163.8u
XRSN1   SDN   SDN1  VSS   rppd w=2u l=14.5u
XRSN2   SDN1  VSS   VSS   rppd w=2u l=14.5u
XRSP1   SDP   SDP1  VSS   rppd w=2u l=14.5u
XRSP2   SDP1  VSS   VSS   rppd w=2u l=14.5u
* wide for a low saturation voltage at the 0.40 V end of the swing
XNCASN  OUT   VBNC  FOLDN VSS   sg13_hv_nmos w=80u  l=2u   ng=8  as=18.2p ad=15.2p ps=103.64u pd=83.04u
XNCASP  MIR   VBNC  FOLDP VSS   sg13_hv_nmos w=80u  l=2u   ng=8  as=18.2p ad=15.2p ps=103.64u pd=83.04u

* ---------------------------------------------------------------- output mirror
* long sources for output resistance at 3.5 to 4 uA, with about 0.3 V across
* them; short cascodes, saturated with 0.13 V, for the 2.50 V end of the swing
XPSRCN  UPN   MIR   VDDI  VDD   sg13_hv_pmos w=40u  l=2u   ng=4  as=10.6p ad=7.6p  ps=62.12u  pd=41.52u
XPSRCP  UPP   MIR   VDDI  VDD   sg13_hv_pmos w=40u  l=2u   ng=4  as=10.6p ad=7.6p  ps=62.12u  pd=41.52u
XPCASN  OUT   VBPC  UPN   VDD   sg13_hv_pmos w=20u  l=1u   ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
XPCASP  MIR   VBPC  UPP   VDD   sg13_hv_pmos w=20u  l=1u   ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u

* ---------------------------------------------------------------- feedback capacitor and reset
* C_F, nine units of 35.5 fF, 319.9 fF at typical
XCF1    INN   OUT   cap_cmim w=4.815u l=4.815u
XCF2    INN   OUT   cap_cmim w=4.815u l=4.815u
XCF3    INN   OUT   cap_cmim w=4.815u l=4.815u
XCF4    INN   OUT   cap_cmim w=4.815u l=4.815u
XCF5    INN   OUT   cap_cmim w=4.815u l=4.815u
XCF6    INN   OUT   cap_cmim w=4.815u l=4.815u
XCF7    INN   OUT   cap_cmim w=4.815u l=4.815u
XCF8    INN   OUT   cap_cmim w=4.815u l=4.815u
XCF9    INN   OUT   cap_cmim w=4.815u l=4.815u
* second range: 27 more units, C_F of 1.28 pF with the nine
XCB1    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB2    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB3    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB4    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB5    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB6    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB7    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB8    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB9    CB    OUT   cap_cmim w=4.815u l=4.815u
XCB10   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB11   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB12   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB13   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB14   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB15   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB16   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB17   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB18   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB19   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB20   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB21   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB22   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB23   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB24   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB25   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB26   CB    OUT   cap_cmim w=4.815u l=4.815u
XCB27   CB    OUT   cap_cmim w=4.815u l=4.815u
* ring of dummy units around the 6 x 6 array, both plates on VSS
XCFD1   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD2   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD3   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD4   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD5   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD6   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD7   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD8   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD9   VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD10  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD11  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD12  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD13  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD14  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD15  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD16  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD17  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD18  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD19  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD20  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD21  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD22  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD23  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD24  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD25  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD26  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD27  VSS   VSS   cap_cmim w=4.815u l=4.815u
XCFD28  VSS   VSS   cap_cmim w=4.815u l=4.815u
* at most 2.8 kOhm over 0.5 to 1.0 V at slow_cold; small to keep injection low
XTGN    INN   IRST  OUT   VSS   sg13_hv_nmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u   pd=2.68u
XTGP    INN   IRSTB OUT   VDD   sg13_hv_pmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u   pd=2.68u

* ---------------------------------------------------------------- range switches
* In the first range CB is shorted to OUT, not tied to VREF: the bank then
* neither loads OUT nor draws its charge from the array's VREF line. The open
* gate to INN holds up to 1.9 V, but each half is at least 0.5 V beyond off,
* so it leaks no more than its junctions.
* INN-CB: 1.0 to 1.3 kOhm over 0.5 to 1.0 V at slow_cold, about 1 ns with the bank
XRGN    INN   RNG   CB    VSS   sg13_hv_nmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
XRGP    INN   RNGB  CB    VDD   sg13_hv_pmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u
* CB-OUT: carries only CB's own wiring, so the reset gate's size
XBSN    CB    RNGB  OUT   VSS   sg13_hv_nmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u   pd=2.68u
XBSP    CB    RNG   OUT   VDD   sg13_hv_pmos w=1u   l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u   pd=2.68u

.ends spot_integrator
