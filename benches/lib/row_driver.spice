* ============================================================================
* row_driver.spice: bench row-line driver, shifter and taper
* ============================================================================
* One driver serves the 1,000 columns of a row. Its supply is a port so that
* the power bench can count a thousandth of it. The far-end edge through the
* 10 pF and 0.4 kOhm line is then set by the line itself (about 6 ns).

.subckt spot_row_driver A Y VDDLV VDDROW VSS
XSHIFT A   HV   HVB VDDLV VDDROW VSS spot_lvlshift
* taper of five from the shifter, PMOS 2.4 times the NMOS for equal edges
XN1    MID HV   VSS    VSS    sg13_hv_nmos w=5u    l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XP1    MID HV   VDDROW VDDROW sg13_hv_pmos w=12u   l=0.4u  ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* 60 to 110 Ohm on, well under the line
XN2    Y   MID  VSS    VSS    sg13_hv_nmos w=24u   l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XP2    Y   MID  VDDROW VDDROW sg13_hv_pmos w=60u   l=0.4u  ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
.ends spot_row_driver
