Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it by reading and arithmetic, with no
simulation, and reported only faults that they could show. A second reading of the plan added the
cases marked SR. The table keeps each fault, how it was fixed in the plan or the design, and the test
or run that covers it. A cover that is not built yet names the pending item that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A comparator trip lasts 30 to 110 ns while the 8 MHz clock samples every 125 ns. A two-flop
       synchroniser then misses trips in runs, because a trimmed period is exactly 64 cycles and the
       phase hardly moves. At a 60 % catch rate the typical code reads about 3400.
     - Blocks the conversion rows.
     - A toggle flip-flop at the comparator output turns each trip into one level change of osc, and
       girth_ctrl counts both edges.
     - Logic test of 20 ns trips at a period of exactly 64 cycles in 16 phases; the conversion bench.
   * - DR-2
     - A reset switch sized for 5 mV of residual at ss, 1.62 V leaves 0.9 mV at 1.98 V, and 12.7 mV
       at 70 °C. The changing start voltage costs 1.7 %/V of line sensitivity and 1.2 °C.
     - Blocks line_sensitivity, costs temp_error.
     - The reset holds the ramp for at least ten R_on·C so that it starts below 0.1 mV at ss, 0 °C,
       1.62 V, and the one-shot is timed by a bias current.
     - The line bench prints the ramp start voltage at both supplies; the crossing run at ff, 70 °C,
       1.62 V is pending (``crossings``).
   * - DR-3
     - A 500 nA comparator needs 150 to 300 ns to trip on an 80 mV/µs ramp, and a first stage that
       swings to VDDA − V_SG changes its delay by about 100 ns over the supply range, 3.5 %/V.
     - Costs margin, blocks line_sensitivity.
     - The comparator is sized from its delay on the real ramp slope, below 3 % of T and 4 ns/V, with
       a first-stage swing that does not follow VDDA and inputs at 0.5 to 0.7 V.
     - The comparator bench prints t_d on the real ramp at 1.62 and 1.98 V; the line row.
   * - DR-4
     - Only the charging time scales with the trim word, so a procedure that scales the whole code is
       6.8 codes (0.83 °C) off at ss with the high capacitor.
     - Blocks temp_error at ss and ff.
     - The code is modelled as c(w) = a/(K0 + w) + b with b from the typical block benches, and the
       temperature bench simulates the transistors at the new word.
     - Known-answer test of the trim procedure with b; temp_error at ss and ff (pending, the
       temperature bench).
   * - DR-5
     - The typical word sits on the 15 to 16 carry. With small trim units on the OTA node the worst of
       20 mismatch samples exceeds 3 °C with a probability of 20 to 75 %, and large units put 26 to
       33 pF on that node, so wake takes up to 170 µs.
     - Blocks temp_error_mismatch or wake_time.
     - The trim mirror has its own gate line fed by a diode from one core tap, the OTA node carries at
       most 5 pF, and the trim units run at a low g_m/I_D.
     - wake_time at every corner; temp_error_mismatch over 20 samples (pending, the temperature
       bench).
   * - DR-6
     - V_EB of pnp_05v5 is about 0.62 V at 27 °C, not 0.8 V, so a 1 pF ramp gives 6.2 µs and the trim
       centre and comparator range were wrong.
     - Costs margin and trim range.
     - The ramp is about 1.3 pF, the trim range is recentred with K0 = 46, and the comparator takes
       inputs at 0.5 to 0.7 V.
     - The conversion bench prints the trim word at each corner.
   * - DR-7
     - A wrapping 13-bit counter reads a 40 µs period as a valid code, and a conversion ended by a
       watchdog never raised done, so a host waiting on done hangs.
     - A silent wrong reading or a hang.
     - The counter saturates, watchdogs end the conversion at 256 cycles between edges or 4000 in all,
       a count outside 1024 to 8190 sets error, and done always rises.
     - Logic tests of a stalled, a 40 µs and a 4 µs oscillator.
   * - DR-8
     - The trim procedure took the watchdog code 8191 as a read, clamped its word silently, divided by
       zero on a zero read and accepted a tester temperature in kelvin.
     - Breaks the rule that a garbled input fails.
     - Error reads and codes, words or temperatures outside their ranges are rejected, a word outside
       0 to 31 raises, and the correction is r·c*/(c* + residual) with a positive denominator.
     - pytest cases of the trim procedure for each input.
   * - DR-9
     - A whole-circuit conversion at about 700 transistors was estimated at 3 to 8 minutes, and the
       sign-off run at 11 to 42 minutes on 8 cores.
     - Misses the CI aim.
     - The temperature bench runs mismatch samples at three temperatures only, and the conversion bench
       takes its trim word from an oscillator-only run.
     - The bench CPU times and the sign-off wall time in the README.
   * - SR-1
     - In power-down the bias line sits at VDDA and only its own 100 nA pulls it down, 11 µs for each
       pF. Large trim units on that line settle after osc_en has risen, so the first counted periods
       are long while wake_time, taken on an SCM branch, passes.
     - Costs conversion accuracy, seen by no row.
     - The bias line's capacitance and settling are budgeted in the reference design. Its diode
       carries 300 nA and a kick pulls it down until it reaches 150 % of its final current.
     - The wake bench also prints the wake time of the ramp and pnp currents. The temperature bench
       will take its periods from a conversion's counting window after a cold enable (pending,
       temperature_bench).
   * - SR-2
     - done stays high for a few clocks after a new start while the start synchroniser works, so a host
       that polls done by level straight after start reads the old code as new.
     - A stale reading.
     - The port table states the latency, and the host waits for busy high or done low before it polls
       done.
     - Logic test that polls by level straight after start.
   * - SR-3
     - The port table called clk an input that is gated off while idle, but the start synchroniser needs
       a running clock. A host that stops clk while idle never starts a conversion, and no watchdog
       raises error.
     - A hang.
     - clk is free-running and gated inside girth_ctrl. A host that stops it restarts it before start
       rises and keeps it running until done.
     - Logic test of a host that stops and restarts clk before start.

