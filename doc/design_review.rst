=============================
Design review of the channel
=============================

1. Findings and their cover
===========================

The plan was reviewed before design by reviewers who had no part in it, and a
second reading of the plan followed. Each finding is kept below with the
failing case, its severity, the fix taken in the design (or the reason for
none) and the bench, test or run that covers it. Figures quoted are schematic
figures from ``signoff sim`` or ``signoff run`` of this design at the corner
named; where a cover is not built yet, the item stands in ``signoff/pending``.

1.1 Ordinary operation
----------------------

The table below holds the findings on ordinary operation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - O1
     - With the holds and their 2 pF on the integrator, COL rises by K times the
       net current during the window and only 60 to 65% of the charge flows.
     - serious
     - spot_hold buffers the holds, so the integrator drives C_F and the buffer
       input only. The holds close only after SEL falls.
     - channel bench: gain_typ and gain_corners (19.9 at typ, 19.3 to 20.4 over
       the five corners on the extracted core, clean-clone run of e612fd3).
       The model bench fits the collected fraction as 1/(1 + g·K) and e_A.
   * - O2
     - SEL rising draws the AMP's channel charge from the floating PIX, which the
       replica never loses, and the signal read clips.
     - serious
     - The pixel is reset with SEL and EN high, and both stay high until RST has
       fallen and SMP has opened.
     - channel bench prints the reset-read residual (0.34 V at typ); swing bench.
   * - O3
     - Integrator and auxiliary-amplifier offsets, times g, push the residual
       out of the swing.
     - moderate
     - The auxiliary amplifier compares the replica's column node with COL
       itself while the integrator holds it in wake A, so the integrator's
       offset drops out. Its input pair is 400 um2 each.
     - swing bench, 30 mismatch samples at slow_cold.
   * - O4
     - An undegenerated sink leaves saturation at COL = 0.6 V at fast and hot.
     - moderate
     - rhigh degeneration of about 0.3 V and a wide, short output device
       (20/2.5 um).
     - sink bench, row sink_headroom: 0.4 to 1.6% less current with COL 0.1 V
       low, every corner.
   * - O5
     - A width difference between SEL at the pixel and EN at the sink adds
       8.5 mV of residual per ns.
     - moderate
     - SEL and EN leave the same flip-flop edge; the row driver tapers into the
       line.
     - sequencer bench, row row_line_skew: within 0.4 ns at every corner.
   * - O6
     - Re-sampling the sink for each read of the array adds sampled noise.
     - moderate
     - The row is judged on the channel's cycle; the array figure is printed
       beside it.
     - noise bench: array_noise_e.
   * - O7
     - Twelve ticks of settling leave charge on the column; the gain drifts at
       the swing ends.
     - minor
     - The settling count is a parameter of the sequencer; DC gain of at least
       70 dB is an integrator target.
     - integrator bench (DC gain); model bench, which fits e_settle and prints
       the charge still on the column at the hold (model_e_column_pct, 0.16 %
       at typ).
   * - O8
     - PD in the tick in which SHS opens lets OUT collapse into OUTS.
     - minor
     - PD is asserted one tick after each hold opens.
     - sequencer bench, row pd_after_hold (123 ns); logic bench, which checks
       that PD never changes in the tick in which SHR or SHS opens.

1.2 Limits, errors and mode changes
-----------------------------------

