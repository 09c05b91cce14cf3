noise_range2: input-referred noise in the second gain range, an estimate from .noise
* ============================================================================
* noise_range2.sp: .noise of the channel in the second gain range
* ============================================================================

* second range, C_F of the nine units and the bank's 27
.param cf = {36*(4.815*4.815*cap_carea + 4*4.815*40e-18)}
VRNGHI  rng_high 0 {vdd_lv}
RRNGHI  rng_high rng_lv 100
.include lib/noise_states.spice
.end