Review of the first cut
-----------------------

The first cut of the whole circuit (all rows met on the schematics except the pending ones) was read
again with runs of its own, and the plan was read once more against it. CR marks a fault found in the
circuit or its benches, PR a fault in the plan of the work that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - Under mismatch the period's temperature slope tilts, and a one-point trim can't remove a tilt.
       Eight samples gave a 70 °C to 27 °C period ratio of 0.8138 to 0.8353 against 0.8154, so that
       70 °C read 2.6 °C low on average after an ideal trim, and the reference current rose in every
       sample.
     - Blocks temp_error_mismatch.
     - The share of each device group was found first (see "Mismatch of the reference" in the design
       notes). The OTA offset dominated, and the ratio of the weak-inversion SCM was raised so that
       an offset moves the current less. The reference mirrors and the OTA were resized at their
       cause.
     - The breakdown bench (``make breakdown``); temp_error_mismatch over its 20 samples.
   * - CR-2
     - The start-up kick fired once per enable, so a 5 µs dip of the supply and en to 0.6 V left the
       reference at 0.45 nA at tt and 0.38 nA at ff, 0 °C, 1.98 V.
     - A reference dead until the next enable.
     - The start-up senses the core current all the time and kicks whenever it is near zero with en
       high, with a hysteresis that never kicks a running core.
     - supply_dip_recovery at every corner (dips to 0.6, 0 and 1.2 V and a slow return).
   * - CR-3
     - comparator_delay_supply_change was signed under a maximum, so a delay that fell with the supply
       passed at any size (−6.1 ns/V at slow process, 70 °C).
     - A row that can't fail in one direction.
     - The bench prints the magnitude, and the comparator rows run at 0 and 70 °C at each corner.
     - The comparator rows; the slow and hot crossing.
   * - CR-4
     - The power-down bench held en low from time zero, which is not the state a conversion leaves.
     - The row may not measure the product's state.
     - The bench enables the analog, lets it oscillate, disables it and takes the current afterwards.
       nbias is now cleared in power-down, because the bias-line sinks kept drawing after a
       conversion.
     - powerdown_current.
   * - CR-5
     - CI's CPU time (125 to 190 CPU-minutes on 8 cores) would outgrow a 2-core machine that stops at
       120 minutes once the temperature bench, the extracted core and the model were added.
     - A submission that doesn't land.
     - Oscillator decks that step freely through the wake and along the ramps, with KLU and a
       predicted first edge, four-period short reads, a smooth conversion clock with no
       breakpoints, free wakes in the line, comparator and power decks, KLU in the low-supply
       decks, and coarse and fine operating-point sweeps in the loop benches. CI came down from
       333 CPU-minutes on eight cores to 176 on two, still over its budget; the conversions took 76
       of them. The conversion deck then lifted XSPICE's step limit on code-model inputs, which had
       cost about ten Newton iterations a sensed clock edge, and the line and comparator decks stopped
       repeating their first run at the slow and fast corners.
     - The README's CPU table from a two-core clean-clone run (see RB-5).
   * - CR-6
     - girth_ctrl gates its clock with a behavioural latch and an AND, which synthesis maps to plain
       logic on the clock path.
     - Risks the flow rows.
     - girth_ctrl instantiates sky130_fd_sc_hd__dlclkp_1, and simulations compile a behavioural
       model of that cell (rtl/sim).
     - The five flow rows, whose timing report must hold a check on the gate's enable, and the
       Yosys test in tests/test_logic.py, which fails on an inferred latch or a missing gate cell.
   * - PR-1
     - Once girth_core is drawn, the whole circuit simulates its extraction, so a planted patch to its
       schematic moves only the LVS reference and the row that caught it stays met.
     - A fault check that fails.
     - Faults on the drawn core are aimed at LVS or carried by the layout script, and a fault that
       must move a simulated figure sits in a cell that stays schematic. ramp_mim_short, on the
       drawn ramp, changes the schematic's device table and the layout script alike, so LVS still
       matches and the extraction carries it.
     - The faults check of all three configurations.
   * - PR-2
     - The plan's CPU budget did not add up, even with conversions as cheap as oscillator runs.
     - A submission that doesn't land.
     - A share for each part of CI, four reads per corner with the 10 °C sweep outside CI, and short
       counting windows where the corners show that they move the code by less than one count.
     - temperature_window; the README's CPU table.
   * - PR-3
     - The core's own row could not run as first described: a bench in an analog configuration fails
       on an undrawn listed cell, flat extraction renumbers devices, and loop.sp held the four leaf
       cells.
     - Blocks core_loop_phase_margin and ota_loop_phase_margin.
     - core_loop includes the next stages as its own subcircuits and lists only girth_core, currents
       are read through 0 V sources on core ports, and loop.sp opens the loop between girth_core's
       split pins otaout and pgate.
     - core_loop_phase_margin; ota_loop_phase_margin.
   * - PR-4
     - The crossings were planned before the core was drawn, on a circuit that changes afterwards.
     - Crossings recorded for a circuit that no longer exists.
     - The crossings run last, on the extracted core with the repaired start-up, and slow and hot
       joins them.
     - ``make crossings`` and its README table (pending, ``crossings``).
   * - PR-5
     - The delay-change repair had no run that could show it, because −6.1 ns/V was at ss, 70 °C.
     - A repair with no evidence.
     - The comparator rows run at 0 and 70 °C at each corner.
     - The comparator rows (8.39 ns/V at ss, 70 °C in the CI run of 2026-12-24 on commit 78cbcb8,
       a missed stretch row).

