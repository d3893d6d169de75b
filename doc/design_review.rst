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


5 Review of the supply, the bias and the trim range
===================================================

The signed-off design was run with the core supply stepped and rippled, at
pairings of supply, passives, temperature and bias reference that no corner
holds, and with the bias reference fed from a transistor sink. Those runs
gave G1 to G8. A separate reading of the mends, which had only the
specification, the plan and the failing runs, worked cases at the worst
corner and gave S1 to S7. Each line names the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Core supply ramped 5 % lower in 30 ns, ending 20 ns before a PWM
       edge: dead time 10.98 ns at tt and 11.11 ns at ss_cold against
       10.25 and 10.29 ns settled, and 11.9 ns after a 10 % step. A run of
       the core alone showed the cause: the bias reference pin follows vdd
       through the mirror, its 2 pF takes C dV/dt from the reference
       branch, and vdd - vbp dipped by 10 mV for a few hundred ns. vref
       and vbc, dividers decoupled to vss only, lagged vdd as well
       (``doc/failures/core-supply-step-bias.md``).
     - high
     - The mirror's diode node feeds vbp through 474 kohm of rppd with
       3.8 pF of MIM from vbp to vdd (1.8 us). vref and vbc are
       compensated dividers, C to vdd times the upper resistance equal to
       C to vss times the lower one. Every MIM has its bottom plate on its
       supply.
     - ``supply`` bench, cases 1 and 2 (steps to 1.08 and 1.32 V with
       edges 20 ns, 100 ns and 1 us after them), rows
       ``supply_dead_min`` and ``supply_dead_max`` at tt and ss_cold.
   * - G2
     - 3.3 MHz ripple of 3 % through trim and PWM moved the dead time by
       0.6 ns and the trimmed code by two.
     - high
     - As G1. The rails now follow vdd at every frequency, so the ripple
       acts through the settled sensitivity alone.
     - ``supply`` case 3 (60 mV peak to peak at 5 MHz, then 1 MHz,
       through trim and PWM), row ``supply_ripple_shift`` (at most 0.8 ns).
   * - G3
     - The trim ran out of code at pairings of supply, passives and bias
       reference that the corners do not hold: code 31 at 1.32 V, worst
       passives and 8 uA, code 0 at 1.08 V, best passives and 12 uA. The
       corners pair the worst capacitor with the lowest supply, so C times
       vref hardly moves across them.
     - high
     - 16 base units instead of 32, so the DAC spans 2.5 to 1 between
       codes 2 and 29, and a smaller ramp capacitor that puts the code of
       a 10 ns ramp delay in the log middle of the needed span
       (``doc/failures/trim-range-operating-space.md``).
     - ``make crossings`` with the extreme pairings
       (``results/crossings_extracted.md``), rows ``trim_code_range``,
       ``core_trim_range``.
   * - G4
     - The bias reference pin sat at 0.19 V at ss, -40 C, 1.08 V and at
       0.11 V with 12 uA and worst resistors, below the compliance of a
       cascoded NMOS sink.
     - medium
     - R1 of the mirror shortened from 48 to 16 um and the reference
       cascode widened from 6 to 64 um. Every bench feeds the pin from a
       cascoded sink of the kit's NMOS (``tb/iref_sink.inc``).
     - Row ``iref_pin_level`` (at least 0.3 V) at every corner with 8 and
       12 uA.
   * - G5
     - ``make sim CORNER=tt`` simulated the schematic core, which trimmed
       to code 1 against 11 on the extracted core, because the schematic
       carried no wire loads.
     - medium
     - The schematic view carries the net capacitances of the extraction
       from a committed table, outside the netlist that LVS reads, and
       ``make sim`` runs the extracted core where it is newer than the
       layout script, saying which view it ran
       (``doc/failures/sim-schematic-wire-loads.md``).
     - Runner tests in ``tests/run.tcl``. ``trim`` gave code 13 on both
       views at tt, and 12 extracted against 14 schematic at ff_cold.
   * - G6
     - CI took 258 CPU-minutes, two thirds of it in ``whole``, past the
       120 CPU-minutes that a 2-core machine can finish in CI's time.
     - medium
     - PWM edges right after the trim with a 50 ns pulse, the search
       clock's delay chain gated by cal so that it stands still through
       PWM, and every terminal of the core's dummies and tied-off switches
       on vdd, so that LVS drops them and the benches simulate the
       extraction without those 270 MOS. The benches that hold the search
       block run at ngspice's default trtol of 7, which XSPICE otherwise
       cuts to 1. A larger maximum step changed trim decisions and gave
       wrong figures in ``supply``
       (``doc/failures/whole-coarse-step.md``).
     - The CPU time of the CI run in the README.
   * - G7
     - ``idd_cal_ua`` holds no current of the search logic, since the
       d_cosim block has no supply.
     - low
     - The flow reports the power of ``cal_sar`` at 50 MHz with the
       typical Liberty, and the datasheet adds it to the core current.
     - ``flow`` prints ``power_typ_uw``.
   * - G8
     - No estimate of the dead-time jitter existed.
     - low
     - ``tb/noise.sp`` takes the comparator's noise at its trip point from
       ``.noise``, with the divider's noise on vref (the rppd resistors make
       noise there) and the reset noise of the ramp capacitor, over the
       ramp slope.
     - ``make noise`` (``results/noise.md``), an estimate.
   * - S1
     - The settled drift, 0.055 ns per % of vdd, moves the dead time by
       0.55 ns after a 10 % step, whatever the filters do, and adds to the
       budget of the plan's section 4.1.
     - high
     - None in this revision: the specification makes vref a divider of
       the core supply. The steps of ``supply`` keep every edge inside
       8.5 to 11.5 ns with it.
     - ``supply`` cases 1 and 2, edges 1 us after the step.
   * - S2
     - A cap to vdd alone does not flatten a divider rail: vbc would then
       follow vdd fully above about 1 MHz.
     - high
     - vbc and vref are compensated dividers (G1).
     - ``.ac`` from vdd to each rail, listed in
       ``doc/failures/core-supply-step-bias.md``.
   * - S3
     - A MIM with its bottom plate on vbp over a vss route would make a
       4.5 % capacitive divider on vbp, about 0.7 ns after a 10 % step.
     - high
     - Every bias MIM has its bottom plate on its supply. The new MIMs
       to vdd sit in a column of their own with nothing under them. The
       older MIMs over the DAC array (vbc to vss) and the divider strip
       (vref to vss) still have signal lines under them. vbp's wiring to
       vss is 51 fF on the extracted core, 1.4 % of the filter MIM.
     - ``supply`` on the extracted core, rows of G1.
   * - S4
     - With fewer base units the code step at code 2 grows to about
       0.45 ns against the 0.25 ns of the plan's section 4.1.
     - high
     - The dead-time rows hold with the larger step at every corner. A
       half unit that is off during the trim and on after it centres the
       error on the step, and is built in the revision of section 6 (H4).
       One that is on during the trim alone, as first written here, would
       move the error to between one half and one and a half steps.
     - Rows ``dead_time_rise`` and ``dead_time_fall``, ``make crossings``,
       and the centred rows of H4.
   * - S5
     - The pin level of G4 was taken at 10 uA with typical resistors. At
       12 uA and worst resistors it is lower.
     - medium
     - R1 and the cascode were sized at ss, -40 C, 1.08 V, 12 uA, wcs
       (0.325 V) and checked at ff, 125 C, 1.32 V, 8 uA, bcs.
     - Row ``iref_pin_level`` at 8 and 12 uA.
   * - S6
     - A trim that ends on code 0 or 31 cannot tell a correct end code
       from a range that ran out.
     - low
     - None: with two codes to spare at each end over the operating space
       (G3), a trim inside the specification never ends there, so
       ``at_limit`` marks a missing bias or a wrong clock.
     - Logic bench (flag against the code in every search), rows
       ``trim_limit_clear`` and ``trim_limit_no_bias``.
   * - S7
     - The stretch dead-time row (9.2 to 10.8 ns) cannot be met for every
       part once the code step and the drift are counted.
     - low
     - None. The stretch rows are printed and gate nothing.
     - Stretch rows ``dead_tight_rise`` and ``dead_tight_fall``.

