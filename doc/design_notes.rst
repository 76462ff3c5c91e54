Design notes
============

Each entry is a design failure met while building GIRTH, with its cause and the fix that was kept.
Figures come from the development runs of 2026-12-24, ``signoff sim`` on the schematics of that day,
at tt_027C_1v80 unless an entry names another corner.

Reference
---------

Start-up kick that overshoots
   A latched nfet that pulled the core gate line to VSSA drove the core to 2.4 µA. It then collapsed
   to about 3 nA, because the OTA tail hangs on the same line and starved, and wake took 110 µs. A
   weaker kick of two long nfets in series still overshot and woke in 69 µs. The kick now ties the
   core gate line to the gate of the moderate-inversion SCM while a small MIM node charges, so the
   core runs as a diode into that SCM near its final current, and a copy of the core current ends
   the kick. Wake fell to 33 µs.

Bias-line unit too strong
   With a W = 8 µm bias-line unit each trim unit carried 3.7 nA instead of 1.6 nA, because the
   narrow stacked trim unit has a lower threshold than the wide one. A W = 20 µm unit brought it to
   2.6 nA, still high. Wide bias-line devices also moved the unit current by about ±20 % over 0 to
   70 °C, enough to turn the period's temperature slope round. Every bias-line device is now the
   trim segment itself (W = 0.45 µm, L = 19 µm), so the unit current tracks the reference.

Loop opened in the wrong place
   Opening the OTA loop at its non-inverting input gave a DC return ratio of −4.8. With the
   moderate-inversion path cut, the positive loop through the weak-inversion SCM alone exceeds unity,
   so that return ratio means nothing. The loop bench now opens the loop at the OTA output, which cuts
   both paths, by Middlebrook's double injection, because the OTA output is a high-impedance node.

No long pfet bin
   A pfet_01v8 of L = 50 µm stops ngspice with "could not find a valid modelname", because the kit's
   models end near L = 20 µm. The trim unit is a stack of five L = 19 µm devices.

Reference current 30 % high
   The ACM sizing predicted 99 nA and the loop settled at 130 nA, with V_REF at 101 mV against 84 mV.
   In the kit's nfet the drain current answers the source voltage only 0.85 (weak inversion) and
   0.91 (moderate inversion) times as strongly as the ACM model assumes, because the subthreshold
   slope carries interface-trap terms that the source does not see and the saturated upper device
   gains from DIBL. The device-parameter bench now measures both factors, the sizing script uses them,
   and α1 went from 20 to 16. The sizing now predicts 97.8 nA and the schematic gives 97.8 nA.

Bias-line taps that follow the supply
   The ramp and pnp taps moved by 5 and 7 %/V, because the nfet sinks that feed the bias-line diode
   see a drain voltage that follows VDDA. Cascodes biased from the moderate-inversion gate hold them,
   and at W = 16 µm, L = 4 µm the taps move by less than 0.15 %/V.

Wide pfets in a leaky bin
   pfet_01v8 wider than about 5.5 µm falls in a model bin whose output conductance gives 3 to 6 %/V
   on a mirror tap, against 0.35 %/V at W ≤ 5 µm. A half-size tap off a W = 8 µm branch moved by
   −5.4 %/V. Every tap is now the same W = 8 µm, L = 10 µm unit as its branch at 100 nA, so the
   error cancels.

Starved cascodes
   The cascode-bias diode sat only 0.07 V below the tap gates and starved the taps. It is now a stack
   of three W = 0.42 µm, L = 20 µm devices with W = 4 µm, L = 1 µm cascodes.

Start-up lost with a faster core line
   A W = 4 µm core line, in the better bin, let the kick overshoot to about 700 nA. The OTA tail,
   which hangs on the core line, starved and the reference stayed dead at 1.98 V. The core line went
   back to W = 8 µm. A kick into the OTA tail failed too: with no current in the SCMs their outputs
   float, coupling left vx above vref, and the OTA drove the wrong way.

Switched-off trim bits leaking
   Trim bits that were switched off parked their current, which leaked through the off switches and
   crept at ff, 70 °C. Steering pfets now send the unused bits to VSSA, which costs a constant
   (K0 + 31)·I_u of supply current.

Slow bias line
   With a 100 nA bias-line diode the ramp current took 115 µs to settle at ss, 0 °C, past the wake
   wait. The diode now carries 300 nA, and the bias-line kick is released at 150 % of its final
   current, because a release at 100 to 125 % gave erratic wakes (one of 149 µs).

Operating point of the loop bench
   The AC operating point of the open loop fell into the zero-current state at ss. Node sets on the
   nodes that sit a gate voltage above VSSA, which do not move with the supply, pick the running
   point, and the bench prints a margin only when the point carries reference current.

A command bench sees only its listed cells
   The device-parameter bench with one cell in its list got a netlist without scm_wi. A command bench
   now lists every cell whose netlist it reads.

Mismatch of the reference
   The first cut read 70 °C with a σ of 3.6 °C after an ideal 27 °C trim, over 40 mismatch samples of
   the project's seeds 1 to 40 at tt (a DC proxy of the period, V_EB/I_ramp at 27 and 70 °C, which
   agreed with oscillator runs within 0.5 °C on two samples). The one-sided rise of the reference
   current seen in another set of eight samples was not reproduced on these seeds (mean 95.6 nA, σ
   9.7 nA, against 97.8 nA without mismatch). The error tracked the OTA's input offset (correlation
   0.97, 1.54 °C/mV, offset σ 2.3 mV). An offset enters the loop as an error on V_REF, which is
   constant, while V_X and with it the reference follow temperature, so the relative error of the
   current and the period's slope both change. Each mirror of the reference line adds the same kind
   of error, a threshold offset ΔV_T that moves the current by ΔV_T·g_m/I_D, whose temperature
   coefficient tilts the period.

   The shares below are each group's σ of the 70 °C reading: the slope of the reading against a
   1 mV threshold shift of every unit of the group, times the kit's unit σ over the square root of
   the group's units. The first cut's column comes from an uncommitted linear script on commit
   814d0a4, the second from ``make breakdown`` on commit 78cbcb8 (2026-12-24), at tt.

   =========================  ===============  ==============
   Group                      First cut (°C)   Redesign (°C)
   =========================  ===============  ==============
   OTA pfet mirror M7, M8     1.76 each        0.59, 0.58
   OTA nfet mirrors M3 to M6  about 1.28 each  0.43 to 0.45
   OTA input pair M1, M2      0.43 each        0.17 each
   core line, mi_gate branch  0.36             0.19
   weak-inversion SCM M1      0.32             0.19
   core line, nbias branch    0.26             0.15
   n mirror diode             0.26             0.24
   moderate-inversion SCM M4  0.26             0.16
   all groups (root sum)      3.69             1.32
   =========================  ===============  ==============

   The first cut's OTA pair ran at a g_m/I_D of only 18 V⁻¹ (W = 50 µm, L = 5 µm, body at VDDA), while
   its mirrors, small and at a g_m/I_D of 15 to 19 V⁻¹, set most of the offset. The redesign raised
   α1 of the weak-inversion SCM from 16 to 64, so V_REF rose to about 137 mV and the sensitivity of the
   current to an offset fell from 3.27 to 2.08 %/mV, widened the pair and moved the mirrors to long,
   narrow devices at a low g_m/I_D. The same DC proxy over 24 samples, with the redesigned OTA and the
   core line still at W = 8 µm, L = 10 µm, gave a σ of 1.23 °C (worst 2.9 °C) and an offset σ of
   1.05 mV. The OTA mirrors still lead the table.

   On the drawn core the temperature bench read the 20 samples of temp_error_mismatch with a worst
   error of 2.41 °C, a mean of 1.28 °C and a σ of 0.61 °C, and trim words of 17 to 24 (``signoff sim
   signoff/girth.toml temperature --corner tt_027C_1v80 --samples 20`` on commit c0cdec5,
   2026-12-24). The row is met, and its 2.0 °C stretch row is missed by three samples. An earlier run
   on the schematic core with the characteristic of that day read 19 samples with a worst of 2.85 °C
   and stopped on the 20th (see "Early trip inside a free step").