Review of the built specification
---------------------------------

The circuit that met every binding row was read again with runs that the project's benches did not
have: mismatch samples at the slow and fast corners, the tester away from 27 °C, and the untrimmed
code at each process and MIM corner, a 20 µs dip to 0.9 V, and every device size with ngspice's
model check on. RB marks a fault found in the built circuit, PB a fault in the plan of the work that
followed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB-1
     - The trim range was off centre: tt trimmed to word 19, ss to 29 and ff to 10 of 0 to 31, and
       mismatch samples at ss needed words up to 35, which find_trim refuses.
     - Slow parts scrapped at the tester; no row saw it, because the mismatch rows sample only tt.
     - A smaller fixed block and ramp MIM put tt at word 15, ss at 22 and ff at 8. find_trim takes
       an end word only while the reading stays within 0.2 °C of an in-range trim.
     - conversion_trim_word, held to 6 to 23 so that each end keeps 4σ of its own samples;
       ``make trim-record`` (20 samples at ss and at ff, none refused); pytest cases on both sides
       of the end-word edge.
   * - RB-2
     - The datasheet let the tester trim anywhere from 0 to 70 °C, while mismatch tilts the code
       through the trim point, so the error grows with the distance from it.
     - Parts outside the specification for a user who trims on a warm tester.
     - The tester window is 15 to 45 °C, where the 20 samples at tt stayed within 3.0 °C after a
       trim at 15, 27, 35 and 45 °C; find_trim refuses a tester temperature outside it. Only the
       27 °C trim is specified, because on the drawn blocks a sample trimmed at 45 °C read more than
       3.0 °C off at 0 °C.
     - ``make tester-window`` and its record in the README and the datasheet; pytest cases at the
       window's edges.
   * - PB-3
     - A 4σ band set from the nominal word and the typical σ misses the slow samples' own shift and
       their wider spread, since a current error is more words where K0 + w is larger.
     - A band that looks met while slow parts fall outside the range.
     - The band of each end comes from that end's own 20 samples, run on the design before it was
       settled.
     - ``make trim-record``; conversion_trim_word.
   * - PB-4
     - The untrimmed code at a known temperature follows the MIM corner more than MOS speed, and one
       row can't hold three classes.
     - A process readout that names the wrong cause.
     - The index and its classes are named after the MIM, with bounds midway between the MIM
       groups of ``make process-readout``, and three rows each hold it on their own corners.
     - mim_index_tt (20 samples), mim_index_ss and mim_index_ff; ``make process-readout``;
       tests/test_process.py.
   * - RB-3
     - After a dip the start-up took a core at a few percent for a running one, because both of its
       senses compare a copy of the core with sinks that scale with it. A 20 µs dip to 0.9 V at ss,
       0 °C, 1.62 V left the reference starved for about 200 µs, and a dip with a 50 µs return at
       ff, 70 °C, 1.62 V took 102 µs.
     - A brown-out leaves the reference starved, and the conversion ends in the watchdog's error.
     - A current floor pulls the core line down while a copy of the core carries less than a fixed
       current from eight trim segments at full gate drive; it trips between 16 % and 58 % of a
       core unit and never at a running core.
     - supply_dip_recovery with the 0.9 V, 20 µs dip among its five cases at every corner, and
       supply_dip_crossing at ff, 70 °C, 1.62 V; wake, start-up, loop and power rows.
   * - RB-4
     - The supply-dip deck held five whole circuits, 3.6 GB in one process, and the start-up decks
       two.
     - A CI run that fails for want of memory when several such runs share a machine.
     - One circuit a run: the dip case is a swept parameter and each run is judged against its own
       current before the dip; the start-up decks ramp, power down and step the enable in one copy.
     - supply_dip_recovery, supply_dip_crossing and both start-up rows; the largest process of the
       CI run in the README's CPU table.
   * - RB-5
     - A two-core clean-clone CI run took 101.2 minutes and 191.8 CPU-minutes, against a stop at
       120 minutes, before any more blocks are drawn.
     - A submission that doesn't land on a two-core machine.
     - Freer steps in the stepped reads, KLU and fewer repeated runs brought the run to 59.4
       minutes (commit 8acb785). With the one-copy dip runs, the floor and the new model bins, the
       two-core clean-clone run of commit 3d62763 took 64.7 minutes and 125.0 CPU-minutes.
     - The README's CPU table, with each bench's share and largest process, from a two-core
       clean-clone run.
   * - RB-6
     - The OTA's pfet mirror (W 1, L 20), the start-up sense (W 1, L 10) and the cascode bias
       (W 0.42, L 20) sit in bins of the combined models whose Pclm is negative at ss, which
       ngspice refuses with its model check on, and the sign-off runs with that check off.
     - Slow-corner figures that rest on parameters the simulator refuses.
     - The mirror is two W 0.5, L 19 in series a side, the sense two W 1, L 5 in series, and the
       cascode bias four W 0.42, L 15; girth_core was redrawn.
     - tests/test_model_bins.py, which runs every MOSFET size of the netlists with the check on at
       tt, ss, ff, sf and fs in both model sets, and the 'tool:' row model_check; the loop, wake,
       start-up and mismatch rows.
   * - PB-1
     - The wake, start-up and supply-dip decks and the model's blocks deck read currents at devices
       inside pnp_ref, the comparator and the ramp, which vanish once those blocks are drawn and
       extracted.
     - Rows with no value, and faults that can't be shown caught, after the next blocks are drawn.
     - girth_analog holds 0 V sources on those ports, and every bench reads its currents there.
     - wake_time, both start-up rows, model_period and both dip rows; tests/test_model.py for the
       blocks deck.
   * - PB-2
     - The plan spent CPU time that the drawn blocks still need.
     - See RB-5.
     - CI is held to 90 minutes and 170 CPU-minutes on two cores before more blocks are drawn.
     - The README's CPU table.
   * - PB-5
     - Drawing the ramp, the comparator and pnp_ref moves the period that the trim range was
       centred on, and the tester window, the trim records and the readout's thresholds would
       describe a circuit that no longer exists.
     - conversion_trim_word out of its band, and records that no longer hold.
     - The three blocks are drawn and checked on their own (signoff/girth_blocks.toml). On the
       extracted blocks the word-16 code rose by 1.45 % and ss trimmed to word 23, the top of the
       band. A 22.2 by 21.8 µm MIM recentred it, but that circuit read temp_error_mismatch at
       3.097 °C (sample 1) and, through a solver kick in one read, temp_error at 3.52 °C at ff
       (design notes), so the whole circuit still runs the blocks' schematics and the records
       stand for that circuit.
     - ramp_block_capacitance, comparator_block_delay and pnp_ref_block_veb; the pending item
       whole_circuit_drawn_blocks.
