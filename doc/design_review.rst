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
     - pi bench 128-code sweep (pi_monotonic) and its skew transient across the
       quadrant boundaries and the 15 to 16 step
   * - R3
     - A first-order loop with five words of latency overshoots to 0.15 to
       0.17 UI at 200 ppm.
     - blocking
     - Second-order tracking with half-code proportional steps, a frequency term
       and a decimation of 1 to 4.
     - open: model rows track_phase and lock_failures, logic bench case at
       200 ppm (the logic is not built yet)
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
     - lane row lane_phase_gap; its planted clkrx delay fault is not built yet
   * - R7
     - With one code for data and edges, sweeping the data phase walked the loop
       back, so calibration measured loop dynamics.
     - major
     - Data interpolators take c + f and edge interpolators c, with f swept
       while the edges hold lock.
     - open: logic bench calibration cases (the logic is not built yet); the
       model prints the eye width at each CTLE code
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
       on three of them.
     - lane prints each sampler pair's data-to-edge spacing, pi bench with the
       real load
   * - R11
     - The lock budget was misadded, the driver's common-mode current was not
       budgeted, and the 15 to 16 weight step moves every unit.
     - minor
     - Budget corrected, the VCM buffer sinks 2.6 mA, the skew transient covers
       the 15 to 16 step.
     - bias bench (vcm error at 0 and 2.6 mA), pi skew transient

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
     - Open. The pi bench's skew transient (20 ps of bit skew) shows the size of
       the effect on the cell, but no retiming latch beside each interpolator
       is built yet, and the lane and the INL runs hold the codes static.
     - pending row ``pi_code_retiming``
   * - S2
     - With untrimmed amplifier offset a burst can start with the data samplers
       inside the crossing spread of the 1010 preamble, so every data sample
       reads 1, the detector sees no transition and the sequencer times out on a
       good burst.
     - major
     - Not built yet. The sequencer must count transitions in the edge word as
       well, and step c by 16 codes when edges toggle but data don't. The
       model's lock runs must include CTLE and LA offsets from mismatch runs.
     - pending row ``burst_start_offset``
   * - S3
     - The lane carries one demux and one deserialiser cell, so the divided
       clocks are lightly loaded, and its full stream is in group B, which has
       200 ps more hold margin than group A.
     - major
     - Partly handled. The deserialiser shifts on ck rising and loads its outputs
       on ck falling once a word, and the logic reads them on wck rising. The
       lane stands capacitors in for the slice's other clock loads, and no run
       yet checks setup and hold for group A at every corner.
     - pending row ``stream_group_timing``
   * - S4
     - The deserialiser outputs and the logic share one word-clock edge with no
       agreed timing, so at the fast corner some logic inputs can take the new
       word and others the old one.
     - major
     - Not built yet. The deserialiser outputs change 1.00 to 1.03 ns after wck
       rises (deser bench at ff), and the logic's flow must be constrained with
       those minimum and maximum output delays at the matching corners.
     - pending row ``deser_logic_timing``

3. Changes to the plan during design
====================================

Two changes made while the cells were designed depart from the plan. Neither
has had a review of its own yet, so both stand in the pending list under
``plan_changes_review``.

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
