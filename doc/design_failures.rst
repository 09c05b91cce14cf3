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

1.7 Gain followed temperature with a fixed replica current
   Cause: a fixed 3 uA in the servo's replica did not hold a weakly
   inverted pixel's gm, so G_i was 15.2 at slow_hot and 21.1 at fast_cold
   (channel bench, schematic). Fix: the servo holds the replica's
   transconductance at DI/DV with a second, slow loop (spot_vrst); G_i then
   read 19.5 to 20.3 at four corners.

1.8 Servo loop zero inside the crossover
   Cause: the first compensation put the zero at 9 to 13 kHz, and an
   internal break of the loop read 48 deg at fast_hot. Fix: 2 MOhm and
   40 pF put the zero near 2 kHz; 79.5 to 88.6 deg at all five corners.

1.9 Servo margin read high through VREF
   Cause: the gm loop was as fast as the VRST loop, and VREF reaches it
   through the tap, so injecting on VREF read 74 to 83 deg where an internal
   break read 48 to 78 deg. Fix: the gm loop crosses near 1 kHz; the two
   readings agree within 2.4 deg.

1.10 VRST sagged under repeated rows
   Cause: the old servo returned a row's 16 pC in 1.2 ms, so full-scale rows
   every 33.3 us sagged VRST by 18 to 20 mV (servo bench), and with 10 nF of
   line the new servo still dipped 1.35 mV. Fix: an output stage, a
   compensated VRST loop and 33 nF on the line; 0.31 to 0.37 mV.

1.11 Servo clamp rose with the output stage
   Cause: the output stage's current through the old clamp device lifted
   the clamp at slow_cold from 1.783 V to 1.844 V. Fix: a clamp device four
   times wider; 1.789 V.

1.12 The servo asked for more current than the sink passes at slow_hot
   Cause: holding the pixel's gm through a 1/2 um READ needed 6.4 uA at
   slow_hot, where the sink's degeneration passes about 4.2 uA at COL
   0.6 V; the integrator saturated and G_i read 0.11. Fix: READ of 2/2 um
   in the pixel, both servo replicas, the sink's replica and the column
   load; G_i reads 18.0 at slow_hot (schematic).

1.13 Sink master in triode with its cascode
   Cause: the first cascode bias left the master 10 mV of drain-source
   voltage, and the auxiliary loop's unity-gain frequency fell to 17 kHz
   (sink bench, typ). Fix: the degeneration drop moved and the cascode's
   bias resistor sized for about 0.1 V.

1.14 Slow acquisition of the 10 pF gate
   Cause: a strongly inverted 100/4 um pair gave 0.48 MHz of loop
   bandwidth. Fix: a weakly inverted 400/1 um pair, 1.2 MHz and 0.29 us of
   acquisition at typ.

1.15 Low auxiliary-loop margin in normal rows
   Cause: 38 deg with 2 pF on MG and a 40 uA tail. Fix: an 8 uA tail in
   normal rows (40 uA with ACQ) and 3 pF on MG; 69.6 to 79.0 deg at all
   five corners.

1.16 Sampling and share switches overlapped
   Cause: SMPB from the level shifter leads SMP by about 3 ns, so the
   sampling and share switches joined the driven MG to the held gate and
   added 0.9 mV a row (noise transient, typ). Fix: NMOS-only switches, a
   slow local inverter for the share switch and the mirror switched off
   between rows.

