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
TEMPERATURE_C to run the stored typical set at that temperature:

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

The sign-off run inside the two-core clean-clone CI run of commit efaa7ee (2026-12-26) gave these
nine points of model_period. Each compares the model with parameters that the bench extracted at
that corner and temperature. The worst, 0.068 % at tt and 70 °C, is the figure of the run of commit
3d62763 that the README quotes.

============  ==  ======================  =================  =========
Corner        °C  Transistor period (µs)  Model period (µs)  Error (%)
============  ==  ======================  =================  =========
tt_027C_1v80  0   8.7639                  8.7597             0.048
tt_027C_1v80  27  7.7582                  7.7531             0.067
tt_027C_1v80  70  6.2934                  6.2891             0.068
ss_000C_1v62  0   10.1218                 10.1166            0.051
ss_000C_1v62  27  8.9618                  8.9630             0.014
ss_000C_1v62  70  7.2758                  7.2724             0.047
ff_070C_1v98  0   7.5080                  7.5037             0.057
ff_070C_1v98  27  6.6457                  6.6422             0.054
ff_070C_1v98  70  5.3873                  5.3851             0.040
============  ==  ======================  =================  =========

The stored sets (model/girth_analog_tt.svh and model/corners) were written by
``make model-parameters`` on commit e972c0e. Later commits changed the circuit, among them the OTA
mirror and the start-up, and the typical word-16 code at 27 °C moved from 1992.4
(``make characteristic`` on commit e972c0e) to 1986 (temperature bench at tt in both runs above).
No bench of the project has compared the stored sets with the transistors since they were written.
The README gives the records of ``make model-records`` on those sets under Real-number model.
