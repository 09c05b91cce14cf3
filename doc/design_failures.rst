==========================
Design failures and fixes
==========================

1. Circuits
===========

Each failure met while designing the channel is kept here with its cause and
fix. Figures are schematic figures from ``signoff sim`` at the corner named.

1.1 Sink auxiliary loop settled too slowly
   Cause: a 40/10 um input pair at 10 uA per side and a 5 pF sampled gate left
   a 0.5 us tail, 3.5 mV off at RCOL when SMP opened (typ). Fix: 100/4 um pair
   (same area) and a 40 uA tail; the gate now settles within 0.15 us of its
   final value at typ and 0.18 us at slow_cold (sink bench).

1.2 Sink enable drew charge from the column
   Cause: with the EN switch at the top of the output branch, its channel and
   the output device's source node charged from COL on every read, about
   50 fC (0.16 V on C_F). Fix: the enable device sits at the foot, below the
   degeneration resistor, and the master has the same device.

1.3 Sink output near triode at slow_cold
   Cause: a 10/5 um output device lost 4.7% of its current with COL 0.1 V
   low. Fix: 20/2.5 um at the same area; the drop is 1.6% at slow_cold.

1.4 Integrator folding sinks in triode, hold buffer slewing, power-down kick
   Cause: folding sinks at 0.09 to 0.17 V; the hold buffer slewed at
   0.7 V/us; supply-side power-down switches kicked VBP by 150 mV. Fix:
   110/2 um sinks with a retuned VBNC diode, 4.5 uA buffer sources, and
   power-down switches at the branch drains (wake 0.09 us at typ).

1.5 Level shifter kept a floating state
   Cause: with VDD up and vdd_lv absent, the latch floated on leakage at 2.6
   to 2.8 V, and 6 um pull-downs stopped switching below vdd_lv 0.95 V at
   the crossing. Fix: skewed cross-coupled keepers (powers up with Y high,
   PD asserted) and 10 um pull-downs (switching down to about 0.85 V).

1.6 Hold outputs settled too slowly at the ends of the swing
   Cause: at each end only one input pair of the hold buffer works, at about
   0.8 uA a device at slow_cold, so with both holds closed the loop fell to
   320 kHz and OUTR was still 8 to 10 mV off after 1.3 us. Fix: twice the
   PMOS tail and 1.5 times the NMOS tail at the same total current, and a
   0.34 pF compensation cap; OUTR is linear over 0.34 to 2.51 V at slow_cold
   without mismatch. With mismatch the pairs hand over with offsets 3 to 4 mV
   apart, which is still open.

2. Benches
==========

2.1 No operating point with the channel asleep
   Cause: asleep, the bias lines, the sampled sink gate, the holds and the
   opened branches have no DC path, and the row's other detector nodes,
   discharged by a current source, had none either; the transient fallback
   then started the 10 nF VRST line near 0 V. Fix: initial conditions of
   the sleeping channel (``benches/lib/sleep_state.spice``) and a resistive
   discharge for the row's detector nodes.

2.2 The noise bench's operating point and its reading
   Cause: with IRST closed, the reset switch's noise and the amplifier's
   noise over 2.5 kOhm read as column current (8,900 e); integrating column
   current beyond the loop's bandwidth gave the integrator 800 e. Fix: IRST
   open with 1 MOhm across C_F for the operating point, found by a 20 us
   transient; the script limits the column current to the loop's bandwidth,
   takes the integrator's noise at IRST opening and at the hold, and leaves
   out the sampled sink loop and the bench's own resistor.

2.3 Transients ran twice and d_cosim could not be reset
   Cause: ``ngspice -b`` runs the analysis again after ``.control``, and a
   second run, or ``reset``, finds the co-simulator without ports. Fix:
   ``quit`` at the end of each control section, and both ramp orders of
   the startup bench in one transient.

2.4 The swing read the hold's tracking lag
   Cause: a continuous ramp made the hold path's lag vary with the
   transmission gates' resistance, so OUTR looked linear over 1.1 to 1.7 V
   only. Fix: a staircase of equal charges, read after 1.3 us at rest; OUTR
   is linear over 0.73 to 2.51 V at slow_cold.

2.5 Coincident edges stopped a transient
   Cause: the overrange deck, driven by pulse sources at the sequencer's
   ticks with a 50 ns largest step, stopped at fast_hot with a time step too
   small where several lines switch on one tick. Fix: a 25 ns largest step.
