noise: input-referred noise in array operation, an estimate from .noise
* ============================================================================
* noise.sp: .noise of the channel in three states, and a transient read
* ============================================================================

* First range, rng_lv left on its pull-down. C_F by its area and fringe at
* this corner, as in the channel deck; the extracted integrator has no
* instance name to read it from.
.param cf = {9*(4.815*4.815*cap_carea + 4*4.815*40e-18)}
.include lib/noise_states.spice
.end
