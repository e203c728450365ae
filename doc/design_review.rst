..  ==========================================================================
..  doc/design_review.rst : review findings and the runs that cover them
..  ==========================================================================

=============================
fanburst design review record
=============================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn. Each finding below has the
failing case that showed it, its severity, the fix carried into the design, and
the test or run that covers it. A finding marked open has no covering run yet
and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The LA drove the samplers through a follower and the retimer drove demux
       clocks at data level, so clock pairs saturated or forward-biased by about
       0.9 V and the tails ran below ground.
     - blocking
     - Levels are set port by port. The LA drives the samplers from its load
       resistors, and the divider has follower outputs for demux clocks and a
       data-level output for the clock converter.
     - stress bench rows stress_vce and stress_vbc at every corner, the lane at
       typical, the divider bench with real demux clock inputs
   * - R2
     - A fixed unit always on I gave 126 distinct phases, and reflecting all five
       weight bits flipped 11111 to 00000 at each quadrant boundary.
     - blocking
     - The fixed unit follows s0 to the leading input and the weights are
       reflected in odd quadrants, so only the fixed unit and one sign change at
       a boundary.
     - pi bench 128-code sweep (pi_monotonic) and its retimed transient across
       every quadrant boundary and every carry in both directions
       (pi_skew_codes, finding L12)
   * - R3
     - A first-order loop with five words of latency overshoots to 0.15 to
       0.17 UI at 200 ppm.
     - blocking
     - Second-order tracking with half-code proportional steps, a frequency term
       and a decimation of 1 to 4.
     - model rows track_phase and lock_failures at every corner, with the
       latency that the RTL reports (5 words); logic bench case tracking_200_ppm
   * - R4
     - Stage 2's emitters sat above VDD, forward-biasing the pMOS switch wells,
       and stage 1's collector-emitter voltage reached 1.725 V.
     - blocking
     - Stage 1's load carries a common-mode drop so both stages' switch nodes sit
       near 0.9 V.
     - ctle bench prints the switch node voltages, stress bench rows at every
       corner
   * - R5
     - About 180 UI were simulated for 173 bits, so the channel delay left too
       few bits at the samplers and the stream.
     - blocking
     - The run length comes from the fitted channel delay, stream bits are
       counted one by one, and a stop time before the last bit's arrival is
       refused.
     - lane rows lane_tt_bits, lane_bits and lane_stream_bits, and the lane's
       unit test of the run-length rule
   * - R6
     - The model held no absolute delays, so the open-loop lane could sample
       outside a 0.45 UI eye at some corner.
     - blocking
     - The model takes the insertion delays from benches at the same corner with
       the lane's loads.
     - lane row lane_phase_gap; the planted clkrx delay was dropped as its test
       (finding L5), and the planted interpolator weight fault moves the model
       row track_phase instead
   * - R7
     - With one code for data and edges, sweeping the data phase walked the loop
       back, so calibration measured loop dynamics.
     - major
     - Data interpolators take c + f and edge interpolators c, with f swept
       while the edges hold lock.
     - logic bench cases calibration_picks_inner_code and
       data_offset_shows_errors (long channel at CTLE code 2, whose error-free
       range of f is about 0.47 UI, because at code 5 it is about 0.72 UI and a
       0.3 UI offset stays error-free); the model bench prints the eye width at
       each CTLE code
   * - R8
     - Sharp 36 ps current steps interpolated through a 20 ps summing node gave
       0.16 to 0.36 UI INL.
     - blocking at ff
     - The edge is shaped at the summing node, sized at the fast corner, with a
       restoring follower buffer.
     - pi bench at ff (pi_inl), unit test of the interpolation against a sine
       and a one-pole 20 ps case
   * - R9
     - The plan's bench times summed to about 190 CPU minutes.
     - major
     - Per-bench CPU budgets, the 20 dB transistor lane as a make target, faults
       aimed at the shortest bench.
     - every bench prints its CPU time
   * - R10
     - The divider loaded one interpolator only, shifting its phase by 1 to
       4 ps.
     - minor to major
     - Every interpolator carries the same load, with dummy divider clock inputs
       on three of them (cell divider_in: the divider's clock-pin network, clock
       pairs and tails, mirrored from the interpolator's own reference), in the
       lane and in the characterisation.
     - lane prints each sampler pair's data-to-edge spacing (49.99 to 50.02 ps
       at tt with the dummies, lane run of 2026-12-21 before extraction), pi
       bench with the real divider; unit tests that no interpolator output
       carries a capacitor stand-in
   * - R11
     - The lock budget was misadded, the driver's common-mode current was not
       budgeted, and the 15 to 16 weight step moves every unit.
     - minor
     - Budget corrected, the VCM buffer sinks 2.6 mA, the retimed transient
       covers every carry.
     - bias bench (vcm error at 0 and 2.6 mA), pi bench row pi_skew_codes