The table below holds the findings on limits and mode changes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - A hold buffer with one input pair clips OUTS at slow and cold while the
       swing taken at OUT passes.
     - serious
     - spot_hold has one PMOS input pair behind capacitive dividers that are
       set to VREF while IRST is closed, so that its gates stay inside the
       pair's range over the whole swing; the swing is taken at OUT, OUTR and
       OUTS.
     - swing bench at slow_cold, 30 samples: +0.247 V at 3 sigma (clean-clone
       run of e612fd3), met.
   * - L2
     - At ss, 0 C, VDD 3.6 V and vdd_lv 1.08 V a weak shifter never flips, and
       with VDD up first PD can come up released.
     - serious
     - spot_lvlshift has wide pull-downs and a deliberately skewed latch with
       keepers, so that it powers up with Y high and PD asserted.
     - startup bench, both ramp orders; sequencer bench at ss, 0 C, 3.6 V and
       vdd_lv 1.08 V in ``make crossings``, where the shifted lines meet
       row_line_skew, acq_first_wake and pd_after_hold.
   * - L3
     - At code 15 the residual doubles and the reset read leaves the swing; no
       bench shows recovery from an overrange read.
     - serious
     - A deliberate sink excess (1.5% shorter output resistor); the datasheet
       gives full scale per code; an overrange bench.
     - swing bench (code-15 reset read); overrange bench, row
       overrange_recovery (at most 0.62% over the corners).
   * - L4
     - With VRST fixed the gain leaves 14 to 26 at the crossings.
     - serious
     - spot_vrst sets VRST so that a replica pixel carries 3 uA, with a clamp
       one body-affected threshold below VDD (about 1.78 V at slow_cold).
     - channel bench at every corner; servo bench; ``make crossings``, where
       gain_corners reads 19.5 to 20.2 at the five crossings.
   * - L5
     - PD on the same edge as SHR opens disturbs OUTR alone.
     - moderate
     - PD is asserted one tick after SHR opens, as after SHS.
     - sequencer bench; offset bench; logic bench.

1.3 Budgets
-----------