OTA mirrors that ate the phase margin
   A first resize against the OTA offset used a W = 500 µm, L = 2 µm input pair with nfet mirrors of
   three W = 1 µm, L = 20 µm devices in series and pfet mirrors of two W = 2 µm, L = 20 µm. The loop
   bench gave phase margins from −64° to +2°, because the mirror poles fell below the loop's unity
   gain. The pair is now W = 250 µm, L = 2 µm in 50 fingers, each nfet mirror device is two
   W = 0.75 µm, L = 16 µm in series, and each pfet mirror device is W = 1 µm, L = 20 µm. The low
   g_m/I_D of the mirrors keeps their offset small at a small gate area.

Loop gain raised by the 64:1 SCM
   Raising α1 of the weak-inversion SCM to 64 raised the loop gain, and the margin fell to 28° with no
   compensation. A 3 pF MIM from the core gate line to VDDA and core-line units of W = 8 µm,
   L = 20 µm brought it to 62.8°, 65.8° and 58.1° at tt, ss and ff (``signoff sim`` of the loop bench
   on commit 78cbcb8).

A series α1 that did not help
   α1 = 49 from four M1 units in series and 12 in parallel left the σ of the 70 °C error at 3.2 °C,
   because the series chain adds the mismatch of its own units. α1 = 64 from 63 parallel M2 units
   brought it to 2.1 °C with the first-cut OTA.

Wake through a 67-unit gate line
   With 67 units on the weak-inversion gate line, wake at ss, 0 °C, 1.62 V took 86 to 99 µs. The kick
   that tied the core gate line to mi_gate left only about 1 nA in the tied core there. The core kick
   now ties the core gate line to wi_gate instead, and wake_time at ss is 70.3 µs (CI run of
   2026-12-24 on commit 78cbcb8).

A second operating point of the redesigned core
   The 64:1 core has a latched high-current DC point with the core gate line below about 0.4 V at tt,
   where the first cut had none, and an operating point found by ``op`` or by node sets fell into it
   or into the zero-current point. The loop and breakdown benches hold the gate line through a
   1e12 H inductor from a swept source and take the level where the hold current crosses zero from
   the top of the sweep, which is the running point.

Start-up lost on the 64:1 core
   On the redesigned core a 1 ms supply ramp left the reference at 3.2 nA at tt, a 10 µs ramp gave no
   settled value at ss, and supply dips at ss left it about 80 times too high. While the kick was on,
   the moderate-inversion gate line and the bias-line sinks waited for the OTA. Two W = 1 µm,
   L = 0.5 µm nfets that conduct only while the kick is on now lift mi_gate from VDDA and tie nbias
   to the weak-inversion gate line. Every ramp and dip case recovers within 64 µs, and wake at ss,
   0 °C, 1.62 V fell from 70 to 53 µs (``signoff sim`` of the wake, start-up and supply-dip benches,
   2026-12-24).

Slow return from a dip at fast and hot with a low supply (open)
   At ff, 70 °C, 1.62 V the dip to 0.6 V with a 50 µs supply return recovers in 104.8 µs against
   100 (``make crossings``, 2026-12-24). A standalone run of that copy (2026-12-25) shows why. In
   the dip pgate fell below ground and its MIM lost charge, so when the supply is back at 206 µs
   pgate sits 0.19 V high, the pfet gate-source voltage is 0.82 V against 1.01 V, and the core runs
   at 6 % of its current.
   The start-up compares a bias-line tap with sinks from the same line, so a core at 6 % looks
   alive: its kick node rose only to 55 mV and fell by 215 µs. The OTA then pulls pgate down with a
   tail at 6 % of its current, 0.2 V on 3 pF, and the current reaches 90 % only at 290 µs. A kick
   that also fires below an absolute current, or an OTA tail that does not hang on the core, would
   mend it; neither is built, and the crossing stays listed.

Extracted core loop
   The drawn core keeps 59.4°, 62.9° and 54.3° of phase margin at tt, ss and ff, against 62.8°,
   65.8° and 58.1° on the schematic. The 3° to 4° lost is the extracted wiring capacitance on the
   gate and mirror lines (``signoff run signoff/girth_core.toml``, 2026-12-24).

Held operating point that needs gmin stepping
   With the gate line held, almost every point of the DC sweep fell back to gmin stepping, on the
   schematic too, and a 5 mV sweep cost 272 CPU-s at tt. The loop benches now bracket the running
   level on a 50 mV sweep and refine it on a 3 mV one, about 70 CPU-s a corner. A larger itl2 made it
   slower.

Oscillator
----------

Toggle that froze or counted twice
   A transmission-gate master-slave toggle double-toggled or froze at ss, because clock skew let the
   slave's feedback overwrite the master. A six-NAND edge-triggered flip-flop with a delayed
   feedback then toggled on falling edges of the slow trip signal and flipped within one simulator
   step unless the step was held below 0.5 ns, which made every whole-circuit run twenty times
   slower. The toggle is now a master-slave flip-flop with non-overlapping phases, clocked by trip,
   whose keepers are starved to 10 nA so that a held node cannot move within one step, and the reset
   one-shot is combinational (trip and not timed out) instead of latched.

Trapezoidal integration across logic edges
   With ngspice's default trapezoidal method and charge tolerance the step control ignores nodes of a
   few femtofarads, steps 10 to 20 ns across the logic edges and kicks floating stack nodes to 4.8
   and 8.2 V. Only 3 of 10 runs counted right. Every sign-off simulation runs with method=gear,
   with which 14 of 14 runs over corners and supplies counted each trip once.

Comparator tripping early
   The second-stage pfet was shorter than the mirror load, so the comparator tripped before the ramp
   reached V_EB at tt and at ff, 70 °C. The load pair and the second-stage pfet are now the same
   size (W = 1 µm, L = 0.5 µm), and the first stage swings one V_SG below VDDA at every supply. A
   wider W = 2 µm second stage gave 157 ns of delay through its 8 fF gate and was dropped.

Logic leaking at the fast corner
   The ramp and toggle logic drew 178 and 173 nA at ff, 70 °C, because pfets of L = 0.15 µm leak up
   to 32 nA each there. Logic pfets are now at least 0.35 µm long.

Crossover spikes
   The one-shot's detector node fell slowly into a short inverter and drew 14 µA spikes, 300 fC a
   period. The detector is now cleared hard once trip falls, and its inverter is skewed.

Power-down through the input pair
   Grounding the comparator tail in power-down let the input pair conduct from the pnp node, and the
   oscillator drew 86 to 152 nA. The grounding device was removed, and the cells now draw 0.30 nA at
   ff, 70 °C, 1.98 V.

