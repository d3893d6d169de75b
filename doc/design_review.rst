.. ---------------------------------------------------------------------------
.. design_review.rst    review findings of the Outcal plan
.. ---------------------------------------------------------------------------

=====================================
Outcal design review
=====================================

1 Findings
==========

The plan was reviewed before design work by readings that had only the
specification and the plan. Each finding below names its failing case, its
severity, the fix that the design carries, and the bench or run that covers
it. A finding whose covering run is not built yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.08 V core, the cross-coupled shifter's PMOS-charged node
       crosses 50 % about 1 ns after the NMOS-pulled node. The trim cannot
       see the difference, so the dead-time sum or the turn-off delay
       exceeds its limit.
     - high
     - Both shifter nodes set and reset an sg13_hv latch (``dt_hvlatch``),
       so both output edges start with an NMOS pull-down.
     - ``chain`` row ``chain_skew`` (at most 0.4 ns) at every corner, and the
       locked dead-time and turn-off rows of ``whole``.
   * - R2
     - A decision latch transparent while clk is high reopens at the rising
       edge where the SAR samples ``dec``. A lost race reads every trial as
       slow and the code ends at 31.
     - high
     - A second ``dt_latch`` transparent while clk is low, so ``dec`` moves
       only after the falling edge.
     - ``whole`` at every corner (code and ``cal_cycles`` printed). The flow's
       hold slack on ``dec`` is pending with the flow.
   * - R3
     - A PWM edge inside the 1.3 ns window while a transparent q latch
       passes trip gives a runt on one side and an early turn-on on the
       other. An edge just after the window restarts a ramp that is still
       resetting.
     - high
     - q is a flip-flop clocked by the rising edge of trip, and the start is
       gated by ``ready``.
     - ``edge`` bench (PWM pulses of 8 to 16 ns), pending at ss_cold and
       ff_cold with the real core.
   * - R4
     - At ss, -40 C, 1.08 V core and 3.6 V driver the shifter PMOS is 1.33
       times stronger than at 3.0 V, so a ratio sized at 3.0 V fails to flip.
     - medium
     - The shifter is sized at that crossing with 4 sigma of mismatch.
     - ``chain`` row ``chain_flip_3v6`` at ss_cold with vddh = 3.6 V.
   * - R5
     - With vddh present and vdd ramping from 0 or dipping below 0.95 V, the
       shifters keep a random state and both outputs can rise together.
     - medium
     - ``dt_uvlo`` clears both HV latches while vdd is below about 0.9 V.
     - ``startup`` bench, pending.
   * - R6
     - A steering PMOS with its gate at ground holds the cascode drain one
       Vsg above ground and leaves 0.48 V for source and cascode at ss_cold.
     - medium
     - The cascode is the steering switch, its gate toggled between ``vbc``
       and vdd.
     - ``core`` row ``core_monotonic`` over all 32 codes at every corner.
   * - R7
     - A ``whole`` deck with a 10 ps step takes about 14 minutes of CPU and
       puts CI over its time.
     - medium
     - ``whole`` ends after one PWM rise and fall, with a step near 100 ps.
       Planted faults aim at the short benches.
     - CPU time of each bench in the README, and the CI log.
   * - R8
     - At ff_cold and 3.6 V, sg13_hv devices shorter than the kit's rated
       lengths carry the whole driver supply.
     - medium
     - Every sg13_hv device on the driver supply uses at least 0.6 um
       (NMOS) or 0.5 um (PMOS).
     - Test ``netlist.hv_gate_length`` on the driver netlists, and the
       ``output_edge`` row at ss_hot.

2 Second reading
================

A second reading of the plan raised the cases below. Each was run on the
shortest bench that shows it, and each held, so the design carries a fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - pwm rises, the q flip-flop samples 1 at trip, and pwm falls in the
       0.2 ns before q moves. pwm xor q then stays high, the ramp never
       resets, no new trip edge comes, and both outputs stay off. Variants
       of ``dt_edge`` without the fix left the requests unsettled on a
       10.55 ns pulse in the ``edge`` testbench.
     - high
     - ``ready`` is cleared by every trip and by start falling before the
       reset timer has run out, so each start follows a full ramp reset
       and the late edge gets its own dead time.
     - ``edge`` rows ``edge_settled`` and ``edge_no_overlap``, with a fine
       sweep of pulse widths around the trip instant. The testbench uses a
       behavioural stand-in for the core.
   * - S2
     - The cross-coupled shifter holds both nodes low for 0.6 to 1.5 ns on
       every edge, so a level-sensitive latch with either input dominant
       waits for the slow PMOS on one edge. With a set-dominant latch the
       turn-off was 0.8 ns later than the turn-on at tt and ss_cold.
     - high
     - ``dt_hvlatch`` accepts set only while a delayed copy of its state is
       low and reset only while it is high. The copy outlasts the both-low
       interval by at least 0.46 ns at every corner. An input pulse shorter
       than the copy delay is stretched to it.
     - ``chain`` row ``chain_skew`` at every corner and at ss_cold with
       vddh = 3.6 V.
   * - S3
     - ``ready`` was to rise once the ramp is within 1 % of ground, about
       3 mV at 1.08 V. No logic gate senses that, and the DAC current
       through the reset switch already holds the ramp near 5 mV at code
       31, so a comparator would either block PWM or pass a charged ramp.
     - high
     - The reset is timed instead of sensed. ``ready`` rises through six
       kit delay cells after start falls, only while trip is low, and
       ``dt_edge`` has no ramp input.
     - ``edge`` figure ``edge_ready_margin_ns`` against the stand-in reset,
       and the ``whole`` runs at every corner. A margin against the real
       reset switch at every corner is not measured yet.

