* spot_pixel
.subckt spot_pixel PIX COL VDD VRST RST SEL VSS
XAMP VDD PIX MID VSS sg13_hv_nmos w=10u l=10u ng=1
XREAD MID SEL COL VSS sg13_hv_nmos w=2u l=2u ng=1
XRESET VRST RST PIX VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
.ends spot_pixel