One-shot width following the supply
   The reset pulse shrank by 9 ns/V, through charge sharing at the discharge switch and the output
   conductance of the timing current units, which moved the period by −0.14 %/V. The units are
   cascoded and switched under the cascode, a 10 nA bleed and 18 fF hold the cascode source, and the
   width now moves by 0.4 ns over the supply range.

Reset ending early at ss
   trip fell before the one-shot timed out at ss. A 4 µm long pfet in the output inverter keeps trip
   high for 120 to 145 ns, well past the reset.

Reset pedestal
   The reset switch's channel charge left a −0.74 mV pedestal on the ramp. A half-width dummy switch
   driven by the inverted reset takes it below 0.06 mV.

Ramp start above 0.1 mV
   The line bench reads the ramp at the instant the reset gate passes mid-supply, and it finds
   0.136 mV at 1.62 V and 0.145 mV at 1.98 V at tt. That is the ramp current flowing through the
   closed switch (96 nA times a few kΩ) rather than a residual of the discharge, and it moves by
   0.01 mV over the supply range, 0.002 % of the period. The plan's target of 0.1 mV stands as a
   stretch row of the project's own configuration, and it is missed.

A model bin that stops ngspice
   A W = 0.42 µm, L = 20 µm nfet stopped ngspice at ss with a negative channel-length modulation
   parameter in that bin. The device is now 16 µm long.

Oscillator deck steps
   A plain ``tran 20n`` oscillator run spent about half its points in the 100 µs wake and about 300
   points a period around each trip. The deck keeps the 20 ns cap from 5 % of a period before each
   predicted trip until 500 ns after the edge, and steps freely along the ramps with a stop every
   0.5 µs. The period moved by −0.0094 %, +0.0028 % and −0.0054 % at tt, ss and ff against the
   plain deck, for 94, 77 and 78 CPU-s against 138, 112 and 143
   (``signoff sim benches/oscillator_step.toml oscillator_step``, word 16, 2026-12-24).

   Free steps through the wake had then moved the ff period by 0.021 % and delayed the first edge
   at tt by 33 µs, so the wake kept its cap, and the capped wake cost 11 156 Newton iterations
   against 2 308 with free steps and a stop every microsecond (standalone ngspice runs of the deck
   up to osc_en, tt, word 19, 2026-12-25). On the drawn core with the re-arming start-up, free
   steps with a stop every microsecond left the first edge within 1 ns of the capped wake at tt,
   ss and ff (109.699, 111.008 and 108.496 µs) and the period within 0.002 %, 0.002 % and 0.012 %
   (standalone runs at word 16 and 27 °C, 2026-12-25), so the wake now steps freely. With KLU as
   well, ``signoff sim benches/oscillator_step.toml oscillator_step`` on the extracted core gave
   −0.0064 %, +0.0018 % and −0.0089 % (−0.14, +0.05 and −0.13 codes) against the plain deck at
   tt, ss and ff, for 62.7, 64.5 and 52.4 CPU-s against 166.3, 144.4 and 174.5 (2026-12-25). That
   configuration and the characteristic's had listed the leaf cells since the core was drawn, and
   ngspice found no girth_core; both now list the drawn core.

   The first period after osc_en was capped too, 700 of the 1 800 points of a short read. A bench
   can now predict it from the characteristic: the deck then steps freely from osc_en to 0.8 of the
   prediction for a trimmed read and to 0.65 for the untrimmed read at word 16, and an edge inside
   the free steps fails the read as a later early edge does. In a standalone run at tt, word 19,
   the points fell from 2 006 to 1 713 and the period moved by 0.003 %.

Trips cost the iterations
   Counted with ``rusage`` after each stage of a standalone run (tt, word 19, 2026-12-25), a period
   of the stepped deck spends about 350 Newton iterations in the 500 ns after an edge, 130 along
   the ramp and 500 to 900 from the guard to the trip; 175 of the run's 1 713 points were
   rejected. The wake now costs about 2 300 iterations in all, so a short read is mostly its
   trips; fewer stops along the ramp would save little.

Early trip inside a free step
   One mismatch sample at tt stopped its 27 °C read on the stepped deck's guard, an osc edge more
   than 5 % of a period early inside a free step. The same read on the plain 20 ns deck gave steady
   periods of 7.937 µs with no early edge, so the trip was numerical. The temperature bench now
   rereads such a read on the plain deck.

Slow start-up decks at low supply
   The slow-ramp start-up deck took 774 CPU-s at ff, 70 °C, because the default solver needed about
   25 Newton iterations a point while the supply was below 0.8 V. With KLU it took 61 CPU-s and gave
   the same settling. The supply-dip deck uses KLU for the same reason, and so does the fast-ramp
   deck, which settled in 67.80 µs at ss against 67.92 µs in the CI run of b4c44d7, for 32 CPU-s
   (``signoff sim signoff/girth.toml startup_fast --corner ss_000C_1v62``, 2026-12-25).

Control logic
-------------

Idle clock count in the testbench
   The idle gating check counted one gated edge at 62.5 ns. rst_n declared as 0 gives no falling edge
   at time 0, so the clock gate's latch held X until the first edge. The check now counts only after
   reset is released.

A testbench too loose to catch faults
   The first testbench passed a gap limit of 255, a one-flop synchroniser and a code one count low,
   because it allowed one count of error and a latency of up to three edges. It now checks exact
   codes, exact latencies and gaps of 256 and 257 cycles, and each of those faults fails it.

A missing co-simulation image hangs ngspice
   ngspice waits for ever when the Icarus image of d_cosim is missing, and it lower-cases sim_args.
   The image is built by ``make cosim``, and the command benches link it into their run folder under
   a lower-case name and check that it exists before they start.

Code window
   The plan's window of valid counts, 1024 to 8190, was first read as exclusive so that a 4 µs
   oscillator, exactly 1024, raised error. The window is inclusive as the port table gives it, so
   1024 is the lowest valid code, and the logic test now checks that 4 µs reads 1024 without error
   and 3.9 µs reads 998 with error.

Layout
------

OTA pfet mirror that can't be cross-coupled
   The script first drew M7 and M8 as two fingers of W = 0.5 µm, but the schematic has one
   W = 1 µm, L = 20 µm device each. Halves of half the width would have changed their narrow-width
   behaviour from the schematic's, so the two devices sit side by side between dummies and are not
   cross-coupled.

Pair fault that no longer applied
   The planted fault that swaps the OTA pair's gates no longer applied once the pair was redrawn in
   two rows of 50 fingers, so it now swaps the pair's gate map. The MIM top plate left off the gate
   line (its via3 omitted) is a second layout fault, and LVS catches both.

Benches
-------

A comparison that became a redirection
   The first conversion deck wrote its code and error flags with ``>``, which the ngspice control
   language takes as an output redirection, and it printed a code of 0 and no error. The deck now
   uses ``gt``, and it stops the transient only once done is fully high, because the code bits change
   on the same clock edge as done.

Figures that only a row records
   Extra figures that a bench prints are not figures of the sign-off run, so a goal on
   ``wake.wake_ramp_us`` or on the comparator delay found nothing, and a bench that no row uses is not
   run. These figures are now rows of the project's own configuration: the ramp and pnp wake, the trim
   word and the RTL bench bind, and the comparator delay and ramp start voltage are stretch rows.

Supply decks without the corner's supply
   The line and comparator decks swept their own supply parameter and never used the corner's
   supply, which the sign-off refuses. Both now run at the corner's supply first. The line deck
   normalises the period change from 1.62 to 1.98 V by that period, and the comparator deck prints
   the delay there too.