The table below holds the findings on the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - B1
     - With about 0.2 pF on PIX and the collected fraction near 0.9, a pixel
       sized for 21 uS gives G_i near 17.
     - serious
     - The pixel is sized by spot.size for the composite gm with C_par and the
       collected fraction; the channel bench measures it.
     - channel bench, gain_typ; tests/test_size.py holds the netlist to
       spot.size; model bench, which fits C_PIX + C_par from a pixel transient
       and g with PIX floating.
   * - B2
     - The noise table left out the column reset noise and mixed the cycle with
       the array.
     - serious
     - The noise script adds kT times C_COL for each reset, takes the
       integrator's noise through reset and sample, and prints the array figure
       beside the row.
     - noise bench (297 e at typ, array figure above 300 e); tests/test_noise.py.
   * - B3
     - The settling after SEL falls was taken as a fixed 2%.
     - moderate
     - The settling count is a sequencer parameter; the channel bench prints
       the column's residue when the hold opens.
     - channel bench; model bench (e_settle and the column's residue).
   * - B4
     - The swing table left out the SEL-to-EN width term and the amplifier
       offsets.
     - serious
     - Offsets drop out or are sized (O3); edges agree within a nanosecond (O5).
     - swing bench, 30 samples at slow_cold.
   * - B5
     - Sizing the sink for noise alone puts it in triode at fast and hot.
     - moderate
     - Noise and headroom sized together: 0.3 V of rhigh drop.
     - noise bench; sink bench (sink_headroom).
   * - B6
     - The power bench would count the row drivers in full.
     - minor
     - Row drivers and the servo have their own supplies, and a thousandth of
       their current is counted.
     - power bench (24.1 uA at typ).
   * - B7
     - About 100 mismatch runs bring CI near 30 minutes before faults.
     - minor
     - Offset and swing benches run one short cycle each.
     - CI time printed by .ci/run.
   * - B8
     - The reset loop loses its margin if the TG exceeds 13 kOhm.
     - moderate
     - The TG is sized well under that.
     - stability bench, reset loop.

1.4 Second reading of the plan
------------------------------

A second reading found five more cases, each checked against this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 50

   * - Case
     - Failing case
     - Status
     - Note
   * - 1
     - The column moves during the window, so about 30% of the charge stays
       in the pixel.
     - fixed
     - The case assumes 3 pF on OUT and 0.3 mS. Here the hold buffer keeps the
       holds off OUT, and SHR and SHS close only after SEL falls. The channel
       bench gives G_i = 18.3 at typ against 19.8 with an ideal integrator
       (schematic), so the loss is about 7%.
   * - 2
     - SEL and EN rising shift the floating pixel and sink gates after they
       were sampled.
     - fixed
     - The sequencer keeps SEL and EN high until RST has fallen and SMP has
       opened, and lowers them before IRST opens, so both gates are sampled in
       their read state.
   * - 3
     - The noise estimate omits the sink's re-sampling for the two reads and
       the amplifier noise frozen on the column.
     - fixed, array figure open
     - The script adds both; the binding row stays on the cycle (297 e), and
       the array figure is above 300 e and listed.
   * - 4
     - gain_corners is judged on schematic netlists.
     - fixed
     - spot_integrator and spot_sink are drawn, and the channel bench runs
       their devices with the layout's wiring capacitance at every corner.
   * - 5
     - ts_code may change between the two reads of one cycle.
     - fixed
     - The sequencer latches ts_code at the start that begins a cycle and uses
       it for both reads. The logic bench changes the code between the two
       starts of a cycle (2,803 of 3,000 cycles) and checks SEL's width in
       both reads; the planted fault that reloads the code at every start
       is caught.

1.5 Review of the first landed design
-------------------------------------

The first landed channel was reviewed on its netlists, benches, scripts and
waveforms. The table below holds its findings, with the fix taken and the run
that covers each. Figures are schematic unless marked extracted, where the
drawn spot_integrator and spot_sink stand in with their wiring capacitance.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The noise row was judged on the bench's short cycle; in the array the
       sink gate is sampled again for each read, which puts the figure near
       900 e.
     - serious
     - The noise deck prints the array figure, every term from a simulation
       in the deck (transient charge gain, C_COL and gm from the run, the
       sink sample from the sampling state, the column term from the reset
       state). The sink gate is updated by charge sharing (a about 0.016)
       with direct acquisition on ACQ, which the sequencer asserts in the
       first wake after reset only; the sink is cascoded; the servo's
       flicker reaching VRST is cut by larger devices. The drawn sink keeps
       its sampled node SH clear of the share switch's drive, so that a row
       moves the held gate by 0.03 mV as on the schematic. The estimate's
       amplifier transfer carries the column's conductance (the pixel
       current that the amplifier's input noise modulates during the
       window), checked against a transient with a sine in series with the
       reference, and the read, sink-sample and column terms are referred
       through the pixel's gm·T_S/C_PIX, as the signal current is collected.
     - noise bench at typ (row noise, 356 e, not met, in signoff/pending;
       tests/test_noise.py holds the transfers to known answers); sink
       bench (share fraction, sink_phase_margin, sink_share_drift at five
       corners); sequencer bench (acq_first_wake).
   * - R2
     - A fixed replica current let G_i fall to 15.2 at slow_hot and rise to
       20.1 at fast_cold, and G_i sat at 18.4 at typical.
     - serious
     - spot_vrst holds the replica's transconductance at DI/DV (a slow gm
       loop), READ is 2/2 um so that the current it asks for stays within
       the sink's range, and the tap is trimmed to centre G_i at 20 on the
       drawn core (20.5 at typ, 19.6 to 20.7 over the five corners in the CI
       run of 2026-12-23, extracted).
     - channel bench at five corners (gain_typ, gain_corners,
       gain_stretch).
   * - R3
     - The servo returned a row's 16 pC in 1.2 ms, so full-scale rows sagged
       VRST by 21 mV.
     - serious
     - An output stage, a compensated VRST loop and 33 nF on the line.
     - servo bench at five corners: servo_rows (VRST error under a
       full-scale row every 33.3 us) and servo_phase_margin (loop broken by
       .ac); servo_startup bench.
   * - R4
     - Swing at slow_cold, 3 sigma: -0.52 V; the hold buffer's input pairs
       hand over with offsets 3 to 4 mV apart.
     - serious
     - The residual was traced block by block with the kit's mismatch held
       off in all but one block: the sink gives 94% of its variance (its
       degeneration resistors 70% of that, now 2 um wide), the pixel 6%.
       Holds switched straight onto OUT removed the crossover but settled
       in 2.2 to 3.0 us, beyond the 12 ticks. The hold buffer now has one
       PMOS input pair behind matched capacitive dividers, set to VREF while
       IRST is closed, with its input on OUT only while a hold is closed.
     - swing bench, 30 samples at slow_cold (+0.20 V at 3 sigma);
       integrator bench, hold_settle at five corners;
       doc/design_failures.rst 4.3.
   * - R5
     - The baseline sink had no cascode.
     - moderate
     - Cascoded master and output, degeneration re-split to about 0.26 V.
     - sink bench, sink_headroom at five corners.
   * - R6
     - The wake-up bench started from a failed operating point and took the
       settled level from its own run.
     - moderate
     - The deck runs a row, sleeps to the next row and wakes as the
       sequencer drives wake A; the settled level is a second run of the
       same state that woke 10 us earlier.
     - wakeup bench at five corners.
   * - R7
     - make sim CORNER=slow TEMP=0 failed from a clean shell.
     - moderate
     - TEMP is kept out of Icarus's environment, and make sim plots whenever
       the bench printed its figures.
     - tests/test_make.py (the rtl step with TEMP set); the logic bench,
       whose script runs Icarus without TEMP (make logic TEMP=0).
   * - R8
     - The channel deck took the reset level while asleep, and the leakage
       deck held PIX and VRST at a fixed level.
     - minor
     - The reset level is OUT just before IRST opens; the leakage deck runs
       the servo and holds the pixel at its VRST.
     - channel bench (reset_v); leakage bench at 70 C.

