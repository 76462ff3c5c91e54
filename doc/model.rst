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

===========================  ===============================================================
Inputs                       osc
===========================  ===============================================================
vdda not 1 or vssa not 0     unknown
en low                       0, and the ramp is discharged
en high, within the wake     holds its level (0 after en rises); the ramp does not charge
en high, osc_en low          holds its level; the ramp is held discharged
en and osc_en high           toggles once per trip, so each level lasts one period
osc_en or a trim bit unknown unknown while en is high
===========================  ===============================================================

The wake lasts WAKE_US after en rises. If osc_en rises earlier, the first ramp starts when the wake
ends. A change of the trim word during a ramp changes the slope from that instant.

Parameters
----------

Each value holds at NOMINAL_C, and the temperature laws take it to TEMPERATURE_C (Δ is
TEMPERATURE_C − NOMINAL_C, and T and T0 are the two in kelvin).

==========================  =================================================================
Parameter                   Law
==========================  =================================================================
IREF_NA, IREF_TC1 to 3      I_ref = IREF_NA · (1 + TC1·Δ + TC2·Δ² + TC3·Δ³), the pnp bias
VEB_V, VEB_BANDGAP_V,       V_EB = V_G − (V_G − VEB_V)·T/T0 − η·V_t·ln(T/T0) + V_t·ln(I_ref/IREF_NA)
VEB_ETA
K0, UNIT_NA, UNIT_TC1 to 3  I_ramp = (K0 + w) · UNIT_NA · (1 + TC1·Δ + TC2·Δ² + TC3·Δ³)
CRAMP_PF, CRAMP_TC1         C_ramp = CRAMP_PF · (1 + TC1·Δ), the ramp cell and the core's tap
COMPARATOR_NS, TC1 to 3,    t_c = COMPARATOR_NS · (1 + TC1·Δ + TC2·Δ² + TC3·Δ³) · (S0/S)^p, with
COMPARATOR_SLOPE_V_PER_US   S = I_ramp/C_ramp the ramp slope, S0 the slope parameter and p the
(S0), COMPARATOR_SLOPE_     exponent
EXPONENT (p)
RESET_NS, RESET_TC1, TC2    t_r = RESET_NS · (1 + TC1·Δ + TC2·Δ²)
WAKE_US, WAKE_TC1           wake = WAKE_US · (1 + TC1·Δ)
==========================  =================================================================

The defaults come from model/girth_analog_tt.svh, which ``make model-parameters`` writes from
block decks at tt_027C_1v80 over −40 to 125 °C, with K0 and the slope exponent from words 0 and 31
at 27 °C. The same target writes a set for each corner in model/corners, which the records use.

Parameter extraction
--------------------

Two block decks of the whole circuit give the parameters. girth_core is simulated from its
extraction in both, and every other block from its schematic with estimated wire loads.

The bias deck wakes the circuit with osc_en low and the core's ramp tap on a voltage source instead
of the ramp. It gives I_ref (the pnp_ref emitter current), V_EB, and the wake time (the last time
the pnp current is more than 1 % off its final value). The tap is then held at four levels from 0
to 0.9 V, and I_ramp is the current that charges the ramp to V_EB in the same time as the tap
current at those levels. Last, the tap falls to 0 V and rises again at about the ramp's slope, and
the charge that the source takes beyond the mirror's current gives the capacitance that the tap
adds to the ramp node. These figures come from the extracted core, except V_EB, which is the
schematic pnp_ref biased by it.

The ramp deck holds the tap at V_EB/2 and charges the ramp from an ideal current equal to I_ramp,
so the ramp has its real slope, through two trips. The ramp between them is fitted as a line
between 20 % and 80 % of V_EB. Its slope gives the ramp cell's capacitance, and the line's times
at V_EB and at 0 V give t_c and t_r. These figures come from the schematic ramp, comparator and
toggle, biased by the extracted core.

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

=============  ======  ==============  =============  ==========
Corner         °C      transistor (µs)  model (µs)    error (%)
=============  ======  ==============  =============  ==========
tt_027C_1v80   0       9.5005          9.4961         0.046
tt_027C_1v80   27      8.4061          8.4026         0.041
tt_027C_1v80   70      6.8154          6.8133         0.032
ss_000C_1v62   0       10.984          10.978         0.053
ss_000C_1v62   27      9.7208          9.7156         0.053
ss_000C_1v62   70      7.8877          7.8816         0.078
ff_070C_1v98   0       8.1373          8.1347         0.032
ff_070C_1v98   27      7.2020          7.1954         0.092
ff_070C_1v98   70      5.8344          5.8321         0.040
=============  ======  ==============  =============  ==========

The nine runs took 496 CPU-s (user and system time of the command, with signoff's own share),
55 CPU-s a run.

``make model-records`` (2026-12-25, on the sets of commit 0f333b4) trimmed each corner's set at
27 °C from word 16 to words 19, 29 and 10, the words that the transistor benches find, and read
2316, 2324 and 2304 at 0 °C and 1664, 1671 and 1653 at 70 °C at tt, ss and ff. The largest error
from 0 to 70 °C was 0.32, 0.39 and 0.17 °C, and the code fell with temperature from −40 to 125 °C
and with every trim word at every corner. Over 50 parts a corner, the trim procedure refused 11 of
the slow corner's parts, whose code at word 31 is still above the target, and left no part above
3.0 °C at any corner.