A log line taken for an ngspice error
   The command benches first failed every run whose log listed the initial vector ``error`` with its
   value, because the check for an ngspice error matched any line that began with the word. The check
   now matches ``error:`` only, as ngspice writes its errors, besides the exit code.

Includes rewritten under a running deck
   The command benches write girth_analog.spice and ctrl_cosim.sp beside their decks before every
   run, and two reads run at a time. In the eight-core CI run of commit ccafcbf (2026-12-25) the
   ff read at 0 °C stopped with "unknown subckt girth_analog", because the next read was rewriting
   that file while ngspice parsed it, and temp_error got no value at ff. The earlier runs had never
   met it. A shared include is now written only when its text changes, and then through a new file
   that replaces the old one in one step.

Supply decks at the ends of the range
   The line and comparator decks ran at the corner's own supply, then at 1.62 and at 1.98 V. The
   slow and fast corners sit at 1.62 and 1.98 V, so one of the three runs repeated the first. Those
   decks now take the first run for that end of the range. At ss the line deck gave the same ramp
   starts (0.1171 and 0.0507 mV) and 0.0152 %/V against 0.0159 %/V in the CI run of b4c44d7, for
   153 CPU-s, and at ff the comparator deck gave the same delays at 0 and 70 °C to 0.01 ns, for
   107 CPU-s for both temperatures (``signoff sim``, 2026-12-25).

A line deck shorter than its measurement
   The first line deck ended at 200 µs and asked for the 19th osc crossing after the ramp was
   released at 60 µs, which comes at about 218 µs, so every measure failed. It now runs 220 µs and
   measures over ten periods.

A parameter named after a cell
   A start-up deck with ``.param ramp`` stopped ngspice with "Undefined parameter", because the
   ramp subcircuit has the same name. The parameter is now called rise.

Settle measures that voided a run
   A current that never came back within 1 % made ``meas … cross=last`` fail, so the row had no
   value. The start-up and supply-dip benches now take the last sample outside 1 %, so a dead
   reference reports the window's end and fails with a figure.

A settled dead core
   The wake bench judges settling against its own final value, so a core stuck at zero or at its
   latched high-current point would settle at once and pass. The project's row
   wake_reference_current now bounds the settled untrimmed copy of the reference to 50 to 250 nA.

Clock corners in the conversion deck
   A whole-circuit conversion spends about 25 time points on each clock cycle, 8.8 of them within
   0.5 ns after a corner of the clock pulse, because the step restarts at a tenth after each
   breakpoint. KLU cut one conversion from about 806 to 649 CPU-s at tt with the same code (2062).
   A clipped sine squared by a kit clock buffer doubled the cost, and a tanh-shaped behavioural clock
   with no breakpoints let the step jump over clock edges (1608 points in 60 µs) under the deck's
   50 ns cap. ngspice's ``minbreak`` option did not merge the pulse's corners (the same 8 339 points
   in 40 µs).

   The clock is now that smooth source, vdd/2 · (1 + tanh(k · sin(ω(t − t0)))), crossing half the
   supply on the modelled edges with 1.6 ns from 10 to 90 %, behind the same 50 Ω, and the deck
   caps the step at 20 ns, so each half cycle holds at least three points and girth_ctrl sees
   each edge at the first point after it, at most 20 ns late. In standalone runs of a whole
   conversion at tt, word 19 (2026-12-25), the pulse clock gave code 2054 in 365.297 µs from
   84 316 points and 638 CPU-s, and the smooth clock code 2054 in 365.301 µs from 29 929 points
   and 391 CPU-s. It needs five Newton iterations a point against three, so the saving is 1.6
   times, not the 2.8 times of the points. A 40 ns cap took longer still, and a 25 ns cap or
   trapezoidal integration saved nothing (40 µs windows). The extra iterations come from sensing
   the clock: in a 40 µs window of the wake with the enables from sources, the circuit took 6 047
   iterations at 2 210 points, and an adc bridge on the smooth clock, feeding nothing, raised that
   to 13 597 at 2 723 points; its output delay (1 ps, 100 ps or 1 ns) changed nothing (standalone runs,
   2026-12-25). Neither did thresholds of 0.6 and 1.2 V in place of 0.9 V, sensing ahead of the
   50 Ω, or 10 ns edges (13 193 to 13 597 iterations), and a 10 ns cap took 17 353. Each clock
   edge that the bridge senses costs about eleven Newton iterations of the whole circuit,
   whatever its shape, so the conversions are still the largest part of CI's CPU time.

Clock edges and the code models' input limit
   The eleven iterations an edge came from XSPICE's convergence aid for code models, which is on
   by default. It lets an analog input of a code model move at most 0.1 V, or a quarter of its
   value, from one Newton iteration to the next and counts every clipped move as a failure to
   converge, so a bridge input that crosses 1.8 V between two points takes about ten iterations to
   follow it. In the 40 µs window above, an adc bridge on a constant node took 7 641 iterations,
   on the clock 13 597, and on the clock with ``convabsstep=10`` 7 641 again (standalone runs,
   2026-12-25). The conversion deck sets that option. The bridges drive no analog node, so each
   accepted point has the same solution: a whole conversion at tt, word 19, gave code 2054 in
   365.304 µs from 29 875 points against 2054 in 365.301 µs from 29 929, for 245 CPU-s against 383
   (standalone runs, 2026-12-25). ``signoff sim signoff/girth.toml conversion --corner
   tt_027C_1v80`` then took 812 CPU-s for the trim read and three conversions, with codes 2320,
   2054 and 1665 and 399.68 µs at 0 °C as in the CI run of b4c44d7.

   Any event-driven instance, even a digital one with no analog input, still added about 500
   points and 1 600 iterations to that window, mostly as steps under 0.1 ns after the enable edge
   and at the first trip. The cause was not found.

Scatter of the finest line and comparator figures
   The free wake and KLU moved no period or code beyond 0.015 %, but they moved the figures that
   the decks read below their time resolution. The line deck's ramp start at 1.98 V read 0.060,
   0.043, 0.056 and 0.107 mV at tt with the first deck, with KLU, with the free wake and with both
   (standalone runs and ``signoff sim ... line``, 2026-12-25), and at 1.62 V 0.128 to 0.137 mV
   except 0.069 mV with the free wake alone. line_sensitivity read 0.013 to 0.061 %/V, which is
   0.02 % of a period over 0.36 V. The comparator's delay moved by about 1 ns, and its change over
   the supply, a difference of two delays over 0.36 V, from 1.08 and 5.92 ns/V at tt, 0 and 70 °C,
   to 6.17 and 9.86 ns/V (``signoff sim ... comparator`` at tt, 2026-12-25). These decks can't
   judge a ramp start below about 0.1 mV or a delay change below about 5 ns/V; the two stretch
   rows that ask for that stay listed.

CPU time under load
   The same short-read deck took 29.2 s of analysis in one standalone run and 18.6 s in another on
   2026-12-25, with different runs beside it on the eight cores, so a CI run's CPU time depends on
   what shares the machine. The README's CPU table comes from a clean-clone run held to two
   cores, as on a CI machine.

Control logic flow
------------------

The figures below come from ``signoff sim signoff/girth.toml flow`` on 2026-12-25, which runs
``python3 benches/flow.py``: the stock OpenROAD flow of girth_ctrl on sky130hd from source in an
empty build folder, with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners. You
start the same bench with ``make flow``, which builds in build/flow.