1.6 Matching in the drawn core
------------------------------

The table below holds the matching that the plan asks of the drawn
spot_integrator and spot_sink, how it is drawn, and what checks it.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Item
     - Drawn as
     - Cover
   * - Integrator input pair
     - Common centroid, ABBA twice, with a dummy at each end of the row.
     - signoff/spot_integrator.toml (LVS); tests/test_layout.py.
   * - Mirrors and folding sinks
     - Interdigitated with end dummies.
     - signoff/spot_integrator.toml and signoff/spot_sink.toml (LVS).
   * - C_F
     - Nine 4.815 um units in a 3 x 3 array inside a ring of 16 dummy
       units on VSS; each net joined along the rows and down one column.
     - signoff/spot_integrator.toml (LVS, which sums the units and drops
       the shorted dummies); tests/test_layout.py counts units and dummies
       in the schematic and the GDS.
   * - Sink master and output
     - Interdigitated transistors and their four degeneration pieces each,
       interdigitated in one row.
     - signoff/spot_sink.toml (LVS); swing bench with mismatch.
   * - Sink gate, MG and SH
     - Between grounded tracks and risers; the sampling and share switches
       in a short row of their own, EN and SHB clear of the sampled nodes.
     - sink bench on the drawn sink, row sink_share_drift at five corners.

1.7 Observations without a failing row
--------------------------------------

The auxiliary amplifier of the sink settles MG 3.7 mV lower at its 8 uA
tail in a normal row than at its 40 uA tail with ACQ high (sink bench, typ,
schematic and drawn), because its systematic offset follows the tail
current. After the first wake the held gate therefore walks about 3.7 mV
over some 60 rows (a share fraction near 0.017), about 11 nA of sink
current at the output's 3 uS. Only rows read in the first frame after reset
see it, as a shift of up to about 34 mV in the code-7 reset-read residual
between their two reads, so the first frame after reset should be
discarded. No bench follows the walk in array operation, and no row of the
specification depends on the first frame.

The channel deck's reset read is the first wake from its DC state, with
direct acquisition of the sink gate, while a read in array operation
follows about 20 us of sleep after the row before and updates the gate by
charge sharing. A copy of the deck with one cycle ahead of the measured one
(starts 33.3 us apart) reads G_i 19.975 against 19.919 (+0.28 %) and a
reset-read residual of 0.555 V against 0.543 V (channel deck, typ,
schematic with the extracted integrator and sink, 2026-12-23). The offset,
swing, inl and overrange decks likewise leave ACQ high in every wake.