3 Review of the first cut
=========================

The first cut of every block on transistors was reviewed against the
specification and its own runs. The findings and the extracted runs of the
drawn core are listed below. Each has a test or run that covers it, and the
design carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``whole`` at ff, 1.32 V, 125 C and 3.6 V printed ``works = 0`` and
       ``flips = 0`` although both outputs and all shifter nodes switched
       once per PWM edge. The crossing count ``mean(mask) * length(mask)``
       reads 0.9999999999999999 for about one vector length in seven.
     - high
     - ``m_count`` in ``tb/measure.inc`` rounds the count, and so does the
       transition count of ``edge``.
     - Measurement cases ``count_rounding`` (must pass) and
       ``count_rounding_extra`` and ``count_rounding_stuck`` (must fail),
       read at 1003 and 1006 samples, where the old count gave the wrong
       answer.
   * - F2
     - Every input edge drove a shifter node 0.6 to 0.7 V below ground
       (``chain``, all four corners), so the drain junction of the 6 um
       sg13_hv NMOS conducted into the substrate next to the core.
     - medium
     - Each HV NMOS gate is driven by an inverter with a strong pull-up and
       a weak 0.15/1.5 um pull-down, so the NMOS turns off over about
       0.5 ns. The chains to both gates keep their one-stage offset, and
       the channel skew is unchanged.
     - Row ``chain_lowest`` (at least -0.3 V) at every corner, with
       ``chain_skew`` and ``chain_flip_3v6``. Lowest node -0.09 to
       -0.26 V at the corners and -0.39 V at ss_cold with a 3.6 V driver.
   * - F3
     - ``edge`` ran on a behavioural stand-in for the core, so the ready
       margin over the real ramp reset and the decision setup against the
       q delay were not measured.
     - medium
     - ``edge`` now drives ``dtcore`` itself. The ramp rests a few
       millivolts above ground under the DAC current, so reset counts
       from 1 % of vref above that floor.
     - Rows ``edge_ready_margin`` (at least 0.5 ns) and ``edge_setup_skew``
       (q delay minus decision capture, within 0.2 ns) at every corner.
   * - F4
     - The trim landed at code 20 of 31 at ss_cold, so a bias reference
       17 % low ran out of code (code 31, dead time 10.56 ns). The ``core``
       row overstated the margin because it leaves out the start and
       decision path.
     - medium
     - Ramp capacitor 17.1 um square instead of 21.1 um, sized on the
       extracted core. The ``trim`` testbench runs reset and trim of the
       whole circuit.
     - Rows ``trim_code_range`` (code 2 to 29) and ``trim_cycles`` at 8 uA
       and 12 uA at every corner.
   * - F5
     - Some ss_cold mismatch draws of ``whole`` needed ``rshunt=1e12`` for
       the operating point, and the node without a DC path was not known.
     - low
     - The nodes are the shared nodes of all-off devices under reset: the
       x node of every dummy DAC unit and the stack nodes of the latches
       and kit cells. They are set only by junction leakage, so the shunt
       stays. It draws at most 1 pA a node and moved no figure by more
       than 0.001 ns.
     - ``doc/failures/whole-operating-point.md``, section 6.
   * - F6
     - In the extracted core each switch line carried 90 to 140 fF. A code
       change that turns four bits on pulls those lines down to vbc and
       dumps about 600 fC into it, vbc rose from 0.2 to 0.58 V, and the
       ramp delay of that trial grew by up to 4 ns (``core``, tt), so the
       delay was not monotonic in code. The trial code was applied at the
       rising clock edge, where the ramp starts, so every trial carried
       the transient.
     - high
     - The trim search is clocked by the falling clock edge delayed by two
       kit delay cells (six since F7), so each trial code reaches the DAC
       while the ramp is in reset. The switch lines run only where their units are, and
       MIM capacitors over the array decouple vbc.
     - Rows ``core_monotonic`` and ``core_trim_range`` on the extracted
       core (``dtcore.toml`` and ``outcal.toml``), ``whole`` at every corner.

4 Review of the model and the logic
===================================

The real-number model, the logic testbenches and the OpenROAD flow of
``cal_sar`` were reviewed against the transistor runs and the timing of the
top level. The finding is listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F7
     - The search takes dec on the falling clock edge delayed by an
       inverter and two delay cells, while dec leaves the decision
       flip-flop on the undelayed edge. The margin between them was
       0.35 ns at ff_cold (``tb/sarclk.sp``), less than the synthesised
       path from dec to the code registers with setup, about 0.4 ns at the
       fast corner. The d_cosim model takes dec after 10 ps, so no
       transistor bench could show it.
     - high
     - ``dt_sarclk`` delays the edge by six delay cells, so the margin is
       1.28 ns at ff_cold and 2.97 ns at ss_hot, and the code still
       reaches the DAC 6 ns before the ramp starts. The flow's constraints
       give dec the period less 1.2 ns.
     - Row ``sar_clock_margin`` (at least 1.2 ns) at every corner, and the
       setup slack of ``flow`` (0.17 ns on the dec path at the slow
       corner).