=====================  =========  =========
Figure                 Slow       Fast
=====================  =========  =========
setup slack            11.221 ns  11.964 ns
hold slack             0.627 ns   0.156 ns
=====================  =========  =========

The routed block holds 355 cells besides fill and taps, with a design area of 4139 µm² (53 % of the core) and no
routing, antenna or KLayout DRC violation. The worst setup path is the bound on the asynchronous
reset, and the worst hold path lies between the two stages of the start synchroniser.

Clock gate mapped to a latch and an AND
   The clock gate was an ``always_latch`` and an AND in the RTL. Yosys's generic ``synth`` of
   that RTL kept a latch cell ($_DLATCH_) ahead of the AND, so the gated clock came from plain
   logic, which the flow's clock-tree and timing steps treat as such (CR-6 of the design review).
   girth_ctrl now places the kit's integrated clock-gate cell, sky130_fd_sc_hd__dlclkp_1, by name. Synthesis takes the
   cell from the Liberty, and every simulation compiles the behavioural model of the same cell in
   rtl/sim with the RTL. With the cell in place, the timer reads the enable on GATE as a clock
   gating check against CLK at both corners, and the bench fails if either report lacks that
   check. The Yosys test now fails on any inferred latch.

Slack read one corner at a time
   The flow repairs with both corners loaded in one session. The bench instead reads the routed
   database and its extracted parasitics once for each corner in a separate session, with the
   5 % derates set again (early 0.95, late 1.05), so that no latency of one corner mixes with the
   other. The flow's own repair after the clock tree is skipped. It runs instead in the post-tree
   hook, after the SDC is read again with the tree marked as built, so that the clock is
   propagated through the tree and the clock-gate cell in that repair.

KLayout deck on four threads
   The kit's KLayout DRC deck in the flow asks for four threads. The bench writes a copy that asks
   for one and runs the flow's DRC step on it, and it stops if the deck no longer holds that line.
   The whole bench took 147 CPU-s (133 s user and 14 s system, 116 s wall) under ``make flow`` on
   2026-12-25, with two threads for OpenROAD.

Logic testbench around the model
--------------------------------

The testbench around the model (tests/logic/girth_model_tb.sv) holds three slices, each a
girth_analog at 0, 27 or 70 °C with its default typical parameters driving its own girth_ctrl. The
slices share the clock, reset, start and trim word, so every case converts at all three temperatures
at once. Each slice counts the free clock's rising edges between the first osc edge after osc_en and
the 33rd, and a reading must equal that count exactly, lie within one count of 32 measured periods
over 125 ns, and raise done at the third clock edge after the last edge. The expected code therefore
comes from the model's output alone. benches/logic.py runs it beside the testbench around a stand-in
oscillator and the reset test, and prints its failed checks as ``failures``.

========  ==================================================================================
Case      What is checked
========  ==================================================================================
codes     Words 19, 0 and 31: exact codes, error only outside 1024 to 8190, 800 wake cycles,
          codes falling with temperature, and the 500 µs limit at word 19
watchdog  Ramp held by osc_en: the gap watchdog. osc divided by 6: the gap watchdog. osc
          divided by 3: the 4000-cycle watchdog. Which watchdog is due follows from the model
          period that the slice measured. Each ends in error with 8191 and done.
stale     done holds for two clock edges after start and falls on the edge that raises busy,
          and busy and done are never high together
busy      start pulsed in the wake and raised in the count and held past done: one en, osc_en
          and done each, an exact code, and no new conversion
reset     rst_n asserted in the wake and in the count clears every output at once, keeps
          girth_ctrl idle after release, and the next conversion reads exactly
clock     clk stopped for 50 µs at either level while idle: the outputs hold, and a conversion
          after the restart reads exactly
========  ==================================================================================

The testbench around the stand-in oscillator stays. Its trips come at exactly 64 cycles swept in
phase, and at 256, 257, 1024 and 998 cycles, which the model can't give, so it alone checks the
edges of the watchdogs and of the code window.

Conversion time at an untrimmed word
   The first run checked the 500 µs limit at every word, and word 0 took 515 µs at 0 °C (run of
   ``vvp`` on the testbench around a stand-in for the model, outside the project, 2026-12-25).
   The limit holds after trim, so the testbench now checks it at word 19 only, the word that the
   conversion bench finds at tt.

Start time taken from an ignored start
   The busy case first gave a conversion time of 192.7 µs at 0 °C against 394.0 µs for the same
   conversion without the extra start (same run), because each slice took its start time from every
   rising edge of start. A slice now takes the start time only while busy is low.

Real-number model
-----------------

The model and its bench are described in the model document (Real-number model, Parameter
extraction). girth_core is simulated from its extraction in every deck below, and the other blocks
from their schematics with estimated wire loads.

Ramp tap capacitance left out of C_ramp
   The first ramp deck charged the ramp cell from an ideal current equal to the tap's and held the
   core's ramp tap on a source, and its period came out 1.5 % short of the transistor oscillator's
   (8282.6 against 8406.1 ns at tt, 27 °C, word 16). The tap's own capacitance, the drains of the
   trim mirror and the extracted wiring of the core, also sits on the ramp node. Taken from the
   charge on 200 ns steps of the tap, it was 20.0 fF at word 16 and 17.3 fF at word 31, and the
   period error fell to 0.104 % at word 16 but stayed 0.32 % at word 31, because a fast step gets
   part of its charge back while the mirror's cascode node settles. The tap now falls to 0 V as the
   reset leaves it and rises at 0.08 V/µs, about the ramp's slope, and the source's charge beyond the
   mirror's current gives 21.6 fF at word 16 and 21.4 fF at word 31. The error is 0.015 % at word 16
   and 0.047 % at word 31 (``signoff sim signoff/girth.toml model --corner tt_027C_1v80 --at
   temp=27`` and ``signoff sim benches/model_words.toml model_word31`` at the same corner,
   2026-12-25, on separate bias and ramp decks).

Ramp fit across the reset
   The first slope fit took every point between 20 % and 80 % of V_EB between two osc edges, and
   that includes the reset's discharge, which begins at the trip before the toggle's edge. It gave
   2.8 pF and a negative t_c, which the model refused at elaboration. The fit now takes only the
   rise from the ramp's lowest point after one reset to its peak before the next.

Tap levels below V_EB when cold
   At tt, −40 °C V_EB is 758 mV, above the first deck's top tap level of 0.75 V, so the effective
   ramp current could not be taken. The tap now steps up to 0.9 V, and I(V) is interpolated
   between the levels rather than fitted, so a level near the mirror's compliance limit does not
   bend the fit below it.

Quadratic temperature laws
   With quadratic laws about 27 °C, the typical set's period missed the block decks by up to
   0.40 % (70 °C), because I_ref and I_u follow an S-shaped curve over −40 to 125 °C and t_c rises
   steeply above 70 °C. Cubic laws for I_ref, I_u and t_c, with the tap capacitance taken on its
   rise, leave at most 0.095 %, 0.073 % and 0.13 % over 0 to 70 °C at tt, ss and ff, and at most
   0.021 % at words 0 and 31 (``make model-parameters``, 2026-12-25).

A ramp bound shorter than the cold period
   At ss, −40 °C, 1.62 V the ramp deck charged the ramp from 84 nA, the tap current of a reference
   that had not settled, and the ramp needed more than the deck's bound of 12.5 µs, taken from the
   oscillator deck, to reach 90 % of V_EB. The ramp deck and the model run are now bounded at 25 µs
   a period.