1.8 Review of a low-passed VRST for the sink
--------------------------------------------

A change was proposed to lower the sink-sample noise: a copy of VRST,
low-passed by a pseudo-resistor onto a few picofarads in each column and
bypassed while ACQ is asserted, feeds the sink's replica. It was reviewed
from the specification, the plan and the proposal alone, and the findings
below were worked by hand. The change was tried on a branch and not taken
(design failures 4.1, fourth attempt), so none of the fixes is in the
design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - The replica's READ follows PDB, so at every wake its AMP draws about
       20 fC of channel charge from the floating node. On 3 pF the node
       sits about 4.9 mV low while awake once the pseudo-resistor has
       settled its mean, about 120 nA of sink error and 0.35 V of
       reset-read shift at code 7.
     - serious
     - A buffered replica gate, or a replica that never sleeps. Not taken.
     - None; the error builds over the filter's seconds, beyond any bench.
   * - V2
     - The pseudo-resistor charges the node at tens of millivolts a
       second, and the first ACQ after power-up shares 1,000 filter
       capacitors (3 to 5 nF) onto the 33 nF VRST line, which dips by
       about 0.1 V for longer than ACQ lasts.
     - serious
     - A bypass held closed from reset until the servo has settled. Not
       taken.
     - None.
   * - V3
     - The filter's own kT/C on 3 pF reaches the difference of two reads
       as 2kT/C·(1 - exp(-T_frame/RC)); at RC = 0.3 s the array figure is
       311 e, and meeting 300 e needs RC of about 0.5 s or more.
     - moderate
     - RC set from the filter's own noise, and the term carried by the
       noise script. Not taken.
     - None.
   * - V4
     - The bypass switch injects 0.5 to 1 fC when ACQ falls, 0.2 to
       0.3 mV on the node, a reset-read shift of 12 to 24 mV that differs
       by column.
     - minor
     - A half-width dummy switch; the tried block measured 0.009 to
       0.014 mV at the five corners.
     - vfilt bench on the branch, not in the design.

1.9 Review of the drawn core, the model and the datasheet
--------------------------------------------------------