1.17 Drawn sink: the share switch's drive coupled into the sampled node
   Cause: in the first drawing, the Metal3 spines of SH and SHB ran side by
   side over the block's height (29 fF), so each row moved the held gate by
   about 10 mV and the sink's excess doubled (sink bench on the extracted
   sink, typ). Grounded tracks and spines around GATE, MG and SH brought
   that to 1.45 mV a row, because the switches still sat in the resistor
   row with their SH, SHB and SMP risers side by side (SH to SHB 9.7 fF).
   SHB's slow rise pushes charge into SH and on to the gate, and its fast
   fall takes it back from SH alone, which SMP then resets, so about
   C(SH, SHB) times VDD stays on the gate each row. Fix: the sampling and
   share switches and both small capacitors form one short row of their
   own, shielded risers run between grounded risers, SMP and SHB rise at
   the ends of their bars, and the share switch's source bar reaches past
   its gate bar. SH to SHB is 0.047 fF, and the gate moves 0.029 mV a row
   at typ (0.054 mV worst, fast_cold), as on the schematic (sink bench,
   row sink_share_drift, runs of 2026-12-23).

1.18 The master's cascode left it in triode at fast_hot
   Cause: with READ of 2/2 um the first acquisition drives the master hard,
   and its 140 um cascode bias resistor left 20 to 50 mV across the master
   at fast_hot; the acquisition was unfinished when SMP opened and the reset
   read saturated (G_i 10.7 on the drawn core). Fix: 180 um of bias
   resistor; G_i reads 19.9 at fast_hot.

1.19 The hold buffer's input divider loaded OUT
   Cause: the level-shifted hold buffer takes OUT through a capacitive
   divider, and with that divider on OUT for the whole read its 0.15 to
   0.3 pF lowered G_i to 20.02 and 19.54 against 20.46 (channel, typ), and
   the noise bench's charge gain by 5.5%. Fix: the divider's input plate
   meets OUT only while SHR or SHS is closed.

1.20 A narrow hold buffer pair settled too slowly
   Cause: a 20/1 um PMOS pair settled a hold in 1.39 us at slow_hot
   (integrator bench, hold_settle). Fix: 80/0.5 um, 1.06 us.

1.21 The servo's integrator carried the light of earlier rows
   Cause: the VRST amplifier integrated the line's own error, so it held
   the line's mean over a row at its level. After full-scale rows the
   line then recovered to a level above the dark one by the dip's area
   over the row time, 118 uV at the sample (smear bench, typ, about
   900 e). Fix: the loop closes on a replica follower that drives the
   replicas' gates, and the line is driven by a matched follower outside
   the loop (0.4 to 5.6 uV of pre-sample shift over the corners).

1.22 A step on VX when FAST fell
   Cause: the fast and slow gm-loop amplifiers sat with their mirror
   drains at different levels, so their offsets differed and VX stepped by
   1.1 mV when the slow one took over. Fix: the slow mirror is cascoded and
   the fast mirror's loads are wider (about 20 uV apart at typ).

1.23 The slow amplifier's nodes walked after start-up
   Cause: at 0.1 nA its internal nodes take tens of milliseconds to settle
   after power-up, so VX walked 1.4 mV after FAST fell. A copy at the same
   current could not precharge them. Fix: a copy at 96 times the current,
   switched by FAST, holds those nodes at their levels.

1.24 The noise of a nanoampere transconductor
   Cause: its noise behaves as kT/C on VX, and small mirror devices
   (32 um2) brought flicker back (88 e of VRST row noise). Fix: a lower
   crossover (about 0.1 Hz), more capacitance on VX (a PMOS in
   accumulation beside the MIM) and larger devices, 42 e at typ.

1.25 The sink's cascode bias did not track the corners
   Cause: 1 uA into rhigh under a diode like the cascodes spread the
   cascodes' source node over 0.205 to 0.387 V, and no sizing kept both
   XOUTC at slow_cold and XOUT at fast_hot saturated. Fix: a
   strong-inversion diode (1/4 um) on rppd, 0.298 to 0.313 V.

1.26 The sink's loop margin fell with less degeneration
   Cause: at 0.12 V of degeneration the auxiliary loop kept 61.1 deg at
   fast_cold. Fix: larger compensation plates and 0.14 V, 67.5 deg.

