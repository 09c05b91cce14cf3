* ============================================================================
* servo_line.spice: reset-level servo on the array's VRST line
* ============================================================================
* spot_vrst drives the array line, which has 10 nF of decoupling.
.include ../../spice/spot_vrst.spice

XVRST   iref_rst vref vrst vddrst 0 spot_vrst
CVRST   vrst 0 10n