2. Cases from the second reading of the plan
============================================

A second reading of the plan found four more cases. None was simulated when it
was raised. The table gives each case, what the design does about it now, and
the run or pending row that carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - State
     - Covered by
   * - S1
     - The code bits reach each interpolator from routed standard cells with no
       retiming, so a 15 to 16 step with w4 early by 200 ps holds a weight of 31
       for that time and throws a sampling edge by up to 15 codes.
     - major
     - Open. The pi bench's skewed code changes now land 40 ps after the output
       edge, inside its sweep, and with 20 ps of bit skew the 15 to 16 carry
       moves one output period by 2.71 steps at tt. No retiming latch beside
       each interpolator is built yet, and the lane and the INL runs hold the
       codes static.
     - pending row ``pi_code_retiming``
   * - S2
     - With untrimmed amplifier offset a burst can start with the data samplers
       inside the crossing spread of the 1010 preamble, so every data sample
       reads 1, the detector sees no transition and the sequencer times out on a
       good burst.
     - major
     - Built. The sequencer counts transitions in the edge words as well, and
       moves c by 16 codes once when the edge words show more transitions than
       the data words over two words. The model's lock runs carry 17 mV of
       input offset, three sigma of the CTLE and LA spread before the LA's
       input devices were enlarged.
     - logic bench case start_in_crossing_window (60 mVppd preamble, 5 mV
       offset); model rows lock_failures at every corner
   * - S3
     - The lane carries one demux and one deserialiser cell, so the divided
       clocks are lightly loaded, and its full stream is in group B, which has
       200 ps more hold margin than group A.
     - major
     - Built. The lane carries the slice's clock loads as real cells (a full
       demux on every sampler, the deser and fifteen deser input stages), and
       prints the setup and hold of both groups at the deser pins at every
       corner. Group A's data first reached the deser 18 to 22 ps before the
       shift edge, because group A and the clock converter share the
       divide-by-two (doc/notes/lane-group-timing.md), so the converter now
       takes the divide-by-two inverted.
     - lane figures group_a_setup_ps, group_a_hold_ps, group_b_setup_ps and
       group_b_hold_ps at every corner
   * - S4
     - The deserialiser outputs and the logic share one word-clock edge with no
       agreed timing, so at the fast corner some logic inputs can take the new
       word and others the old one.
     - major
     - Not built yet. The deserialiser outputs change 1.497 to 1.544 ns after
       wck rises, at every corner and both temperature ends (deser bench), and
       the logic captures them on wck rising. The logic's flow must be
       constrained with those minimum and maximum output delays.
     - pending row ``deser_logic_timing``

3. Changes to the plan during design
====================================