1.27 The integrator's sink bias was off its ratio
   Cause: the diode resistor of the folding sinks' bias line came out 12.3
   times the sinks' resistor instead of 13.75 (end resistance of the narrow
   pieces), so the sinks fell to 24.5 uA and the output branches to
   2.1 uA. Fix: longer pieces, re-ratioed.

1.28 The folding sinks' bias line floated or started late
   Cause: a bias branch switched off asleep left the line floating, and
   one offset sample found no operating point; copied from VBP, which is
   restored only at wake, the line charged 1.5 pF from 1 uA and the
   startup bench's first wake ended 135 mV off. Fix: a branch that is
   always on, copied from VBN (about 2 uA in all), startup 1.77 us.

1.29 A large input pair pulled the column at wake
   Cause: with a 653 um2 pair the tail's fall at wake coupled into the
   column through the pair's gates (0.24 V dip), the column was still low
   while the sink sampled, and at fast_hot both reads reached the rail.
   Fix: 490 um2 a side.

1.30 The degeneration raised the integrator's swing floor
   Cause: the linear floor at slow_cold rose from 0.32 to 0.40 V and the
   swing row fell to 0.033 V. Fix: wider folding sinks and VBNC about
   26 mV lower, floor 0.38 V.

1.31 The second range's transfer curve bows at fast_cold (open)
   Cause: 400,000 electrons lower the pixel's gate by 64 mV, which takes
   more than half of its current away, and the weakly inverted AMP bends
   more as the die gets colder. The range's INL reads 2.55% at fast_cold,
   against 1.36 to 1.93% at the other four corners (range2_inl, schematic),
   and the incremental gain falls by a third from the low end to full
   scale. A DC sweep of spot_pixel alone, run outside the benches with COL
   held at 0.6 V and the gate where dI/dV is 25 uS, bows by 4.4% over the
   same 64 mV at fast_cold and by 2.4 to 3.5% at the other corners, in the
   same order. The first range, at 16 mV, bows four times less. Those
   figures took the first wake's cycle; with the normal rows that the inl
   benches now judge, typ reads 1.84 %. Fix: not made. The pixel must be more linear over 64 mV, for example with more
   of its composite gm set by READ's degeneration or with a larger bias
   current at the same gm, which the noise budget weighs against.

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

2.6 Timestep too small at the share inverter
   Cause: the slow local inverter's output had no capacitance of its own.
   Fix: 25 fF on that node.

2.7 The extracted sink had floating nets
   Cause: the match merges the series pieces of the sink's resistors, so
   their joints kept Magic's own names, and capacitors on them floated in
   the channel deck (no operating point). Fix: spot/pex.py walks each
   resistor chain from its named ends, piece by piece of equal size, and
   gives every joint its schematic name. What it still leaves out, 5.4% of
   the sink's extracted capacitance, sits on twelve floating nodes that
   Magic extracts over the resistors' bodies, one a piece, with the
   bodies' area capacitance to the substrate (make layout, 2026-12-23).

2.8 Timestep too small where the tick-driven cycles wake
   Cause: in the inl and overrange decks, driven by sources at the
   sequencer's ticks, the wake of the second cycle stopped at fast_cold and
   slow_cold with the time step too small at VREF, once the sink's new mode
   and the drawn blocks were in; 5 ns edges on the tick sources only moved
   the stop to a later wake. Fix: 1 TOhm shunts on every node and a 10 ns
   largest step in both decks, which costs the inl deck about 100 s of CPU
   a corner. The overrange deck
   also compared the first wake, whose sink acquires directly, with a later
   cycle in the shared update; it now compares two shared-update cycles.