6 Review of the supply revision
===============================

The revision with the supply mends was run from power-up, with the supply
moved after the trim and with the noise of the ramp current, which gave H1
to H7. A separate reading that had only the specification, the plan and
those cases worked the planned mends at the worst corner and pairing, with
small runs of its own on the kit's devices, and gave P1 to P6. The
mends of H1, H3 and H4 were built in the revision after it, and the
figures below come from its runs on the extracted core unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - vdd and a 10 uA reference up at 0.1 us, ss, -40 C, 1.08 V, worst
       passives: the DAC current stays near zero for about 2 us while C8
       holds vbp near vdd, then settles with about 3 us (45 % at 6 us,
       83 % at 10 us, 96.6 % at 15 us). A trim released at 10 us ends
       about six codes off with no flag. Every bench starts from a settled
       operating point, so none showed it.
     - high
     - A transmission gate across the filter string, closed while ``rst``
       is high (P1). The reset hold is 8 us, not the 5 us aimed at: the
       minimum gate settles vbp with about 1 us at this corner, and 6 us
       left the trim two codes off on the extracted core
       (``doc/failures/powerup-bias-settling.md``).
     - ``powerup`` at ss_cold with 8 uA and ff_cold with 12 uA, rows
       ``powerup_code_*``, ``powerup_dead_*`` and ``powerup_works_*``:
       codes 27 and 8, equal to the settled trims, and dead times of
       9.95 to 10.31 ns in the CI run.
   * - H2
     - A core supply dip that trips the undervoltage detector disturbs vbp
       and the trim state, and the IP goes on with the old code.
     - medium
     - The datasheet states that ``rst`` must be asserted again for the
       reset hold after such a dip, with the reason of P2. The detector
       is not wired into the search.
     - Datasheet section 4. ``startup`` keeps both outputs low through a
       dip to 0.7 V.
   * - H3
     - Trimmed at 1.08 V and run at 1.32 V (ff_cold, best passives,
       12 uA, code 4) the dead time went from 10.25 to 11.08 ns. vref
       follows vdd while the ramp current follows the bias reference, so
       the drift scales with the ramp time, about 1.7 ns at 20 ns.
     - high
     - A share of the mirror current through five rppd divider units
       from the diode node to vss, (vdd - Vsg) / 99 kohm, which follows
       vdd as vref does, with the diode grown to 36 unit sources so that
       the codes stay in the middle of the range. C9 (180 fF, vbp to vss)
       makes the filter pass the share's Vsg change at once. Three
       shares were tried first (``doc/failures/supply-drift.md``). At
       ss_cold the edge logic and channels still shorten the dead time
       by about 0.4 ns from 1.08 to 1.32 V, which the ramp share does not
       see.
     - ``supply`` cases 1 and 2 trim at one end of the supply range and
       step to the other, rows ``supply_drift_min`` and
       ``supply_drift_max`` at tt, ss_cold and ff_cold. In the CI run
       the edges 950 ns and 1 us after the step lay at 9.93 to 10.15 ns
       except at ss_cold trimmed at 1.32 V and run at 1.08 V, where they
       read 10.59 ns against 10.5 ns. That row stays in
       ``signoff/pending`` with its best figure.
   * - H4
     - The search ends with the ramp delay of the code at or above the
       clock's high time and that of the next code below it, so the error
       lies between zero and one code step (0.25 to 0.45 ns), twice that
       at 20 ns. S4 gave the remedy with the wrong sign.
     - medium
     - A half unit (two unit sources in series with their own steering
       pair) that is off while ``cal`` is high and on after ``done``
       centres the error on the step. The model carries it as its own
       current. S4 is corrected.
     - Rows ``centred_trim_rise`` and ``centred_trim_fall``, 9.7 to
       10.3 ns on both edges at every corner: 10.07 to 10.19 ns in the CI
       run.
   * - H5
     - The jitter estimate left out the DAC current's noise (875 ppm rms
       over the band that one ramp integrates, about 7.9 ps at tt) and
       the noise on vbp (37 uV rms above 1 kHz, about 3.3 ps).
     - medium
     - ``tb/noise.sp`` takes the noise of the DAC current into the ramp
       node of the whole core at the trimmed code, fed by the bench's
       sink, weighted by the ramp's averaging window, and splits it into
       the units, the mirror and filter, and the sink.
     - ``make noise`` (``results/noise.md``), an estimate: 9.7 to 13.2 ps
       rms at the four corners on the supply revision, and 9.3 to 12.6 ps
       on the revision with the mends of H1, H3 and H4.
   * - H6
     - The README said that the two views trim to the same code at tt, but
       ``make sim CORNER=tt`` on the schematic core with wire loads gave
       code 14 and 10.11 ns against 13 and 10.21 ns extracted.
     - low
     - The README gives both runs as they were made, and the wire-load
       table was rewritten from the extraction of the mended core.
     - README section 3.
   * - H7
     - ``results/mc_extracted.md`` held the core before the supply mends.
     - low
     - ``make mc SEEDS=30`` was run on the supply revision, and again on
       the revision with the mends of H1, H3 and H4.
     - ``results/mc_extracted.md``.
   * - P1
     - An NMOS switch across the filter has the mirror's Vsg (0.49 V) as
       its drive at ss, -40 C, below its threshold while C8 holds vbp near
       vdd: a 0.5/0.5 NMOS left the DAC current 91 % low at a release
       after 2 us, 8 uA, worst passives. A PMOS gave -8 % at 2 us and
       -0.14 % at 5 us, a transmission gate -0.46 % at 2 us and +0.03 %
       at 3 us.
     - high
     - A transmission gate of 0.5/0.13 um devices across the filter
       string. Its charge moves vbp by 60 to 355 uV when it opens, and its
       leakage at 125 C by about 45 uV, both below 0.04 ns. Drawn with the
       core's wiring it settles vbp more slowly than this reading's gate,
       so the hold is 8 us (H1).
     - ``powerup`` at ss_cold with 8 uA and ff_cold with 12 uA.
   * - P2
     - A dip to 0.4 V for 1 us starves the mirror's diode. A search that
       starts when the detector releases runs with the current 34 % low at
       ss, -40 C, 8 uA, worst passives, and ends at or near code 31, about
       7 to 8 ns once vbp has settled. Keeping the old code gives about
       15 ns right after the dip. A 3 us wait after the release leaves
       0.3 %.
     - high
     - ``rst`` asserted again for the reset hold after any dip that trips
       the detector (H2). An internal reset from the detector, held 5 us
       past its release, would do the same without the user.
     - Datasheet section 4.
   * - P3
     - The model's supply drift (+0.69 ns per 10 % at ff) and the
       transistors' (+0.83 ns over 1.08 to 1.32 V) differ by a factor of
       1.8, so a share sized from the model would over-compensate to about
       -0.67 ns.
     - medium
     - The share was sized from transistor runs, the ``core`` testbench
       at tt, ss_cold and ff_cold at 1.08 and 1.32 V and the ``supply``
       drift cases, not from the model. The model takes the share through
       its fit at each supply point.
     - ``supply`` cases 1 and 2, and the model's drift with its transistor
       check (``make sweep``, ``results/sweep.md`` and
       ``results/drift_check.md``).
   * - P4
     - A share set by rppd follows the resistor while the trimmed current
       follows the MIM, so with the drift nulled at tt the residual is
       about -0.23 ns with best passives at -40 C and +0.18 ns with worst
       at 125 C at 10 ns, twice that at 20 ns.
     - medium
     - Budget 0.25 ns of residual at 10 ns, and hold the drift cases at
       the passives' extremes as well.
     - Drift cases at ss_cold with worst and ff_cold with best passives
       in CI. Outside CI the same cases at ss_hot, worst passives and
       125 C, gave 10.01 to 10.04 ns (case 1) and 10.19 to 10.21 ns
       (case 2) on the extracted core (``tclsh scripts/sim.tcl --core
       extracted --param case=N tb/supply.sp ss_hot``).
   * - P5
     - A share fed straight from vdd reacts to a step before a filtered
       vref would, about 0.35 ns per 100 mV at 10 ns.
     - medium
     - vref here is a compensated divider and follows vdd at every
       frequency. The share enters at the diode and reaches the DAC
       through the bias filter, which C9 makes a compensated divider as
       well, so a step moves vbp at once by the share's Vsg change
       (``doc/failures/supply-share-filter-lag.md``).
     - The step and ripple rows of ``supply``, rerun with the share.
   * - P6
     - The centred row of 9.7 to 10.3 ns has no budget: with the 16 base
       units the step reaches 0.45 ns, and half of it leaves 0.075 ns for
       the path terms of the plan's section 4.1.
     - medium
     - With the step centred the error is half a step, 0.13 to 0.23 ns,
       and the path terms take the rest of the 0.3 ns. They sit 0.07 to
       0.2 ns above the ramp delay, so the row holds only with the step
       centred.
     - ``core`` and ``whole`` at every corner, rows of H4.

