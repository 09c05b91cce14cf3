* ============================================================================
* spot_pixel.spice: current-mediated pixel, AMP with READ degeneration
* ============================================================================
* Junction areas and perimeters: one finger, 0.34 um diffusion each side.

.subckt spot_pixel PIX COL VDD VRST RST SEL VSS

* amplifier, 100 um2 for a 3-sigma current mismatch inside the swing budget
XAMP   VDD  PIX  MID  VSS  sg13_hv_nmos w=20u  l=5u   ng=1 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u

* row select in triode, about 1/gm1 of source degeneration at 3 uA
XREAD  MID  SEL  COL  VSS  sg13_hv_nmos w=1u   l=2u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* reset, minimum hv size to keep feedthrough and junction leakage small
XRESET VRST RST  PIX  VSS  sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u

.ends spot_pixel
