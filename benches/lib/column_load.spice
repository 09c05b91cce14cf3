* ============================================================================
* column_load.spice: column wire and the 999 unselected pixels
* ============================================================================
* Wire estimate for a 100 mm column on thick top metal: 10 pF and 0.4 kOhm in
* four sections, with a quarter of the unselected pixels on each section.
* The unselected pixels are the kit's devices at spot_pixel's sizes, SEL low.

.subckt spot_column_load FAR NEAR VPIX VDD VSS
XW1  FAR  N1    Rparasitic r=100
XC1  N1   VSS   cparasitic c=2.5p
XW2  N1   N2    Rparasitic r=100
XC2  N2   VSS   cparasitic c=2.5p
XW3  N2   N3    Rparasitic r=100
XC3  N3   VSS   cparasitic c=2.5p
XW4  N3   NEAR  Rparasitic r=100
XC4  NEAR VSS   cparasitic c=2.5p

* unselected pixels, AMP and READ as in spot_pixel, multiplied
XA1  VDD  VPIX  M1  VSS  sg13_hv_nmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=250
XR1  M1   VSS   N1  VSS  sg13_hv_nmos w=2u    l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=250
XA2  VDD  VPIX  M2  VSS  sg13_hv_nmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=250
XR2  M2   VSS   N2  VSS  sg13_hv_nmos w=2u    l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=250
XA3  VDD  VPIX  M3  VSS  sg13_hv_nmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=250
XR3  M3   VSS   N3  VSS  sg13_hv_nmos w=2u    l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=250
XA4  VDD  VPIX  M4  VSS  sg13_hv_nmos w=20u   l=5u    ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=249
XR4  M4   VSS   NEAR VSS sg13_hv_nmos w=2u    l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=249
.ends spot_column_load
