Real-number model
=================

model/girth_analog.sv is an event-driven real-number model of girth_analog for Icarus Verilog
(``iverilog -g2012``). It has the pins of the SPICE subcircuit in their order, and its period is

    T = C_ramp · V_EB / I_ramp + t_c + t_r,    I_ramp = (K0 + w) · I_u

where w is the trim word, t_c runs from the ramp reaching V_EB to the osc edge (comparator and
toggle), and t_r from the osc edge to the ramp's restart from 0 V (one-shot and reset switch). The
first osc edge after osc_en comes C_ramp · V_EB / I_ramp + t_c after it.

Using the model
---------------

You compile the model with ``-I model`` so that it finds its default set, and you set only
TEMPERATURE_C to get a typical part at that temperature:

.. code-block:: systemverilog

   girth_analog #(.TEMPERATURE_C(70.0)) analog (.vdda(1'b1), .vssa(1'b0), .en(en), .osc_en(osc_en),
       .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .osc(osc));

=====================================  ================================================================
Inputs                                 osc
=====================================  ================================================================
vdda not 1 or vssa not 0               unknown
en low                                 0, and the ramp is discharged
en high, within the wake               holds its level (0 after en rises), and the ramp does not charge
en high, osc_en low                    holds its level, and the ramp is held discharged
en and osc_en high                     toggles once per trip, so each level lasts one period
en high, osc_en or a trim bit unknown  unknown
=====================================  ================================================================

The wake lasts WAKE_US after en rises. If osc_en rises earlier, the first ramp starts when the wake
ends. A change of the trim word during a ramp changes the slope from that instant. Note that
Icarus takes a girth_analog_tt.svh in the current folder before the one in model/, so a stale copy
there changes the defaults.

Parameters
----------

Each value holds at NOMINAL_C, and the temperature laws take it to TEMPERATURE_C (Δ is
TEMPERATURE_C − NOMINAL_C, and T and T0 are the two in kelvin).

=======================================  ========================================================================
Parameters                               Law
=======================================  ========================================================================
IREF_NA, IREF_TC1 to TC3                 I_ref = IREF_NA · (1 + TC1·Δ + TC2·Δ² + TC3·Δ³), the pnp bias
VEB_V, VEB_BANDGAP_V (V_G), VEB_ETA (η)  V_EB = V_G − (V_G − VEB_V)·T/T0 − η·V_t·ln(T/T0) + V_t·ln(I_ref/IREF_NA)
K0, UNIT_NA, UNIT_TC1 to TC3             I_ramp = (K0 + w) · UNIT_NA · (1 + TC1·Δ + TC2·Δ² + TC3·Δ³)
CRAMP_PF, CRAMP_TC1                      C_ramp = CRAMP_PF · (1 + TC1·Δ), the ramp cell and the core's tap
COMPARATOR_NS, COMPARATOR_TC1 to TC3     t_c = COMPARATOR_NS · (1 + TC1·Δ + TC2·Δ² + TC3·Δ³) · (S0/S)^p
COMPARATOR_SLOPE_V_PER_US (S0)           slope at which COMPARATOR_NS holds, with S = I_ramp/C_ramp
COMPARATOR_SLOPE_EXPONENT (p)            dependence of t_c on the ramp slope
RESET_NS, RESET_TC1, RESET_TC2           t_r = RESET_NS · (1 + TC1·Δ + TC2·Δ²)
WAKE_US, WAKE_TC1                        wake = WAKE_US · (1 + TC1·Δ)
=======================================  ========================================================================

The defaults come from model/girth_analog_tt.svh, which ``make model-parameters`` writes from
block decks at tt_027C_1v80 over −40 to 125 °C, with K0 and the slope exponent from words 0 and 31
at 27 °C. The same target writes a set for each corner in model/corners, which the records use. A
temperature at which the reference is still moving when the reads begin is left out of the laws,
and its set says so (unsettled_c).

Parameter extraction
--------------------

One blocks deck of the whole circuit gives the parameters. The core's ramp tap drives a voltage
source instead of the ramp, and the ramp is charged by an ideal current source. girth_core is
simulated from its extraction, and every other block from its schematic with estimated wire loads.

The deck first wakes the circuit with osc_en low. It gives I_ref (the pnp_ref emitter current),
V_EB, and the wake time (the last time the pnp current is more than 1 % off its final value). The
tap is then held at four levels from 0 to 0.9 V, and I_ramp is the current that charges the ramp to
V_EB in the same time as the tap current at those levels. Then the tap falls to 0 V and rises again
at 0.08 V/µs, about the ramp's slope, and the charge that the source takes beyond the mirror's
current gives the capacitance that the tap adds to the ramp node. These figures come from the
extracted core, except V_EB, which is the schematic pnp_ref biased by it.

The tap is then held at 0.3 V, the ideal current is set to the tap's current there, so that the
ramp has its real slope, and osc_en releases the ramp for three trips. Each ramp between two osc
edges is fitted as a line between 20 % and 80 % of V_EB. Its slope gives the ramp cell's
capacitance, and the line's times at V_EB and at 0 V give t_c and t_r, averaged over the two
ramps. These figures come from the schematic ramp, comparator and toggle, biased by the extracted
core.

Checking the model
------------------

The model bench (``signoff sim signoff/girth.toml model --corner tt_027C_1v80``) extracts the
parameters at the corner and temperature, runs the model in Icarus and the transistor oscillator
after a cold enable at word 16, and prints model.period_error_pct over the four periods after the
first edge. The row model_period holds it to 0.5 % at 0, 27 and 70 °C at every corner.

``make model-records`` runs girth_ctrl with the model in Icarus for the records that are too long
for CI, and writes build/model-records.txt.

Results
-------

``signoff sim signoff/girth.toml model -j 1`` ran the row's nine points on commit 0f333b4
(2026-12-25). Every figure is met, and the model reads a shorter period than the transistors at
every point.

============  ==  ======================  =================  =========
Corner        °C  Transistor period (µs)  Model period (µs)  Error (%)
============  ==  ======================  =================  =========
tt_027C_1v80  0   9.5005                  9.4961             0.046
tt_027C_1v80  27  8.4061                  8.4026             0.041
tt_027C_1v80  70  6.8154                  6.8133             0.032
ss_000C_1v62  0   10.984                  10.978             0.053
ss_000C_1v62  27  9.7208                  9.7156             0.053
ss_000C_1v62  70  7.8877                  7.8816             0.078
ff_070C_1v98  0   8.1373                  8.1347             0.032
ff_070C_1v98  27  7.2020                  7.1954             0.092
ff_070C_1v98  70  5.8344                  5.8321             0.040
============  ==  ======================  =================  =========

The nine runs took 496 CPU-s (user and system time of the command, with signoff's own share),
55 CPU-s a run.

``make model-records`` (2026-12-25, on the sets of commit 0f333b4) trimmed each corner's set at
27 °C from word 16 to words 19, 29 and 10, the words that the transistor benches find, and read
2316, 2324 and 2304 at 0 °C and 1664, 1671 and 1653 at 70 °C at tt, ss and ff. The largest error
from 0 to 70 °C was 0.32, 0.39 and 0.17 °C, and the code fell with temperature from −40 to 125 °C
and with every trim word at every corner. Over 50 parts a corner, the trim procedure refused 11 of
the slow corner's parts, whose code at word 31 is still above the target, and left no part above
3.0 °C at any corner.