The changes below were made while the cells and the logic were designed and
depart from the plan. They were read in the review of section 5, whose
findings D7, D8, D13, D14 and D15 came from them, and D16 and D18 from the
reduced extraction and the lane's stand-in loads.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - The CTLE's pMOS switch wells are tied to their own emitter nodes instead
       of VDD, and stage 2's emitters sit at 1.0 to 1.25 V.
     - With VDD absent at power-up the wells tied to VDD forward-biased and
       pulled the collectors down, and 20 ps code edges kicked the emitters to
       1.61 V (doc/notes/ctle-switch-wells.md, ctle-code-change.md).
     - stress bench front fixture at every corner, ctle bench
   * - Loads that the lane does not instantiate as cells (the other demux and
       deserialiser clock inputs, the divider's clock inputs on three
       interpolators) are capacitors sized from a pin-load run of the real
       cells.
     - The lane's CPU time. A capacitor does not carry a latch's
       bias-dependent input load, which the divider note describes.
     - lane prints each stand-in load in fF; the pending row
       ``stream_group_timing``
   * - The deserialiser's word register is four rising-edge flops with a
       multiplexer in front, loading on the same ck edge as a shift, instead
       of latches that load half a period after it. The clock pins lost their
       rppd filter.
     - At ss the word enable settled in 750 ps against 652 ps available, so the
       latches loaded twice in one word (doc/notes/deser-word-load.md), and with
       the real pin charge the filtered clocks stopped
       (doc/notes/deser-clock-pin.md).
     - deser bench rows deser_errors, deser_loads_low and deser_loads_high at
       every corner and both temperature ends
   * - The LA's first-stage input devices are eight separate npn13G2 instances
       of Nx=1 each, and the second stage's four.
     - The kit draws one area mismatch per instance whatever its Nx, so only
       separate instances average the offset down
       (doc/notes/la-input-offset.md).
     - laff bench row laff_offset_3sigma at every corner
   * - The CTLE's c2 switch is split into two halves with their wells on
       opposite emitters.
     - One well on one emitter made that emitter's load and the switch's body
       effect depend on the signal's sign (doc/notes/ctle-edge-skew.md).
     - ctle bench slicing_level_mv and edge_skew_ps, stress bench row
       stress_lv (1.318 V at ff, 105 C, on xctle.xmc1)
   * - Each divider clock pin reaches its bases through a 4 kohm rppd bypassed
       by 150 fF, with 26 kohm to vss.
     - The interpolator put the clock high level at the latch emitter node, and
       its outputs float near 0.5 V at power-down
       (doc/notes/divider-clock-level.md).
     - stress bench row stress_vbc, divider bench at both temperature ends
   * - The sequencer moves c by 16 codes once when the edge words show more
       transitions than the data words over two words, not only when the data
       do not toggle, and each search step votes on two words. Tracking
       starts with ten words at a decimation of 1, whatever the register
       holds, and lock is declared three decisions later. Linear settling and
       the lock decision take 544 UI against the plan's 260 UI, and the worst
       lock takes 1,856 UI.
     - Starts near the crossing on a wide eye passed the transition count and
       searched the wrong way, stale votes after the search carried c past
       centre as the lock flag rose (doc/notes/logic-lock-margin.md), and at
       200 ppm the lock flag rose while the phase still lagged by 0.19 UI
       (doc/notes/logic-acquisition-200ppm.md).
     - model rows lock_short, lock_long, lock_failures and track_phase at
       every corner


4. Findings on the first lane
=============================