2.9 Channel transients over their CPU aim
   Cause: every switching event of a cycle (about 17 of them, each waking
   or flipping the level shifters and the amplifiers) costs about 130 time
   points, and each point about 1 ms of device evaluation for some 230 MOS
   devices, so the inl deck took 91 s of CPU at typ, the overrange deck 56 s
   and a swing run about 30 s. Faster edges, a larger largest step and
   Gear's first order (five times slower) did not help. Fix: the KLU solver
   and a charge tolerance of 100 fC in the inl and overrange decks, 54 and
   42 s at typ, with no double-sampled output moved by more than 0.6 mV and
   all five corners running (runs of 2026-12-23). In the swing deck the
   charge tolerance stopped the code-15 wake on 'timestep too small' in 9
   of 30 samples at slow_cold, so that deck has KLU, a truncation tolerance
   of 10 and staircase steps of 1.2 us in place of 2 us, and took 25 s a
   run at typ. There every control edge flips a level shifter's latch in
   steps of about 10 ps, so its 29 edges gave about 16,000 of the deck's
   22,000 iterations. The swing deck now keeps a truncation tolerance of 10
   only where a level is formed (from half a tick before RST falls to each
   read, and over the staircase) and 300 elsewhere, with a 50 ns largest
   step: 13,700 to 14,300 iterations, the margin within 1.1 mV of the
   former deck in each of 30 samples at typ and at slow_cold, and about
   18 to 21 s of CPU a run on a loaded machine (swing bench, runs of
   2026-12-23). Looser windows that reach through the falling RST, SMP and
   SEL edges moved the reset reads by 12 to 23 mV, and a tolerance of 1000
   stopped the first wake at fast_hot on 'timestep too small'.

2.10 Convergence with the level-shifted hold buffer
   Cause: the buffer's gates float on their dividers, so the stability
   deck at fast_hot did not converge with 1 TOhm node shunts, the
   integrator deck's sweep stalled at fast_hot, and 2 of 40 offset samples
   found no operating point. Fix: 10 GOhm shunts in the stability deck,
   start-point levels for the sleeping buffer in the integrator deck (since
   replaced, 2.16) and in the sleep state, and bench-only ties that set the gates' DC level in
   the stability and noise decks.

2.11 The stock flow's power grid did not fit
   Cause: with a core margin under the ihp-sg13g2 platform's 17.5 um, the
   flow's power rings did not fit and the grid step stopped (PDN-0351).
   Fix: the platform's own margin.

2.12 Per-corner slack in OpenROAD 26Q2
   Cause: report_worst_slack has no -corner option in this release, and
   sta::find_corner is gone, so the final report gave only the worst slack
   over both corners. Fix: a hook in the flow's final-report step writes
   each corner's setup and hold slack with sta::worst_slack_scene, and
   spot/flow.py checks it against the flow's own worst figures.

