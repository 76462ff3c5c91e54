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
   2.6 nA, still high, and the second round of the reference resizes the line.

Loop opened in the wrong place
   Opening the OTA loop at its non-inverting input gave a DC return ratio of −4.8. With the
   moderate-inversion path cut, the positive loop through the weak-inversion SCM alone exceeds unity,
   so that return ratio means nothing. The loop bench now opens the loop at the OTA output, which cuts
   both paths, by Middlebrook's double injection, because the OTA output is a high-impedance node.

No long pfet bin
   A pfet_01v8 of L = 50 µm stops ngspice with "could not find a valid modelname", because the kit's
   models end near L = 20 µm. The trim unit is a stack of five L = 19 µm devices.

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
