* ============================================================================
* row_driver.spice: bench row-line driver, shifter and taper
* ============================================================================
* One driver serves the 1,000 columns of a row. Its supply is a port so that
* the power bench can charge a thousandth of it to the column.

.subckt spot_row_driver A Y VDDLV VDDROW VSS
XSHIFT A   HV   HVB VDDLV VDDROW VSS spot_lvlshift
XN1    MID HV   VSS VSS    sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1    MID HV   VDDROW VDDROW sg13_hv_pmos w=8u    l=0.4u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN2    Y   MID  VSS VSS    sg13_hv_nmos w=20u   l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XP2    Y   MID  VDDROW VDDROW sg13_hv_pmos w=40u   l=0.4u  ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
.ends spot_row_driver
