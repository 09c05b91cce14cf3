* ============================================================================
* servo_line.spice: reset-level servo on the array's VRST line
* ============================================================================
* spot_vrst drives the array line. A full-scale row draws 16 pC within tens of
* ns as RESET closes, faster than any servo answers, so the line's decoupling
* alone holds the drop: 33 nF keeps it near 0.5 mV, where 10 nF would drop
* 1.6 mV, over the 1 mV that the servo row allows.
.include ../../spice/spot_vrst.spice

XVRST   iref_rst vref vrst servo_fast vddrst 0 spot_vrst
VSERVOFAST servo_fast 0 0
CVRST   vrst 0 33n
