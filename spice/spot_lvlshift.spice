* ============================================================================
* spot_lvlshift.spice: 1.2 V to 3.3 V level shifter
* ============================================================================
.subckt spot_lvlshift A Y YB VDDLV VDD VSS

* ---------------------------------------------------------------- input inverter
XNI  AB A  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ drives one 10 um gate
XPI  AB A  VDDLV VDDLV sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ twice the NMOS for equal edges

* ---------------------------------------------------------------- cross-coupled pair
* The pull-downs see only vdd_lv (0.3 V of overdrive at ss, 0 C and 1.08 V)
* against pull-ups with 3.6 V on their gates, hence wide pull-downs and long,
* narrow pull-ups.
XN1  XL A  VSS   VSS   sg13_hv_nmos w=10u  l=0.45u ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ beats XP1 at 0.3 V overdrive
XN2  XR AB VSS   VSS   sg13_hv_nmos w=10u  l=0.45u ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ beats XP2 at 0.3 V overdrive

* The pair is skewed on purpose. With vdd_lv absent both pull-downs are off,
* and the stronger right pull-up and left keeper leave XR high and XL low
* (Y high, YB low) whatever the order of the supplies. The keepers make a
* full latch, so that state sits at the rails instead of floating on leakage.
XP1  XL XR VDD   VDD   sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ weak side of the skew
XP2  XR XL VDD   VDD   sg13_hv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ twice XP1, still under XN2
XK1  XL XR VSS   VSS   sg13_hv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ strong keeper holds XL low
XK2  XR XL VSS   VSS   sg13_hv_nmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ a quarter of XK1

* ---------------------------------------------------------------- output buffers
XNY  Y  XL VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ 1 ns into 50 fF
XPY  Y  XL VDD   VDD   sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ 1 ns into 50 fF
XNYB YB XR VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as XNY
XPYB YB XR VDD   VDD   sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as XPY

.ends spot_lvlshift
