* ============================================================================
* spot_hold.spice: double-sampling holds with level-shifted buffer
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_hold IN SHR SHRB SHS SHSB IRST IRSTB VREF VBP VBN OUTR OUTS VDD VSS

* ---------------------------------------------------------------- power switches
* The buffer is awake only while IRST is open, that is from the start of a
* read until the hold has opened. About 20 mV across each at 30 uA.
XHEAD   VDDH  IRST  VDD   VDD   sg13_hv_pmos w=8u   l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFOOT   VSSH  IRSTB VSS   VSS   sg13_hv_nmos w=8u   l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---------------------------------------------------------------- local cascode bias, 0.5 uA each
* narrow and long diodes, so the sources below the cascodes keep 0.2 to 0.35 V
XBPD    VBPCH VBPCH VDDH  VDD   sg13_hv_pmos w=1u   l=12u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XBPS    VBPCH VBN   VSSH  VSS   sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XBNS    VBNCH VBP   VDDH  VDD   sg13_hv_pmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XBND    VBNCH VBNCH VSSH  VSS   sg13_hv_nmos w=1u   l=12u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------- level shift
* Both gates of the single PMOS pair are coupled through equal dividers of
* 1 pF onto 0.34 pF to VSS, from PLATE and from BUF. While IRST is closed the
* gates, PLATE and BUF all sit at VREF. PLATE meets OUT only while a hold is
* closed, after SEL has fallen, and the loop then holds BUF at OUT. A gate
* moves by about 0.7 of its input, so OUT from 0.2 to 2.5 V keeps the pair
* between 0.3 and 1.95 V, inside its common-mode range at 3.0 V, with no
* second pair and no handover. Their kT/C, sampled when IRST opens, is about
* 0.08 mV at the input for each gate.
XCA     PLATE GIN   cap_cmim w=25.8u l=25.8u
XCB     BUF   GFB   cap_cmim w=25.8u l=25.8u
XCTA    GIN   VSS   cap_cmim w=15u   l=15u
XCTB    GFB   VSS   cap_cmim w=15u   l=15u
* 1 um switches inject about 1 fC, the same on both gates
XRGA    GIN   IRST  VREF  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRGB    GFB   IRST  VREF  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRPV    PLATE IRST  VREF  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRBV    BUF   IRST  VREF  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* PLATE stays off OUT during the read: on OUT, the divider's 0.15 to 0.3 pF
* raised the integrator's lag, and the charge gain fell 2 to 4.5% (channel,
* typ) and the noise deck's 5.5%
XPLR    PLATE SHR   IN    VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLRP   PLATE SHRB  IN    VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLS    PLATE SHS   IN    VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLSP   PLATE SHSB  IN    VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------- input pair
* 10 uA tail, five times the VBP reference: the whole tail is the slew
* current into a closing hold and its 2 pF
XPT     PTAIL VBP   VDDH  VDD   sg13_hv_pmos w=20u  l=2u   ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
* wide and short, weakly inverted for gm; at 20/1 um the hold settled 0.4 us
* later at slow_hot
XPINA   FBA   GIN   PTAIL PTAIL sg13_hv_pmos w=80u  l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XPINB   FBB   GFB   PTAIL PTAIL sg13_hv_pmos w=80u  l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* ---------------------------------------------------------------- folded cascode
* 12 uA sources, above the tail, so that the fully steered pair never
* starves a branch
XPSA    FTA   VBP   VDDH  VDD   sg13_hv_pmos w=24u  l=2u   ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XPSB    FTB   VBP   VDDH  VDD   sg13_hv_pmos w=24u  l=2u   ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* cascodes saturated with about 0.15 V at these currents
XPCA    MIRH  VBPCH FTA   VDD   sg13_hv_pmos w=16u  l=1u   ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XPCB    BUF   VBPCH FTB   VDD   sg13_hv_pmos w=16u  l=1u   ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XNCA    MIRH  VBNCH FBA   VSS   sg13_hv_nmos w=32u  l=1u   ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XNCB    BUF   VBNCH FBB   VSS   sg13_hv_nmos w=32u  l=1u   ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* mirror, long for its output resistance at about 17 uA
XNBA    FBA   MIRH  VSSH  VSS   sg13_hv_nmos w=32u  l=2u   ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XNBB    FBB   MIRH  VSSH  VSS   sg13_hv_nmos w=32u  l=2u   ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* ---------------------------------------------------------------- output compensation
* 0.34 pF keeps the buffer stable with both holds open
XCC     BUF   VSS   cap_cmim w=15u l=15u

* ---------------------------------------------------------------- holds
* The two switches and capacitors are identical, so that their injection
* cancels in OUTS - OUTR. 1 um switches: about 2.5 kOhm, so 6 ns into the
* 2.5 pF of hold and load, and about 1 mV of injection.
XTNR    BUF   SHR   OUTR  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTPR    BUF   SHRB  OUTR  VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTNS    BUF   SHS   OUTS  VSS   sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTPS    BUF   SHSB  OUTS  VDD   sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* 0.5 pF each: the next stage's 2 pF holds the level as well, and kT/C of
* the 2.5 pF is 40 uV
XCHR    OUTR  VSS   cap_cmim w=18.2u l=18.2u
XCHS    OUTS  VSS   cap_cmim w=18.2u l=18.2u

.ends spot_hold