The design with every row met but noise (356 e at typ) was reviewed on its
netlists, benches, noise script and sequencer, with runs at typ of the noise
bench, the servo bench, a .noise of spot_vrst alone on its line and an
operating point of the sink. The table below holds the findings that the
design now answers, with the bench that covers each. Figures are from
``signoff sim`` of this design (extracted integrator and sink) unless the
README or datasheet names the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R9
     - The sink sampled VRST while its own row was reset (SMP in ticks 0 to
       12 of wake A, RST in 4 to 11), so each column's held gate took a
       share of the row's reset dip and kept it for tens of rows, a smear
       below bright rows of up to about 2,500 e.
     - serious
     - The sink samples in wake B, which resets no row; only the first
       wake A after rst_n samples too, with ACQ, to acquire the gate
       before the first read. The servo's loop no longer integrates the
       line's own error, so a history of bright rows leaves VRST's
       recovered level where dark rows leave it (design failures 1.21).
     - smear bench and the project's row smear (at most 30 e at every
       corner; 6 to 20 e); logic bench (SMP high with RST only beside
       ACQ), sequencer bench, flow.
   * - R10
     - 206 e of the 241 e sink-sample term was VRST's noise, common to a
       row; 76 % of it came through the servo's gm loop.
     - serious
     - The gm loop is driven by a transconductor of about 0.1 nA tails and
       crosses over near 0.1 Hz, with a start-up copy at the former
       bandwidth selected by the new FAST pin, which the chip's reset holds
       high for 3 ms after power-up. Replica A has 64 fingers, the VRST
       amplifier's pair and loads four times the area. The noise script
       prints row_noise_e and pixel_noise_e beside the total.
     - noise bench (row_noise, at most 50 e at typ: 49.6 e, of which VRST
       43.6 e); servo bench (vrst_row_noise_e 39 to 48 e at five corners);
       servo_startup (1.25 to 2.80 ms).
   * - R11
     - VREF had no noise budget; the bench drove it through 1 kOhm, and its
       noise reaches every column of a row.
     - serious
     - The pin table states the density that VREF's source must meet
       (2.5 nV/sqrt(Hz) white, a 1/f corner at most 100 Hz). The noise
       deck writes that density, and the script puts it in place of the
       bench resistor's own noise in every state, as a row term.
     - noise bench (noise_vref_e 23 e at typ); tests/test_noise.py (a
       reference device at twice the density reads twice the electrons).
   * - R12
     - Both cascodes of spot_sink were in triode at typ (VCAS 1.401 V,
       13.7 mV across XOUTC against 127 mV of V_DSsat).
     - serious
     - VCAS 0.41 V lower from a strong-inversion diode on rppd, the
       degeneration re-split at about 0.14 V on rppd, larger loop
       compensation. The sink bench reads each cascode's V_DS and V_DSsat
       with kit probe devices at its terminal voltages, which works on the
       extraction too.
     - sink bench and the project's row sink_cascode (at least 50 mV at
       every corner; 58.9 to 103 mV), drawn sign-off of spot_sink.
   * - R13
     - The share fraction (0.0247) held the switches' charge; the
       capacitor ratio is 0.0149.
     - moderate
     - The noise deck steps VRST by +10 mV and then -20 mV ahead of two
       normal rows and takes the fraction from the difference of the two
       steps, so the switch charge drops out (0.0170 at typ). The smear
       bench's dark run of 30 normal rows after a direct acquisition
       prints the held gate's walk. At typ the share moves the gate by
       1,436 e referred to the input in the first row, -53.9 e in the
       second and -32.5 e in the thirtieth, 1.8 % less a row, so the
       first frame after reset is described apart in the datasheet.
     - noise bench (share_fraction in noise.txt); smear bench
       (gate_first_step_e, gate_second_step_e, gate_last_step_e).
   * - R14
     - The offset, swing, inl and overrange benches and the channel
       bench's reset read wake with ACQ high, which the array does only in
       its first wake after reset, so they judge the first frame.
     - moderate
     - Partly. The offset, inl and swing benches run the first wake as a
       cycle of its own and judge normal rows after it, as the overrange
       bench already did (design failures 2.21). The channel bench's reset
       read still follows the first wake. After one normal row the
       gate still walks by tens of microvolts a row; waiting out the walk
       needs about 200 rows, or a preset of the held gate and the sample
       to their periodic levels, which a first try missed (a preset of the
       gate alone landed 57 mV off, because the sample's own state moves
       the first share).
     - offset, inl, swing and overrange benches; the rest listed in
       signoff/pending.
   * - R15
     - The charge gain counts C_F's nine units, while the whole extracted
       feedback capacitance is about 5 % larger.
     - minor
     - The row keeps the charge on C_F, and the datasheet gives the gain
       on the whole feedback capacitance that the noise bench reads
       beside it.
     - datasheet section 8.1, from the run's noise.txt.
   * - R16
     - The measurement code's cases were built inside the tests.
     - minor
     - Small case files in tests/cases/, written by
       tests/cases/make_cases.py; a test reruns it and compares the files
       byte for byte.
     - tests/test_measure.py and the tests that read the cases.
   * - R17
     - The model bench carried its decks as Python strings, and two
       comments of spot_vrst were not true.
     - minor
     - The blocks, pixel, integrator and noise decks are plain decks in
       benches/model_*.sp, filled through an included file of .param
       lines; the model bench printed the same figures before and after
       the move. spot_vrst's comments give the currents, sizes and levels
       of its typical operating point.
     - tests/test_model_bench.py (the decks exist and hold no
       placeholders); model bench.

The integrator's term is now taken jointly with its copy in the sink
sample: the sample moves the sink current against the pixel's, so a slow
input noise of the amplifier partly cancels (the cross term reads -43 e at
typ). Its folding sinks are degenerated by about 0.1 V and its input pair is
490 um2 a side. With both, the term reads 114 e at typ against 163 e before.
