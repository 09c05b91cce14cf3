* ============================================================================
* spot_column.spice: one readout column, blocks and level shifters
* ============================================================================
* The leaf blocks are included here for the benches; signoff replaces them by
* its own copies of the listed cells.
.include spot_sink.spice
.include spot_integrator.spice
.include spot_hold.spice
.include spot_bias.spice
.include spot_lvlshift.spice

.subckt spot_column COL VREF VRST IREF PD_LV EN_LV IRST_LV SMP_LV ACQ_LV SHR_LV SHS_LV RNG_LV OUT OUTR OUTS VDD VDDLV VSS

* ---------------------------------------------------------------- level shifters
XLPD    PD_LV    PD    PDB    VDDLV VDD VSS spot_lvlshift
XLEN    EN_LV    EN    ENB    VDDLV VDD VSS spot_lvlshift
XLIRST  IRST_LV  IRST  IRSTB  VDDLV VDD VSS spot_lvlshift
XLSMP   SMP_LV   SMP   SMPB   VDDLV VDD VSS spot_lvlshift
XLACQ   ACQ_LV   ACQ   ACQB   VDDLV VDD VSS spot_lvlshift
XLSHR   SHR_LV   SHR   SHRB   VDDLV VDD VSS spot_lvlshift
XLSHS   SHS_LV   SHS   SHSB   VDDLV VDD VSS spot_lvlshift
XLRNG   RNG_LV   RNG   RNGB   VDDLV VDD VSS spot_lvlshift

* ---------------------------------------------------------------- blocks
XBIAS   IREF PD PDB VBP VBPC VBN VBNC VDD VSS spot_bias
XSINK   COL VDD VRST EN ENB SMP SMPB ACQ ACQB PD PDB VBN VSS spot_sink
XINT    COL VREF OUT IRST IRSTB PD PDB RNG RNGB VBP VBPC VBN VBNC VDD VSS spot_integrator
XHOLD   OUT SHR SHRB SHS SHSB IRST IRSTB VREF VBP VBN OUTR OUTS VDD VSS spot_hold

* ---------------------------------------------------------------- wire estimates
* Column pitch of 100 um: control lines run about 200 um, bias lines 150 um,
* taken at 0.1 fF/um on Metal2.
XWPD    PD    VSS cparasitic c=20f
XWPDB   PDB   VSS cparasitic c=20f
XWEN    EN    VSS cparasitic c=20f
XWIRST  IRST  VSS cparasitic c=20f
XWIRSTB IRSTB VSS cparasitic c=20f
XWSMP   SMP   VSS cparasitic c=20f
XWACQ   ACQ   VSS cparasitic c=20f
XWSHR   SHR   VSS cparasitic c=20f
XWSHS   SHS   VSS cparasitic c=20f
XWRNG   RNG   VSS cparasitic c=20f
XWRNGB  RNGB  VSS cparasitic c=20f
XWVBP   VBP   VSS cparasitic c=15f
XWVBN   VBN   VSS cparasitic c=15f
XWOUT   OUT   VSS cparasitic c=20f
XWCOL   COL   VSS cparasitic c=20f

.ends spot_column