Unknown check in Icarus
   ``$isunknown`` returned 1 for a fully known vector in Icarus 13, so the model drove osc unknown
   as soon as en rose. The model tests for an unknown osc_en or trim bit by an XOR reduction
   compared with ``1'bx`` instead.

The first period alone
   A blocks deck that stopped after two trips measured only the first period after osc_en, whose
   reset ended about 6 ns sooner than the later ones, and the error at tt, 27 °C rose from 0.015 %
   to 0.078 %. The deck keeps three trips and averages the two periods between them, as the
   transistor window averages four.

One wake for the bias and the ramp
   The bias and ramp decks each woke the whole circuit for 100 µs, and the bench took about 70 CPU-s
   a run. They are now one deck: after the bias reads it sets the ideal ramp current to the tap's
   current at 0.3 V with ``alter`` and releases the ramp. The bench then took 52.6, 69.6 and 65.8
   CPU-s at tt, 27 °C, ss, 0 °C and ff, 70 °C, and the period error was 0.042 %, 0.054 % and
   0.042 % (``signoff sim signoff/girth.toml model`` at each with ``--at``, under ``/usr/bin/time``,
   2026-12-25). The CPU time of the same run moves by about 15 % with the load on the machine.

An unsettled reference at ss, −40 °C
   At ss, −40 °C, 1.62 V the pnp current was still rising when the blocks deck read the tap, from
   17 nA 50 µs after en to 93 nA at 110 µs, against 105.6 nA settled at 0 °C, so the tap's charge
   came out negative and ``make model-parameters`` stopped (2026-12-25). A temperature away from
   27 °C whose deck fails, or whose reference is not settled when osc_en would rise, is now left
   out of the laws and listed in its set, so the slow set's records at −40 °C are an extrapolation
   of its laws. −40 °C lies outside the rated range, and no row covers it.

A model fault that the model follows
   The second circuit fault draws the ramp MIM 16.1 µm long instead of 26.1 µm. The model takes
   C_ramp from the same netlist, so model_period stays met: in a patched copy at ss it read 0.005 to
   0.109 % over 0, 27 and 70 °C, while the blocks deck gave 1.021 pF against 1.620 pF without the
   slip. The project's row model_ramp_capacitance (1.2 to 1.7 pF, 1.282 pF at ff and 1.620 pF at ss
   without the slip) catches it. At ff the patched bench first stopped at the oscillator deck's
   first-edge guard, because the first edge came more than 0.35 of the predicted period early
   (``signoff sim signoff/girth.toml model`` at ss and ff in the patched copy, 2026-12-25). A row
   with no value is an error, not a failure, so the fault check of the CI run of commit 9c7761c
   failed with "no item went from pass to fail". The model bench now rereads such a window on the
   plain deck, as the temperature bench does, through one helper in girth/oscillator.py, and the
   patched copy then read 0.808 pF at ff, 27 and 70 °C, with model_period met at 0.025 and 0.110 %.
   The capacitance row is judged on model_period's 27 °C runs, so it adds no run of its own.

Trim range, tester window and MIM index
---------------------------------------

The runs below simulate girth_core from its extraction and the other blocks from their schematics,
on the circuit that commit e972c0e holds. The trim and tester records are make targets outside CI.

A trim range off centre
   The ramp mirror's fixed block of 23 half-length stacks (K0 = 45.2 units at tt) and a 1.45 pF
   ramp put the typical part at word 19 and the slow corner at word 29 of 31. Mismatch spreads the
   needed word by about 1.6 words at tt and more at ss, because a current error of δ moves the word
   by δ·(K0 + w), and at ss some samples needed words of 32 to 35, which find_trim refuses; the
   model's 50 spread parts at ss put 11 beyond word 31. The fixed block now has 16 stacks (K0 31.4
   units at tt, 31.53 at ss and 31.36 at ff, ``make model-parameters``) and the ramp MIM is 22.2 by
   22.1 µm (1.037, 1.161 and 0.919 pF at tt, ss and ff). A word now moves the period by about 2.2 %
   rather than 1.6 %, so the same process spread takes fewer words, and the residual that
   read_temperature applies takes out the coarser step. The temperature bench at each corner
   (``signoff sim signoff/girth.toml temperature --samples 0``) then needed words of 14.71 (tt),
   22.03 (ss) and 7.95 (ff), and read within 0.30 °C. ``make trim-record`` trimmed all 20 samples at
   ss (ideal words 18.50 to 26.02, mean 21.88, σ 1.87) and all 20 at ff (5.41 to 10.94, mean 7.87,
   σ 1.39), so the 4σ bands of 14.40 to 29.37 and 2.33 to 13.41 lie inside the range and no sample
   took an end word. A smaller K0 alone would have moved every word up by about 14, so the
   capacitance fell with it, by the ratio of the total units (K0 + w) of the typical part, to bring
   that part near the middle. The project's row
   model_ramp_capacitance moved with the MIM from 1.2 to 1.7 pF to 0.86 to 1.22 pF, which keeps
   about the old margins (5 to 8 %) to the slow and fast values, and the planted fault
   ramp_mim_short now draws the MIM 12.1 µm long instead of 22.1 µm. The characteristic was
   refitted at tt (``make characteristic``) on the new ramp: the delay term fell from 34.5 to 33.5
   codes, the typical word-16 code at 27 °C from 2127.5 to 1992.4, and the trimmed curve moved by
   −0.32 to +0.09 codes over 0 to 70 °C.

A missed edge after a step passed a stop time
   In ``make tester-window`` sample 16 at tt stopped its read at 27 °C with word 12 with "the osc
   period moved by more than half". ngspice's notes said 106 times that a stop "would set
   breakpoint in the past": from 9 µs on, steps had passed their stop times, which the stepped deck
   assumes no step does, and its first edge had not come 11.9 µs after osc_en, while the plain deck
   puts it 7.89 µs after. The same deck, run by hand three times in a shell (once with a longer
   error message), took no such step and read a period of 8.296 µs; inside the bench it took them
   in all three runs of the record. The stepped read then fell back to the plain deck only on that
   message. In the eight-core clean-clone CI run of commit dcb44f4 the conversion bench's trim read
   at ff, which had no fallback at all, failed the same way after 83 such notes, so conversion_time,
   conversion_monotonic and conversion_trim_word had no value at ff. Run by hand from a shell, with
   OMP_NUM_THREADS of 1 and 2, with stdin closed, in a new session, and from a Python subprocess as
   the benches start it, the same deck took no such step; under ``signoff sim`` it did again. The
   cause was not found. Every stepped read, the conversion bench's trim read included, now reruns on
   the plain deck, which caps the step at 20 ns throughout, when it fails after such a note, as a
   read whose trip comes inside a free step already did. Sample 16 then read code 2031 and the trim
   read at ff 1707. A read that fails without that note still fails.

A figure split by a line from another run
   In the two-core clean-clone CI run of commit bea587d, mim_index_tt had no value for sample 2 at
   tt: its log read "mim_index_pct = 1.921temperature: running read_0c_w16_4p.sp", because the
   temperature bench printed its trim read's figures while its reads ran in other threads, and
   print writes a line and its end apart. The benches that run reads side by side (temperature and
   conversion) and the simulation helpers now print each line whole under one lock
   (girth.spice.say), with a pytest case of eight threads.