The first transistor lane was reviewed after it landed, with one reading of
the cells, one of the benches and measurements, and one set of measurements
made independently from the lane's own waveforms. Each finding below gives
its failing case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``make build`` compared regenerated channels with the committed ones as
       text, and 24 lines differ in the tenth digit on another machine.
     - blocking
     - The generator states its precision (10 significant digits) and the
       check compares number by number within 1e-6 relative.
     - unit tests: a 1e-9 change passes, a 1e-4 change fails; ``make build``
   * - L2
     - The D2 stream check tried every base and kept the best, so a wrong
       sampler, output or slip scored no errors.
     - blocking
     - Every data sampler and D2's stream are judged against the bit sent at
       their own decision instants, placed by the stream map and the demux
       clock. One whole-UI latency, taken from D0, serves the whole lane, and
       only the stream's word latency is free.
     - unit tests in tests/test_lane.py and tests/test_agreement.py (a wrong
       sampler, a wrong output, a slip and reversed positions count errors); on
       the tt waveforms of a lane run a wrong sampler gave 7 errors, a wrong
       output 5 and a one-UI slip 3
   * - L3
     - The lane read the deser words half a word from their changes, and at ss
       the word latches loaded twice in one word because the word enable
       settled too late.
     - major
     - The word register is four rising-edge flops with a multiplexer, loading
       once a word on the same ck edge as a shift (section 3). The lane reads
       q0 to q3 at the rising word-clock edge where the logic captures them
       and prints setup and hold to it.
     - deser bench rows deser_errors, deser_loads_low and deser_loads_high at
       every corner and both temperature ends; the lane's word_setup_ns and
       word_hold_ns at every corner
   * - L4
     - The eye gaps, phase gap and per-cell power lived in the lane bench with
       no test.
     - major
     - The eye gaps and the phase gap are functions in fanburst/agreement.py,
       and the per-cell power sum in fanburst/lane.py prices absent
       converters as data converters.
     - tests/test_agreement.py and tests/test_lane.py (known answers, the
       denominator and the sign, garbled inputs)
   * - L5
     - The phase gap was folded modulo 1 UI, and the planned clkrx delay fault
       is compensated by the characterisation.
     - major
     - The phase gap is judged unfolded against the designed latency. The
       clkrx fault is dropped, and the planted interpolator weight fault
       (pi_msb_weight) moves the model row track_phase.
     - the one-UI slip case in tests/test_agreement.py; fault pi_msb_weight
       on track_phase
   * - L6
     - Samplers, demux and divider sat on a ramped VCC while their drivers sat
       on the full one, and the ff lane stopped.
     - blocking at ff
     - Every CML cell sits on the one VCC, started from the operating point at
       60 % of VCC and ramped with the driver's common mode
       (doc/notes/lane-ff-stop.md). The later ff stops, in the CTLE and LA
       pairs, come from ngspice-45's VBIC with self-heating, which loses
       Newton convergence in the hottest HBTs at VCC 2.625 V. Every run now
       takes the frozen thermal state of finding D5, and the lane runs once
       (doc/notes/lane-ff-step.md, doc/notes/thermal-frozen.md).
     - lane rows at ff; stress bench power sequence on one VCC
   * - L7
     - The divide-by-two slave's clock transistor reached 0.435 V of
       base-collector forward bias at ff.
     - blocking
     - Each divider clock pin reaches its bases through a level shift that
       puts them about 0.2 V lower (section 3).
     - stress_vbc at every corner and both temperature ends (0.394 V worst,
       on the bias cell at ff, 105 C; 0.107 V worst on a divider clock
       transistor)
   * - L8
     - No bench reached VCC 2.375 V at -5 C or 2.625 V at 105 C.
     - major
     - The stress, laff, divider, demux, c2c and deser benches also run at the
       other end of the temperature range and print the worst of the two. The
       crossed corners were run once outside CI.
     - those benches at ss and ff; doc/crossed_corners.md (``make crossed``)
   * - L9
     - The stress bench loaded blocks with capacitors.
     - major
     - Four fixtures load each block with its real next stage, with the
       deviations stated in doc/notes/stress-real-loads.md.
     - stress rows at every corner
   * - L10
     - The bias cell serves 32 of the slice's 44 tails.
     - major
     - bias has 44 outputs, one for every tail of the full slice, and no spare.
       In the lane every tail takes one, and the 14 outputs of the converters
       that the lane does not carry end in copies of the converter's reference
       diode (doc/notes/bias-44.md).
     - bias bench with every output loaded by the diode it serves
       (bias_error 0.39, 0.45 and 0.44 % at tt, ss and ff, runs of
       2026-12-21); unit test that the lane uses each of the 44 outputs once
   * - L11
     - clkrx's resistor tail follows the bench's common mode.
     - major
     - The tail is an sg13_hv nMOS mirror of clkrx's 50 uA reference, which
       has no base-collector junction to forward-bias while VCC ramps
       (doc/notes/clkrx-tail.md).
     - pi bench figure clkrx_swing_mv at every corner (270, 288 and 253 mV at
       tt, ss and ff, runs of 2026-12-21); stress rows at every corner
   * - L12
     - The interpolator's code bits are not retimed, and a carry moves all 31
       units.
     - blocking in tracking
     - A retiming bank beside each interpolator (cell pi_ret) takes the code on
       the word clock's falling edge, half a word after the logic launches it,
       with drivers scaled to each pin. The weight gates now swing from
       0.55 VDD, so a carry no longer starves the unit sources, and the gate
       capacitors of bits 2 to 4 were matched so every bit crosses together
       (doc/notes/pi-retime.md).
     - pi bench row pi_skew_codes, at most 2 codes at tt, ss and ff, with
       200 ps of skew into the bank on every carry and quadrant boundary in both
       directions; fault pi_retime_slip (w4's flop on the wrong edge). Met on
       the schematic (0.64, 1.32 and 0.51 codes, pi bench runs of
       2026-12-21); on the first drawn interpolator it was missed (2.63 and
       2.29 codes at tt and ss) because of the decode's kick into the
       switch buses, and it is met on the redrawn one (finding D1, pi_skew
       bench, doc/notes/pi-skew-bench.md)
   * - L13
     - laff's 33 runs and the pi bench's 8 took 52 CPU minutes together.
     - major
     - laff uses smooth clocks and one transient, the pi bench runs its skewed
       code changes inside its sweep. Neither reached its CPU target
       (doc/notes/laff-cpu.md, doc/notes/pi-bench-cpu.md).
     - each bench's printed cpu_s; pending row ``ci_cpu_minutes``
   * - L14
     - The LA's input offset had a one-sigma spread of up to 5.7 mV, because
       the kit draws one mismatch per HBT instance.
     - major (yield)
     - The first stage's input devices are eight separate instances and the
       second stage's four (section 3).
     - laff_offset_3sigma: 6.85, 8.90 and 8.30 mV at tt, ss and ff (limit
       10 mV), worse of both temperature ends
   * - L15
     - The CTLE output's best slicing level was +14.8 mV and falling edges
       came 7 ps late at the samplers.
     - major (margin)
     - Almost all of it comes from the pattern (the pattern and its
       complement flip both signs); the circuit's own part, from one CTLE
       switch well on one emitter, was removed by splitting the switch. The
       interpolator outputs' skew came from the benches' start: with the bench
       phases standing still at the operating point, one HBT of every pair
       starts hot and self-heating leaves a duty error that decays over tens of
       nanoseconds. The bench phases now grow from zero swing, so both halves
       start even (doc/notes/pi-output-skew.md).
     - ctle bench slicing_level_mv and edge_skew_ps; the lane's
       sampler_input_level_mv, sampler_input_skew_ps and each interpolator's
       output_skew_*_ps; pi bench output_skew_ps


5. Findings on the drawn interpolator, the logic and the plan changes
=====================================================================

The work after the first drawn interpolator was read in four parts: the
drawn interpolator and its code path, the lane with its thermal state and CI
cost, the logic with its readiness for the stock flow, and the changes of
section 3. The readings ran small decks (the reduced extraction on its own,
a two-stage CML deck with and without self-heating, the loop's Python twin,
and a placement of the logic on the kit's slow library). D7, D8, D13, D14
and D15 came from the reading of section 3's changes, so those changes now
have had their review. A finding marked open has no covering run yet and
stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Full-swing decode outputs ran beside ibus and qbus and kicked about
       16 to 18 fC into them at a carry, so the carry moved the first edge
       2.3 to 3.7 codes the wrong way.
     - serious
     - The decode sits inside its own substrate-tie ring, and only filtered
       gate lines enter the unit-cell array, behind a vss shield.
     - pi_skew bench row pi_skew_codes at tt, ss and ff on the redrawn
       extraction (1.84, 1.57 and 1.30 codes in the CI run of commit
       b593257, after the gate capacitors of bits 2 to 4 were cut,
       doc/notes/pi-skew-bench.md); no decode net couples into the buses
       (doc/notes/pi-floorplan.md)
   * - D2
     - The sweep changed a code's pins 150 ps before its predecessor's
       measuring edge, so four codes read a moved edge and stepped back at ff.
     - serious
     - Each code's pins change just after its predecessor's measuring edge,
       and every code is held two periods.
     - pi bench rows pi_monotonic and pi_inl at tt, ss and ff (128 codes
       and 0.040, 0.038 and 0.051 UI in the CI run of commit b593257)
   * - D3
     - The layout script assigned every net a channel track and kept its own
       copy of the netlist, which put ibias between the buses and made them
       about 2 mm long.
     - serious
     - A hand-placed floor plan in explicit coordinates that reads the device
       sizes from the cell's netlist.
     - the wiring capacitance of each named net against its aim
       (doc/notes/pi-floorplan.md); the block's area
   * - D4
     - The binary unit sources sat in five rows with no common centroid and
       no dummies.
     - serious
     - One array of unit cells in common-centroid order with edge dummies.
     - the layout plot; the centroid table in doc/notes/pi-floorplan.md;
       tests/test_layout.py
   * - D5
     - Lane figures came from HBTs at ambient while the characterisation ran
       with self-heating, and failed attempts cost about 1,500 to 2,000 CPU
       seconds a run.
     - serious
     - Every transient runs on a frozen thermal state taken from a balanced
       operating point with self-heating, in one attempt.
     - the frozen against full self-heating deck at ff, within 0.13 ps and
       0.08 % (doc/notes/thermal-frozen.md); unit test that every npn13G2
       of a frozen netlist carries its dtemp; the lane at tt, ss and ff in
       one attempt each (CI run of commit b593257)
   * - D6
     - The phase gap compared the mean of four data samplers with D0's
       prediction, so one sampler 0.4 UI off passed.
     - serious
     - The gap is taken per data sampler against the model's prediction for
       its own code and output, and the worst is printed.
     - lane row lane_phase_gap (0.054, 0.075 and 0.080 UI in the CI run of
       commit b593257); unit test with one sampler moved 0.4 UI
   * - D7
     - The model applied a new code to the whole next word, while the
       retiming bank delivers it two thirds of the way in.
     - serious
     - The model applies each change at its bit, per corner.
     - model rows lock_failures and track_phase at tt, ss and ff with the
       bank's delay measured at the corner (code delay 2.05, 2.22 and
       1.93 ns; 0 failed starts; tracking 0.129, 0.124 and 0.129 UI; model
       bench runs of 2026-12-22); unit tests of the period at which a change
       lands
   * - D8
     - Lock was counted in decisions, so the lock rows held at the default
       decimation only.
     - serious
     - Lock declared after the latency and two decisions at the set
       decimation; the lock rows at every allowed setting.
     - model rows lock_short and lock_long at the one setting the registers
       keep, 1,920 UI at tt, ss and ff (model bench runs of 2026-12-22);
       the other settings on the loop's twin (doc/notes/model-lock-settings.md,
       doc/registers.md)
   * - D9
     - The frequency term learnt in the fast words was applied once a
       decision after them, halving its rate at decimation 2.
     - serious
     - Rescale the frequency term when the fast words end.
     - lock_failures at tt, ss and ff, 0 of 2,000 starts (model bench runs
       of 2026-12-22); unit test of the rescale at the allowed decimation
   * - D10
     - A preamble followed by silence locked and never timed out.
     - serious
     - Lock decisions count only with transitions, the time-out runs until
       lock, and the detection threshold rises to 48 to 56.
     - logic bench case silence_after_preamble_times_out (timed out after
       92 words, no lock); detection threshold reset value 52
   * - D11
     - The reset test sampled the outputs once and missed internal flops
       without reset.
     - serious
     - Unknowns counted on every edge for 64 cycles after reset, with a
       register walk.
     - fault logic_missing_reset (the reset of the checker's error count
       removed) read 576 unknown outputs on the merged logic, where the
       single-sample test read 0
   * - D12
     - On the kit's slow library the logic misses its 3.2 ns cycle by 7.9 ns.
     - serious
     - Pipelined checker, calibration bookkeeping and loop adders.
     - open: flow row flow_setup_slow, -0.337 ns on the routed logic in the
       CI run of commit f41534f (-1.43 ns before the restructuring of the
       vote sign and code selects, at the clock tree stage,
       doc/notes/logic-load-select-timing.md); flow_setup_fast (0.879 ns),
       both hold rows, the derate and zero violations are met
   * - D13
     - The divider's tails sit near triode at ss and -5 C.
     - minor
     - A tail with a lower saturation voltage, or less level shift.
     - open: divider bench printing the tail's drain voltage
   * - D14
     - The deser bench's word clock leaves out the retiming banks' pins.
     - minor
     - The four banks, whole, on the deser bench's word clock, their codes
       held and their outputs into the interpolator's pin filters.
     - the deser bench's printed delays, 1.472 to 1.531 ns over tt, ss and
       ff at both temperature ends (runs of 2026-12-21), 14 to 25 ps
       shorter than without the banks; unit tests of the bench's deck
       (doc/notes/deser-capture-edges.md)
   * - D15
     - No bench pairs VCC and VDD at opposite ends, where the CTLE's c2
       switch leaks and xctle.xmc1 reads 1.318 V.
     - minor
     - The stress and CTLE benches also run with the supplies at opposite
       ends.
     - open
   * - D16
     - The reduction added drain area to drain area where alternate fingers
       swap drain and source.
     - minor
     - Junction areas and perimeters summed by terminal net.
     - unit test with two fingers that swap drain and source; one sweep at
       tt on Magic's netlist against the reduced one (INL 0.0410 against
       0.0404 UI, doc/notes/pi-reduce-junctions.md)
   * - D17
     - The retiming bank's w0, w1 and s0 slices drove their pin filters about
       twice as hard as w2 to w4.
     - minor
     - w0, w1 and s0 slices doubled and s1 one more.
     - pi_skew_codes
   * - D18
     - The lane read each sampler by its sign and carried a full demux on all
       eight samplers.
     - minor
     - Samplers without a stream end in demux_in, the remaining demux clock
       inputs are real clock input stages, and the smallest output swing at
       the read instant is printed.
     - the lane rows at tt, ss and ff; unit tests of the swing figure (0.94
       of the nominal swing or more in the CI run of commit b593257)
   * - D19
     - The retiming fault reran the whole pi bench at three corners.
     - minor
     - The retimed transient is a bench of its own, pi_skew.
     - fault pi_retime_slip on pi_skew_codes, caught in the CI run of commit
       b593257
   * - D20
     - burst_start, reset and the register port had no synchroniser, and the
       twin was not compared on every register-visible value.
     - minor
     - Synchronisers, a held error count, a stepped override and a fuller
       twin comparison.
     - logic bench cases registers_read_after_lock,
       prbs_count_held_in_preamble, burst_start_held_high_starts_once and
       override_moves_in_search_steps, and the twin compared on freq, the
       calibration result, the error count, read data and acknowledge at the
       default integral gain (17 of 17 cases passed, logic bench run of
       2026-12-22)
   * - D21
     - A frozen state taken with the inputs at a full level gives a pair's on
       device twice its mean rise, a built-in offset of tens of mV.
     - serious
     - The operating point is taken with every differential input and clock
       balanced, and the largest rise difference within a pair is printed.
     - that printed figure, under 0.06 K in every bench once the fixture ran
       on the nominal libraries; the frozen against full self-heating deck
   * - D22
     - The plan's bench table added to about 200 CPU minutes against 120.
     - serious
     - The aim is 30 minutes on eight cores and about 200 CPU minutes, with
       120 kept as the goal; no lane attempt or fault reruns more than it
       must.
     - ci_cpu_minutes and ci_wall_minutes that .ci/run prints (257.6 and
       47 in the CI run of commit 2146cca, pending row ci_cpu_minutes)
   * - D23
     - The RTL votes in every search step on a word partly sampled on the old
       code.
     - serious
     - Search steps and the lock window wait for the first word sampled
       wholly on the new code.
     - the logic bench's lock cases fail on any search vote or counted lock
       decision taken on a word that holds a code change; none in the run of
       2026-12-22
   * - D24
     - A fixed lock window would reach about 1,920 UI at every decimation.
     - minor
     - Two decisions at the set decimation, and a register that refuses a
       decimation the model does not fit.
     - the register block keeps decimation 2 and settle 7 only, where the
       model's lock rows hold (doc/registers.md)
   * - D25
     - laff_offset_3sigma bounded only the positive side.
     - minor
     - A second row bounds the negative side at -10 mV.
     - laff_offset_3sigma and laff_offset_3sigma_low at tt, ss and ff (7.37
       and -6.42, 9.44 and -8.03, 8.88 and -7.57 mV in laff runs after the
       CI run of commit b593257)
   * - D26
     - A burst opening with 16 bits of 1010 then PRBS7 is never detected;
       no document gave the needed preamble.
     - minor
     - The register description states the preamble rule; the README's
       results the lock rows' 512-bit preamble.
     - documents only
