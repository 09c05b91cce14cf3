* ============================================================================
* spot_pixel.spice: current-mediated pixel, AMP with READ degeneration
* ============================================================================
* Junction areas and perimeters by the kit rule: 0.34 um end, 0.38 um shared.

.subckt spot_pixel PIX COL VDD VRST RST SEL VSS

* amplifier, 100 um2 for a 3-sigma current mismatch inside the swing budget
XAMP   VDD  PIX  MID  VSS  sg13_hv_nmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* row select in triode, light source degeneration (gm1 times R near 0.3)
XREAD  MID  SEL  COL  VSS  sg13_hv_nmos w=2u    l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset, minimum hv size to keep feedthrough and junction leakage small
XRESET VRST RST  PIX  VSS  sg13_hv_nmos w=0.6u  l=0.6u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends spot_pixel