A process index that follows the MIM
   ``make process-readout`` read the word-16 code at 27 °C and 1.8 V for tt, ss, ff, sf and fs, each
   with the MIM nominal, high and low. With the MIM nominal the index lay between −2.98 % (ff) and
   +2.89 % (ss), with the MIM high between +9.37 % (ff) and +15.91 % (ss), and with it low between
   −14.62 % (ff) and −9.41 % (ss). The MIM corner moves the index four times as far as the MOS
   corner, so the index and its classes are named after the MIM (mim_low, mim_nominal, mim_high),
   and the bounds of −6.2 % and +6.1 % lie midway between the groups. Mismatch moves the index too,
   through the reference current, with a σ of 3.0 to 4.1 % over the 20 samples at each corner, so a
   part near a bound is often classed on the other side of it; the datasheet says so.

Block ports, one circuit a run, dips and model bins
---------------------------------------------------

Device probes inside blocks that will be drawn
   The wake, start-up and supply-dip decks and the model's blocks deck read the reference as the
   emitter current of the pnp inside pnp_ref (``@q.xdut.xpnp.xq1…[ie]``), and the wake deck read the
   comparator's bias and the ramp current at a device inside each block. An extraction renumbers
   its devices, so these vectors would vanish once pnp_ref, the comparator and the ramp are drawn,
   and wake_time, both start-up rows, model_period and the dip rows would get no value.
   girth_analog now holds a 0 V source on each of those ports (vpnp, vcomp, vramp), and every bench
   reads ``i(v.xdut.vpnp)`` and its like. The model's blocks deck moves the ramp's port source from
   the ramp to the tap, instead of renaming a port of the core's instance. At tt the wake deck then
   read 111.6 nA and a wake of 38.1 µs, and the model's periods were within 0.085 % of the
   transistors' (``signoff sim`` of the wake and model benches, 2026-12-25).

A supply-dip deck that held five circuits
   The supply-dip deck simulated one copy of girth_analog for the final current and four more for
   the dips, 3.6 GB in one ngspice process (largest process of the two-core clean-clone CI run of
   commit 8acb785). Eight such runs beside each other exhaust a 24 GB machine. The deck now holds
   one copy, the dip is a swept parameter (dip_case 1 to 5 in the row's ``at``), and each run is
   judged against its own current in the 10 µs before the dip, after a check that the current
   moved less than 0.2 % over the 10 µs before that. A run took 15 s and 0.73 GB at ss, and the
   twenty runs of both dip rows 113 s on two threads (``signoff sim`` of 2026-12-25). The start-up
   decks held two copies, one stepped by the enable for the final current and one on the supply
   ramp. One copy now ramps, settles, powers down for 20 µs and then steps its enable, so it gives
   both values. startup_fast_ramp at ss and startup_slow_ramp at ss read 66.5 and 23.5 µs as before.

A starved core after a dip
   A dip pulls the start-up cap node st down with the supply but leaves it charged. After a 20 µs
   dip of the supply and enable to 0.9 V at ss, 0 °C, 1.62 V it sat at 0.93 V, just above the kick
   gate's trip, so the kick never fired. Both senses of the start-up compare a copy of the core with
   sinks that scale with it (st charging, and the bias-line tap against its sinks), so a core at a
   few percent looks alive, and the OTA tail, which hangs on the same line, slewed pgate down from
   0.19 V above its running level with 5 to 13 nA. The pnp_ref current came back within 1 % only
   219 µs after the supply did, and the dip to 0.6 V with a 50 µs return at ff, 70 °C, 1.62 V took
   102 µs (one-copy scratch decks and ``signoff sim`` of the supply-dip bench, 2026-12-25). A
   current floor now pulls pgate down through a mirror limit while a copy of the core carries less
   than a fixed current. The fixed current comes from eight trim segments at full gate drive, off
   in power-down, and the floor trips between 16 % (ss, 0 °C, 1.62 V) and 58 % (ff, 0 °C, 1.98 V) of
   a core unit. Its pull switch is of minimum width, because the switch's drain junction clamps
   pgate when a dip to 0 V couples it below ground: at W 1 that dip at ss took 59 µs, at W 0.42
   39 µs, against 29 µs without the floor. A level-triggered kick from the same sense was dropped,
   because the tied core at ss carries about 15 % and sits near the floor. No running core tripped
   the floor at 11 corners or in 5 mismatch samples each at tt, ss and ff at 0 and 70 °C (largest
   floor output 69 nV, ``signoff sim`` of a scratch probe bench). The floor adds about 100 nA of
   active current at tt.

Model bins that the slow corner refuses
   With ngspice's model parameter check on, the kit's combined models, which the sign-off's
   simulations load, stop at ss on a negative Pclm for the OTA's pfet mirror (W = 1 µm, L = 20 µm),
   the start-up sense (W = 1 µm, L = 10 µm) and the cascode-bias units (W = 0.42 µm, L = 20 µm). The
   long pfet bin from W = 1 µm up sets Pclm from the effective width, and the slow corner's narrower
   active area takes a 1 µm device to about 0.94 µm, where that Pclm is −0.009. In the narrowest bin
   Pclm reaches zero near L = 20 µm. The ngspice model set passes every size, and the sign-off's
   simulations run with the check off, so nothing reported it. The mirror is now W = 0.95 µm,
   L = 20 µm, in the bin below, whose fixed Pclm is what W = 1 µm gives at tt. The cascode bias is
   four W = 0.42 µm, L = 15 µm units, with the area and W/L of the three it replaces, and the
   start-up sense is two W = 1 µm, L = 5 µm in series. girth_core was redrawn (52 554 µm²) and its
   configuration passed DRC, LVS and its row. Loop, wake and start-up figures moved by less than
   0.4 µs and 0.12°, and the breakdown's σ of the 70 °C reading went from 1.316 to 1.302 °C
   (``signoff sim`` of the loop, wake, start-up and breakdown benches before and after, 2026-12-25).
   tests/test_model_bins.py now runs every MOSFET size of the netlists with the check on, at tt,
   ss, ff, sf and fs, in both model sets.

A new mismatch draw over the 3.0 °C limit
   The start-up floor and the four-unit cascode bias add devices, which changes every mismatch
   draw that follows them, and the 20 samples of temp_error_mismatch on the extracted core then read
   a worst error of 3.053 °C (sample 7) and 3.006 °C (sample 19) against 3.0 °C, where the circuit
   before had read 2.53 °C (``signoff sim`` of the temperature bench with 20 samples at tt,
   2026-12-25). The breakdown's σ of the 70 °C reading had not grown (1.302 °C against 1.316 °C),
   so the row was met before by a kind draw, with about one chance in three that a worst of 20
   lies above 3.0 °C at that σ. The OTA mirrors lead the breakdown. Two trials on the schematic
   core were dropped because the loop bench found the latched high-current point: nfet mirrors of
   three W = 0.5 µm, L = 16 µm units with the pfet change below (at tt, ss and ff), and of three
   W = 0.75 µm, L = 16 µm units with it (at ff, 70 °C, 1.98 V, 1344 nA). Each pfet mirror device
   is now two W = 0.5 µm, L = 19 µm in series, with the gate area of the W = 0.95 µm, L = 20 µm
   device it replaces and about a third of its W/L, so its g_m/I_D and the share of the input
   offset it causes fall by about half. The breakdown's σ fell to 1.112 °C (M7 and M8 from 0.57
   to 0.31 °C each), the loop's phase margin on the extracted core to 55.5°, 58.6° and 50.4° at
   tt, ss and ff, and the 20 samples read a worst of 2.939 °C (sample 1), inside the limit by
   only 0.06 °C (``make breakdown`` on the schematic, ``signoff sim`` of the loop and temperature
   benches, 2026-12-25). The nfet mirrors, at 0.43 to 0.45 °C each, are now the largest share, and
   a larger area for them lowers their pole toward the loop's unity gain.