2.13 The model's gm was read away from the read's own bias
   Cause: the model bench took the pixel's gm from a 1 mV step up from
   VRST, while a read starts about 1.0 mV below VRST (RESET's feedthrough)
   and falls by 13 mV at full scale, so the model's charge gain was 2.9 %
   over the transistors' (model bench, typ). Fix: a pixel transient that
   draws the full-scale charge in two halves after a reset with SEL high,
   which gives gm as the secant over the step, its slope and C_PIX + C_par
   (model_agreement 0.008 % at typ, model bench of 2026-12-23).

2.14 The model's g was read with PIX held
   Cause: g was taken with PIX driven, while in a read PIX floats on the
   detector and follows COL, which moved the agreement by 1.6 points
   (model bench, typ). Fix: g from an AC run with PIX floating.

2.15 The model's sink gate fell against the node shunt
   Cause: in the model's noise deck the held sink gate was tied through
   1 TOhm, against rshunt's 1 TOhm, so it fell to 0.13 V and drove OUT to
   the rail (typ). Fix: a 1 kOhm tie, opened only while the gate's
   capacitance is measured.

2.16 The integrator's DC sweep stalled on the sleeping hold buffer
   Cause: the integrator bench's DC sweep shares its circuit with the hold
   buffer, which sleeps while IRST is closed and floats on 1 TOhm node
   shunts. At ff, 70 C and 3.0 V Newton failed at every sweep point, and
   where source stepping failed too (20 of 501 points) the transient
   operating point that stood in left the open-loop copy off its DC
   level, so the gain read negative and the crossing gave no value.
   Fix: the operating point and the sweep run with 100 GOhm shunts, which
   move the copy's gain by under 0.1 % at any output level, and the
   transient keeps 1 TOhm. The bench meets integrator_dc_gain and
   hold_settle at the five corners and the five crossings (82.2 dB and
   1.04 us at ff, 70 C, 3.0 V; make crossings of 2026-12-23).

2.17 Edges at one instant stopped the smear bench
   Cause: with a tolerance ten times tighter, needed to hold the sample to
   a microvolt, two pulse trains of the same period with edges at the same
   instant gave 'timestep too small' at the third row. Fix: SMP rises 5 ns
   after PD falls.

2.18 The cascode margin read by device name failed on the drawn sink
   Cause: the extraction renames and splits devices, so the sink bench's
   probe of XOUTC by name broke every row of the drawn sign-off. Fix: two
   kit probe devices of the cascodes' size at their terminal voltages,
   with a check that fails the bench when a probe's current is off.

2.19 The model bench read the noise runs as tuples
   Cause: a change of the noise script dropped the tuple form of its
   density record; the model bench still unpacked it, so its post failed,
   model_agreement had no value, the amp_width fault could catch nothing
   and the sign-off of 1ee8916 failed in CI. The change had been checked by
   rerunning the noise and servo posts and pytest, not the model bench.
   Fix: the model bench reads the record's fields by name, and
   tests/test_model_bench.py reads a folder of small written .noise runs
   through the bench's own reader.

2.20 The noise deck found no operating point at fast_hot
   Cause: at 70 C on the fast corner Newton found no operating point in the
   read state nor in the reset state; gmin and source stepping failed, and
   the transient fallback, which ramps the supplies, left spot_vrst in its
   zero-current state (VRST 0.06 V), since its gm loop moves in seconds
   with FAST low. Nodesets from spot_vrst's own operating point did not
   help. The kit's gmin of 1 pS on every junction and the held gate on
   1 TOhm alone in the reset state were the two hard spots. Fix: the deck
   sets gmin to 0.1 pS, and the reset state holds the gate at its read
   level through RGATE (EN low keeps it off COL); the sampling state puts
   1 TOhm back. In the runs of typ and fast_hot (signoff sim of
   2026-12-23) every operating point converges by Newton or dynamic gmin
   stepping, typ prints the same figures as before (282.9 e, row 49.55 e),
   and fast_hot reads 311.8 e, row 53.7 e.

2.21 The inl and offset benches judged the first frame after reset
   Cause: both took their cycles from the first wake after reset, whose
   sink acquires its gate directly, and inl took its 1,000 e point from
   that cycle. A run of four cycles at typ shows the held gate stepping by
   about 1.2 mV at each share of a normal row and back before the next
   wake A, so a normal row's dark double-sampled output reads +9.9 to
   +10.3 mV against -6.9 mV in the first cycle. The 17 mV between them
   bent the transfer curve: inl rose to 1.03 to 1.48 % when the sink's
   sample moved to wake B. The swing bench left ACQ high in every wake.
   Fix: each bench runs the first wake as a cycle of its own and judges
   normal rows after it, and the swing bench drives ACQ; inl reads 0.33 %
   and the dark offset +9.9 mV at typ, and the swing margin without
   mismatch 0.376 V at typ and 0.417 V at slow_cold (signoff sim of
   2026-12-23). The gate still walks
   by tens of microvolts a row after one normal row, which these benches do
   not wait out.

2.22 The model's agreement moved with the normal row
   Cause: the channel bench now judges the normal row after the first
   wake's cycle, whose dark double-sampled output sits about 17 mV above
   the first cycle's, while the model carries no offset. The transistors'
   charge gain rose from 19.95 to 20.33 at typ, and model_agreement moved
   from -0.56 % to -2.41 % (met), the second range's from -2.93 % to -3.60 %
   (missed; signoff sim of 2026-12-23). Fix: not made. The model needs the
   normal row's offset charge, or the bench must compare the gain less the
   dark output; the second range also compresses more in the transistors
   than in the model at 400,000 electrons.

2.23 Timestep too small in the inl bench at fast_hot
   Cause: with the first wake's cycle ahead of the six judged ones, the run
   stopped at 47.5 us at fast_hot, where SEL falls as SHR rises (trouble
   at node vref), in the clean-clone run of 2cae58c. Fix: a truncation
   tolerance of 7 in place of 10; the five corners pass (signoff sim of
   2026-12-23), and a largest step of 5 ns or no charge tolerance passed
   too.

3. Layout
=========

3.1 Separate thick-oxide regions too close
   Cause: every PCell draws its own ThickGateOx, and neighbouring devices
   broke the 0.86 um spacing (TGO.e). Fix: one thick-oxide region for each
   row.

3.2 NWell short of the ties
   Cause: the ntap1 strips' own NWell encloses them by 0.24 um, under the
   0.62 um that a tie inside thick oxide needs (NW.e1). Fix: each PMOS row
   has one NWell 0.8 um beyond its ties. In the sink the capacitor rows got
   NWell ties through a variable that shadowed the row's kind; fixed in the
   script.

3.3 A dummy drawn as a capacitor
   Cause: a dummy finger copied the next slot of its row, which was C_F.
   Fix: dummies copy the nearest transistor only.

3.4 Vias on the capacitor stacks
   Cause: risers landed on the Metal2 of the via stacks, next to their own
   Via2 (V2.b). Fix: the bar that takes a riser runs beside each stack.

3.5 MIM larger than the kit allows
   Cause: the sink's 81.6 um square hold exceeded the largest MIM device,
   5,625 um2 (MIM.g). Fix: four plates of 30 x 55.5 um in parallel, which
   also fit the column's pitch.

3.6 Via rows off the grid
   Cause: a row of vias was centred off the 5 nm grid and each edge was
   rounded on its own, so some Via1 came out 0.185 um wide (50 V1.a and 16
   V1.b errors on the integrator's tap strips, once its first row grew).
   Fix: the row's start is snapped.

3.7 Notches at the dummy ring's via stack
   Cause: the centre of a 4.815 um unit of C_F lies off the grid, so the
   stack and its extension ended 5 nm apart (Metal5, TopMetal1 and MIM.e).
   Fix: the stack's centre is snapped.

3.8 Wiring across C_F in the unit array
   Cause: every TopMetal1 strap over a bottom plate's rim adds to C_F, and
   the first array put 6.3 fF across it (Magic on the array alone), so G_i
   read 20.13 at typ. Fix: each net is joined along the rows and down one
   column only, 5.2 fF, G_i 20.19 (channel bench, typ, drawn core).

3.9 Input-pair fingers beyond the latch-up distance
   Cause: 45 and 37.5 um fingers of the integrator's pair put P+ more than
   20 um from an n-tie (LU.a). Fix: fingers of 34 um at most, and a 2/2 um
   bias mirror to keep the block under 100 um wide (96.4 um).

3.10 The second range's ratio missed on the drawn bank
   Cause: the second range's charge gain over the first counts every
   femtofarad between OUT and the plates' top nets. On the first drawn
   6 x 6 array INN's tracks ran beside OUT's and CB's in the new rows'
   channels, which put 27.4 fF from INN to OUT and 16.0 fF from INN to CB
   against 17.4 fF from CB to OUT (Magic). CB is shorted to OUT in the
   first range, so these alone set the ratio to 0.274. Fix: INN runs between
   grounded tracks and spines, and CB's tracks and spine run beside OUT's.
   That leaves 6.4, 38.5 and 4.2 fF, and range2_ratio reads 0.2500 at all
   five corners (range_ratio bench, drawn integrator).

3.11 Tap vias past the strip's Metal1
   Cause: the array's row is 64.21 um long, and the ptap1 PCell's Metal1
   then starts 0.235 um in, where the tap's first via also starts (V1.c,
   V1.c1). Fix: the vias run inside the strip's own Metal1, 0.05 um from
   its ends.

4. Attempts at rows still open
==============================

4.1 Noise in array operation
   The row holds the array figure at typ to 300 e. Five attempts are on
   record, each from the noise bench at typ (estimate from .noise); the
   first three were judged with the estimate that was corrected later.

   1. Charge-shared sink gate (a about 0.016) on a 10 pF hold, cascoded
      sink, tail split between the first wake and normal rows: 421 e
      (pixel 219, sink running 141, sink sample 240, column 185,
      integrator 141), on the first servo.
   2. Servo flicker cut by area (four replicas in parallel, 1,600 um2
      gm-loop pairs, longer loads), with the column term taken as the
      charge on the whole column net: 433 e.
   3. The servo's gm-loop current raised fourfold with its capacitor, so
      the loop keeps its crossover: 416 e.

   The read term (pixel AMP flicker, the sink's output resistor) and the
   integrator's sampled thermal noise alone give over 300 e, so the servo
   and the share fraction cannot close the row. The figure then rose to
   506 e on the drawn core, mostly in the sink sample, because the drawn
   sink coupled its share-switch drive into the sampling node; with the
   switch row redrawn (1.17) it reads 433 e (sink sample 296 e, integrator
   226 e, read 218 e; noise bench, typ, 2026-12-23). The next
   levers are a lower integrator noise bandwidth or more input gm, less
   degeneration noise in the sink's output, and a smaller share fraction
   with compensated switches.

   The estimate itself was then corrected. The amplifier's input noise e
   holds the column at VREF + e, so during the window the column's
   conductance (about 34 uS, mostly the selected pixel) turns e into a
   current that C_F integrates, while the bench's noise gain with its
   300 kOhm DC path also holds that conductance; the script had left it out
   of both. A sine in series with the reference input checked the new
   transfer within 3 % at 10 and 100 kHz. The read, sink-sample and column
   terms are now referred through the pixel's gm·T_S/C_PIX, because a
   transient showed each collected as the signal current is (0.85 to 0.88
   of its charge). The array figure reads 356 e at typ (sink sample 241 e,
   read 203 e, integrator and hold 163 e, column 26 e; noise bench of
   2026-12-23), against 449 e before. The three attempts above were judged
   with the former estimate, and with the corrected one the read and
   integrator terms together give 261 e, so the sink sample is now the
   term to lower.

   Weighted as the gate sees it (the share's first-order filter at about
   81 Hz and the difference of two reads a frame apart), the sampling state's
   .noise at typ puts about 80 % of the sink sample in the servo (the AMP
   devices of its replica pixels 34 %, the gm loop's pairs 31 %), because
   the pixel keeps the VRST of its reset while the sink is sampled again a
   frame later. Half the share fraction lowers the sampled gate noise by
   14 % only, against a static gate error that doubles.

   4. A copy of VRST for the sink's replica, low-passed by a PMOS
      pseudo-resistor (two 10/1 um devices, gates on the filtered node)
      onto 5 pF, with a PMOS bypass and a half-width dummy switched by ACQ,
      in a block of its own between the column's VRST pin and the sink. On
      a copy of the noise deck that ties the filtered node for DC and puts
      the share step on it, the array figure read 288 e at typ (sink sample
      121 e). It was not taken. The filtered node is held by 2 to 18 TOhm
      at the cold corners, where the channel deck found no operating point
      ('timestep too small' at slow_cold and fast_cold). It moved by 9 mV
      over 10 us with SMP low and by about 6 mV in one row, which the
      replica's gate capacitance against RMID may explain but which was not
      traced. The pseudo-resistor's corner spans 0.002 Hz (slow_cold) to
      3.9 Hz (fast_hot), so at 70 C on ff the filter's own noise would
      exceed what it removes. A review of the proposal found two serious
      faults that short benches cannot show: the replica's channel charge,
      drawn from the floating node at every wake, settles it a few
      millivolts low over seconds (tens of nanoamperes of sink error, the
      swing margin at code 15), and the first ACQ after power-up shares
      1,000 filter capacitors onto the array's VRST line (design review
      1.8). A buffered replica gate, a bypass held closed until the servo
      has settled, and a filter corner set from its own kT/C noise would be
      needed first (vfilt bench and noise bench copies of 2026-12-23).

   5. The array-wide lines made quiet and the terms taken as the array
      sees them. The servo's gm loop crosses over near 0.1 Hz on a
      transconductor of about 0.1 nA tails, with a start-up copy on FAST,
      and its replica A, amplifier pair and loads are four to eight times
      larger (VRST row term 192 to 44 e). The integrator's folding sinks
      are degenerated by about 0.1 V and its pair is 490 um2 a side. The
      sink's cascodes are saturated, which takes the degeneration down to
      about 0.14 V on rppd and raises the sink's output gm from 8.1 to
      13.2 uS, so its sampled terms grew (sink sample 134 e with the old
      servo). The script now takes the share fraction from two steps of
      opposite sign (0.0247 to 0.0170), the integrator jointly with its
      copy in the sink sample (cross term -43 e), and VREF at the density
      of its pin (23 e). The estimate reads 282.9 e at typ (read 219 e,
      sink sample 134 e, integrator and hold 114 e, column 25 e, VREF
      23 e), row_noise 49.6 e (noise bench, typ, signoff sim of
      2026-12-23 on the merged design); the row is met.

4.2 Holds switched straight onto OUT
   The holds were switched straight onto OUT after SEL falls, without the
   buffer. OUTR and OUTS were then linear from 0.62 V in all 30 samples at
   slow_cold, so the crossover was gone, and the swing margin rose from
   -0.52 V to -0.27 V. The integrator, however, settles a hold with its
   2 pF load as a plain exponential with a time constant of 0.29 us (typ)
   to 0.375 us (slow_hot), because its feedback factor is C_F over the
   column's 13 pF. The first reading of 1.93 to 1.99 us was capped by the
   integrator bench's 2 us window; with a longer window the hold settles
   in 2.64, 2.77, 2.99, 2.21 and 2.58 us at typ, slow_cold, slow_hot,
   fast_cold and fast_hot, against the 1.5 us of the 12 ticks. Twice the
   integrator current gave 2.21 us at slow_hot, and twice the current with
   twice the input pair's width 1.96 us, both over the current budget.
   The change was not taken.

4.3 Swing: a hold buffer without a crossover
   The third attempt kept the buffer but gave it one PMOS input pair. Both
   of its gates are driven through equal capacitive dividers (1 pF onto
   0.34 pF, about 0.7 of the input), which are set to VREF, with BUF,
   while IRST is closed, so that OUT from 0.2 to 2.5 V keeps the gates
   between 0.3 and 1.95 V, inside the pair's range at 3.0 V. The divider
   meets OUT only while a hold is closed (1.19), the buffer runs only while
   IRST is open, and the holds are 0.5 pF. The swing row reads +0.201 V at
   3 sigma of 30 samples at slow_cold (worst sample +0.274 V), against
   -0.29 V before, and hold_settle 0.93 to 1.06 us for the hold's own
   1.4 V step over the five corners (swing and integrator benches,
   schematic, runs of 2026-12-23). The noise bench read 513 e at typ
   against 506 e, because its read state keeps the holds closed, which
   now puts the divider on OUT, and the buffer's flicker reaches the
   output through the divider.
