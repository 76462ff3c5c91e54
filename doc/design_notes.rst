Design notes
============

Each entry is a design failure met while building GIRTH, with its cause and the fix that was kept.
Figures come from schematic runs at the typical corner unless an entry says otherwise.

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
