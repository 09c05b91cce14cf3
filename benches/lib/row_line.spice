* ============================================================================
* row_line.spice: row line of 1,000 pixels, 10 pF and 0.4 kOhm
* ============================================================================

.subckt spot_row_line NEAR FAR VSS
XW1  NEAR N1   Rparasitic r=100
XC1  N1   VSS  cparasitic c=2.5p
XW2  N1   N2   Rparasitic r=100
XC2  N2   VSS  cparasitic c=2.5p
XW3  N2   N3   Rparasitic r=100
XC3  N3   VSS  cparasitic c=2.5p
XW4  N3   FAR  Rparasitic r=100
XC4  FAR  VSS  cparasitic c=2.5p
.ends spot_row_line