A stepped read that lost its last edge under the sign-off
   In the same run sample 17's 70 °C read stopped with its fifth edge's measure out of interval,
   and no note of a step past a stop time. Its edges came about 0.3 µs earlier than those of the
   same deck run alone, which read a period of 6.674 µs. Every stepped read that fails now reruns
   on the plain deck, and only the plain deck's failure fails the read.

Drawn ramp, comparator and pnp_ref
----------------------------------

Short gates that the shared strip could not contact
   The shared gate contact narrowed its poly contact with the gate length and had none left below
   L = 0.33 µm, and it raised no error. The comparator's first cut drew its L = 0.15 µm logic with
   broken contacts. The shared gate contact now draws a poly pad with a full contact below that
   length, with its metal1 kept 0.26 µm wide for the spacing to the diffusion stubs beside an
   L = 0.15 µm gate. The ramp keeps its own strip for its 0.15 µm gates, with the contacts 0.27 µm
   from each gate, as it was drawn and extracted.

Comparator rows that did not fit
   A dummy made from a four-finger strip came out four fingers wide, which shifted the load off the
   pair and broke the metal1 spacing, so the load row ends in one-finger dummies. A mirrored strip's
   contact foot rounded just above its diffusion and passed for a gate, which stopped the script,
   so the test now keeps a 1 nm margin. Splitting the hold switch into two fingers shifted the p
   row until a p-row stub met an n-row stub in the gap and shorted out2 to o3, which LVS found, so
   the switch stays one finger. A 0.45 µm track pitch broke the metal1 and metal2 spacing and did
   not lower the delay, so the pitch stays 0.6 µm.

pnp_ref bench measures
   A ``meas dc … at=113n`` failed as out of interval even at the sweep's own points, so the deck
   checks that the sweep gave three points and reads them by index. A ``let veb`` had silently
   replaced the node vector v(veb), so the deck's own vectors have names of their own.

Ramp wiring counted over the MIM
   With metal4 over the whole top plate the extracted ramp node carried 47 fF of wiring, 41 fF of
   it metal4 over metal3, which Magic counts although the MIM's own plate lies between them. The top
   plate is now contacted and covered with metal4 only on a 2 µm column over its lead, and the
   wiring fell to 8.8 fF (``signoff extract`` of the ramp, 2026-12-25). girth_core's compensation
   MIM is still covered whole, so its gate line probably carries the same overcount; that was not
   measured.

Comparator delay from its own wiring
   The comparator runs on about 100 nA, so its first-stage output (out1) costs about 16 ns for each
   femtofarad. The first routing, through metal2 tracks and a metal3 trunk, gave 287 ns against
   139 ns on the schematic. With the mirror load drawn finger for finger over the input pair,
   the sink beside the clear switch, and out1, out2 and o3 on metal1 with the drain contacts at the
   contact-to-gate minimum, the comparator alone takes 172.9 to 179.9 ns at the three corners and
   both supplies against 138.1 to 144.2 ns on its schematic (``signoff sim`` of comparator_block,
   2026-12-25). What is left is about 1.25 fF of out1 over the n-well, and the ABBA load with out1
   in its middle keeps the hold switch and the gain gate from coming closer. In the whole circuit
   on the extracted blocks the comparator delay rose by about 35 ns, and the stretch rows
   comparator_delay_low_supply and comparator_delay_high_supply missed their 200 ns at ss, 70 °C
   (see below). A fourth tail unit would buy back the delay for about 0.2 µW and was not tried.

Whole circuit on the extracted blocks, not adopted yet
   With the three blocks extracted, the blocks deck gave a ramp node of 1.051 pF against 1.037 pF
   and a comparator delay of 171 ns against 137 ns at tt, and the word-16 code at 27 °C rose by
   1.45 % (``make model-parameters`` and ``make characteristic`` on the extracted blocks,
   2026-12-25). The slow corner then trimmed to word 23, the top of conversion_trim_word's band
   (``signoff sim`` of the conversion bench at ss, 2026-12-25). A ramp MIM of 22.2 by 21.8 µm
   instead of 22.2 by 22.1 µm took back the extracted wiring and the comparator input (1.037 pF
   again), and with the model and the characteristic refitted, ``signoff run`` of the whole
   circuit with the three layout keys failed two binding rows (2026-12-25). temp_error read
   3.52 °C at ff, because after the second reset of the 0 °C read pbias fell by 130 mV and every
   tap's current rose, up to four times at the pnp, for about 30 µs, so the read's window held
   short periods. temp_error_mismatch read 3.097 °C (sample 1). The comparator stretch rows read
   204 and 202.6 ns at ss, 70 °C. The kick is the solver's: the same read shows no kick without
   KLU, with reltol = 1e-4, or with any one of the three blocks back on its schematic, even
   pnp_ref, whose extraction adds only 2 fF (standalone ngspice runs of that deck with the kit's
   compatibility mode, 2026-12-25). With reltol = 1e-4 in the plain read that a failed stepped
   read falls back to, the temperature bench read 0.292 °C at ff, but the 20 samples at tt still
   read 3.097 °C at sample 1 (``signoff sim`` of the temperature bench on the extracted blocks,
   2026-12-25). That sample read 2.939 °C on the schematics. A third run with only the comparator
   back on its schematic read 3.294 °C at sample 1, but the mismatch draws changed with the
   netlist (the MIM index spread moved from −7.6 to +4.5 % to −6.9 to +6.9 %), and the characteristic of that run was still the one fitted on all three
   extractions, so the runs do not isolate the comparator. What they show is that the worst of
   the 20 samples moves by about 0.35 °C from one draw to the next, against 0.06 °C of margin on
   the schematics. The whole circuit therefore still simulates ramp,
   comparator and pnp_ref from their schematics, the MIM stays 22.2 by 22.1 µm, and the model and
   characteristic are those of the schematic blocks. signoff/pending lists the item.

Crossings on the extracted blocks
   ``make crossings`` on that same circuit (2026-12-25) ran 23 of its 24 benches. The loop bench
   stopped at ff, 70 °C, 1.62 V (ngspice's "no assignment found") and read a phase margin of
   253.7° at ss, 70 °C, 1.62 V, which is no margin at all but a failed fit, and the comparator
   delay reached 204 ns at the slow corner's 70 °C. wake_time was 41.0 to 52.5 µs and
   supply_dip_recovery 29.8 to 68.3 µs over the six crossings. The README's crossing table is
   still that of 2026-12-24.

Ramp fault carried by the layout
   Once the ramp is simulated from its extraction, a patch to its schematic would move only the
   LVS reference. ramp_mim_short therefore draws the MIM 12.1 µm long in the schematic's device
   table and in the layout script alike, so LVS still matches and the extraction carries the
   slip. signoff/girth_blocks.toml catches it with ramp_block_capacitance (0.567, 0.638 and
   0.500 pF at tt, ss and ff, ``signoff sim`` of ramp_block on a patched copy, 2026-12-25), and signoff/girth.toml with model_ramp_capacitance on the
   schematic ramp.