7 Review of the second dead-time range
======================================

Before the second range is designed, a reading that had only the
specification, the plan and the aims of the range worked it by hand at the
worst corner and pairing, and gave R1 to R15. Its recommended design takes
the 20 ns reference as one whole clock period: a divide-by-two of the
buffered clock starts the ramp on its rising edge and takes the decision on
its falling edge in range 1, so range 1 does not depend on the clock's duty
while range 0 follows the high time by 0.2 ns for each 1 % of duty error.
The added ramp capacitor equals the present one in the same MIM units, with
its bottom plate switched to vss in range 1 and to the ramp node in range
0. A range latch beside the q flip-flop is open only while the ramp is
reset and no edge is pending, and it switches the capacitor and selects
between the two trimmed codes at once. Range 0 is trimmed first, as now,
and range 1 then takes two clock cycles a trial, so ``done`` rises about 19
cycles after reset. Nothing of the range is built in this revision, so the
last column names the check that is to cover each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A range-1 decision taken on the raw clock's next rising edge while
       the ramp starts through the divider puts the divider's delay, about
       0.2 to 0.3 ns at ss, 1.08 V, -40 C, into every range-1 dead time.
     - high
     - Start and decision both from the divided clock in range 1, so its
       delay is common to both and only its rise against fall delay is
       budgeted.
     - Range-1 corner rows of ``whole``; a run at 48 % and 52 % clock
       duty at ss_cold outside CI (range 0 moves by 0.4 ns, range 1 by
       less than 0.1 ns).
   * - R2
     - A search that steps every cycle in range 1 reads a stale decision
       and switches the DAC at the sampling instant; a wrong first trial
       leaves the code up to 16 off.
     - high
     - Divider reset so that its first rising edge falls on the first
       range-1 trial, a step only every second cycle in range 1, ``start``
       held low while the range is switched for the search, and a reset
       on every new state.
     - The logic testbench with a whole-period window in range 1; the
       reset test and the flow.
   * - R3
     - The pin or a clock-driven register switching the capacitor during
       a ramp gives 19.8 ns on a range-0 edge (change 5 ns into its ramp)
       and 15.2 ns on a range-1 edge (change 10 ns into its ramp).
     - high
     - The range latch: open only with ``cal`` low, ``ready`` high and
       pwm equal to q, and its enable closing before the reset switch
       opens.
     - A range-change bench at four corners: changes 1 ns before a ramp,
       5 ns into it, 1 ns after the trip and while an edge waits for
       ``ready``, both ways, with no overlap and every edge in the window
       of one range.
   * - R4
     - The capacitor switched from the edge logic while the code changes
       on the next clock edge in the search block: range 1 with the
       range-0 code gives 18.6 ns at the pairing that trims to code 27.
     - medium
     - Both codes leave the search block, and a code multiplexer after the
       bridge buffers takes its select from the range latch.
     - The range-change bench with the two codes four apart.
   * - R5
     - An edge that waits for ``ready`` gets the wait on top of its dead
       time, and with the same reset switch on twice the capacitance range
       1 waits twice as long: a 24 ns range-1 pulse gives 22.2 ns. No edge
       can then lie inside the window for every pulse width.
     - medium
     - A second reset device in range 1 so that the wait is no longer than
       in range 0, and the row stated as: an edge that finds the ramp idle
       lies in its window, and one that waits lies between the window's
       lower bound and the window plus the time to ``ready``, which the
       datasheet gives for each range.
     - ``edge`` and the range-change bench with pulse widths from the
       dead time to 10 ns beyond it in range 1.
   * - R6
     - Range 0 is the clock's high time, so a 48 % clock gives 9.6 ns,
       while range 1, one period, does not move. Their ratio is 1 / (2D).
     - medium
     - The datasheet states range 0 as the high time with its duty
       requirement and range 1 as the period.
     - The clock-duty run of R1.
   * - R7
     - One unit of the range-1 capacitor left open moves the ratio to
       15/8; the trim takes it up by about three codes, and no row that
       reads the dead time sees it.
     - high
     - A row on ``core`` at a fixed code: the ratio of the range-0 to the
       range-1 ramp slope between 25 % and 75 % of vref, 2.00 within
       0.04, at every corner.
     - ``core`` at four corners and the planted fault of the range aimed
       at that row.
   * - R8
     - One range-1 code step is 0.31 to 0.56 ns, so a model that lands one
       code from the transistors misses 0.3 ns of agreement for that
       reason alone.
     - medium
     - The model's agreement taken at the code that the transistors chose,
       with the codes within one, and a comparator delay that follows the
       ramp slope.
     - ``model`` against the four corner runs of ``whole``, which hold
       both codes.
   * - R9
     - A range-1 trim and a range-1 PWM period in every one of the 38
       locked whole-circuit runs take the CI run to about 175 CPU-minutes
       (about 78 s of CPU per microsecond of ``whole``).
     - high
     - Both trims in every run, since ``done`` waits for both; a pulse pair
       that changes the range between its edges only in the four corner
       runs and the first ten mismatch draws; the CPU time of each part of
       ``whole`` measured before the stimulus is fixed.
     - The CPU time of the CI run in the README.
   * - R10
     - The share cancels the ramp's drift exactly only near Vsg = 0.72 V;
       with 0.80 V at ss, -40 C the ramp keeps -1.3 % of its time, -0.25 ns
       in range 1, and the 0.35 ns of the edge logic and channels comes on
       top.
     - medium
     - A capacitor switch with Ron times the added capacitance under
       0.1 ns, and the supply bench in both ranges.
     - ``supply`` in range 1, trimmed at one end of the range and run at
       the other, 18.5 to 21.5 ns.
   * - R11
     - A capacitor ratio other than 2 spends one end of the code range:
       15/8 puts the pairing that trims to code 7 on code 4.
     - low
     - Ratio 2 in equal units, which puts the range-1 codes near 6 to 24.
     - Both trimmed codes of every ``whole`` run; the extreme pairings
       outside CI.
   * - R12
     - A half unit switched on after the range-0 search runs the range-1
       search with it and loses the centring (error 0 to +0.5 ns).
     - low
     - Half unit on only with ``done``.
     - The logic testbench.
   * - R13
     - A bottom plate left floating in range 0 keeps its charge and takes
       it to the ramp at the next change to range 1.
     - low
     - Two bottom-plate switches, so the plate is always driven, and a
       change only with ``ready`` high.
     - The range-change bench at ss_hot, with the bottom plate printed.
   * - R14
     - The case took the ramp capacitor as 4 pF, which is the vbp filter's
       C8. The ramp capacitor is 0.26 pF of MIM, 0.40 pF with its wiring
       and the comparator input in the model's fit. With 16 base units and
       the code at 0.48 uA a unit, code 15 takes it to vref in 8.1 ns at
       tt, and the comparator and the start path give the rest of the
       10 ns, well inside the current row.
     - none
     - None.
     - ``results/model/tt.params``.
   * - R15
     - Half the ramp slope doubles the time error from the comparator and
       the divider, so the jitter estimate rises to about 16 to 25 ps rms
       at 20 ns.
     - low
     - None; the datasheet gives the estimate for each range.
     - ``make noise`` at the range-1 slope.
