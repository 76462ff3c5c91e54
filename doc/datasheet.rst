GIRTH temperature and process monitor
=====================================

GIRTH is a die temperature monitor for SKY130, delivered as a hard macro with its control logic.
After a one-point trim at 27 °C it reads the die temperature within ±3.0 °C from 0 to 70 °C, and a
conversion, wake-up included, takes about 0.4 ms. Its untrimmed code also gives a MIM index, which
tells the corner of the part's MIM capacitors. The analog part draws about 1.7 µA from a
1.62 to 1.98 V supply while it converts and about 1 nA in power-down.

Design
------

A self-biased current reference built from two self-cascode MOSFETs (SCMs) and an OTA sets a
current that follows the specific current of nfet_01v8. A 5-bit trimmed copy of that current
charges a MIM ramp capacitor, and an untrimmed copy biases a diode-connected pnp_05v5. A two-stage
comparator trips when the ramp reaches the pnp's emitter-base voltage, a one-shot resets the ramp
and a toggle flip-flop turns each trip into one edge of osc. The trip interval is

.. math::

   T = \frac{C_\mathrm{ramp} V_\mathrm{EB}}{(K_0 + w) I_u} + t_d

where w is the trim word, K0 is the fixed part of the ramp mirror in units I_u of the trim bits,
and t_d is the comparator and reset delay. V_EB falls by about 2 mV/K while the reference current
rises, so T falls by about 0.4 %/K. The control logic, girth_ctrl, counts the 8 MHz clock over 32
trips, so the code is 2048 at 27 °C after trim and falls by about 9.5 codes a kelvin.

::

   en ──► start-up ──► reference core: SCMs, OTA, mirrors ──► trim mirror (trim[4:0]) ──► ramp
                                                         └──► pnp_ref ──► V_EB
   ramp ──► comparator ──► trip ──► one-shot, toggle ──► osc ──► girth_ctrl ──► code[12:0]

The reference core (both SCM arrays, the OTA and the mirrors with the trim array) is drawn as one
common-centroid array, and every other block is placed beside it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.62 to 1.98 V
   * - VDDD, VSSD
     - supply
     - Logic supply, the same range
   * - clk
     - input
     - 8 MHz conversion clock. It must run from a few cycles before start rises until done rises.
   * - rst_n
     - input
     - Asynchronous reset, active low. Release it with start low.
   * - start
     - input
     - A rising edge starts one conversion. It is ignored while busy is high.
   * - trim[4:0]
     - input
     - Ramp trim word, held static during a conversion
   * - code[12:0]
     - output
     - Clock count over 32 trips, held until the next start. A watchdog end writes 8191.
   * - busy
     - output
     - High from the third clock edge after start until done rises
   * - done
     - output
     - High once a conversion has ended, cleared by the next start
   * - error
     - output
     - High with done when a watchdog ended the conversion or the count left 1024 to 8190

start is synchronised on clk, so done still shows the previous conversion for three clock edges
after start rises, and busy rises on the edge that clears done. Wait for busy high, or done low,
before you poll done. girth_ctrl gates its own clock with the kit's integrated clock-gate cell, so
the logic is quiet between conversions.

Conversion
----------

A conversion runs these steps on the clock.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Step
     - Clock cycles
     - What happens
   * - start synchroniser
     - 3
     - busy rises and done falls
   * - wake
     - 800 (100 µs)
     - en is high, and the reference and the pnp bias settle
   * - first trip
     - about 70
     - osc_en releases the ramp, and the first osc edge is discarded
   * - count
     - about 2048 at 27 °C
     - the clock is counted over the next 32 osc edges
   * - end
     - 3
     - done rises with code and error, and en and osc_en fall

Two watchdogs end a conversion with error and code 8191: more than 256 cycles between two osc
edges, or 4000 cycles after osc_en. The counter saturates at 8191.

Trim and temperature reading
----------------------------

Trim each part once, at a known tester temperature T0 of 27 °C, where the ±3.0 °C holds.
find_trim accepts a tester temperature from 15 to 45 °C (the tester window), but a trim away from
27 °C carries no accuracy figure.

1. Convert with trim word 16 and read the code c.
2. Call ``girth.trim.find_trim(c, 16, T0, characteristic)``. It returns the word w1 and the residual
   code that w1 leaves.
3. Store w1 and the residual in the part's fuses or in the host's memory, and drive trim[4:0] with
   w1 from then on.
4. Convert a later code r to temperature with ``girth.trim.read_temperature(r, trim,
   characteristic)``.

The procedure models the code as c(w) = a/(K0 + w) + b, where b is the part of the period that the
trim does not scale. One characteristic, fitted at tt and kept in girth/characteristic.json, maps
codes to temperature. Codes with error set, codes outside 1024 to 8190, words outside 0 to 31 and
tester temperatures outside the tester window are refused. When the needed word lies just outside
0 to 31, find_trim takes the end word with its larger residual only while the reading stays within
0.2 °C over 0 to 70 °C of an in-range trim, and refuses beyond that.

Mismatch tilts a part's code through its trim point, so the error after trim grows with the distance
from the tester temperature. ``make tester-window`` trimmed the 20 mismatch samples at tt from
tester temperatures of 15, 27, 35 and 45 °C and read each at 0, 27 and 70 °C (run of 2026-12-25 on
the circuit of commit e972c0e, whose ramp, comparator and pnp_ref were schematics). The worst errors
were 2.49, 2.53, 2.37 and 2.96 °C, so the limit held on those 20 samples, with 0.04 °C to spare at
45 °C. On the drawn ramp, comparator and pnp_ref a mismatch sample trimmed at 45 °C read more than
3.0 °C off at 0 °C (one draw at tt and 1.8 V with the three blocks extracted, run outside the
project's benches), so only the 27 °C trim is specified. No tester temperature outside 15 to 45 °C
was run, so find_trim refuses one.

An example, from the temperature bench at tt in the sign-off run inside the two-core clean-clone CI run of commit 3d62763 (2026-12-25):

.. code-block:: python

   from girth.trim import Characteristic, find_trim, read_temperature

   characteristic = Characteristic.load("girth/characteristic.json")
   trim = find_trim(1986, 16, 27.0, characteristic)   # word 16 reads 1986 at 27.0 °C
   trim.word                                          # 15, with a residual of −19.88 codes
   read_temperature(1644, trim, characteristic)     # 70.02 °C, read at 70 °C

The untrimmed spread is large, because the reference current, the ramp capacitor and V_EB all move
with process. With word 16 at 27 °C the three corners read as follows (temperature bench, sign-off
run inside the two-core clean-clone CI run of commit 3d62763 (2026-12-25)).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code at 27 °C, word 16
     - Untrimmed reading
     - Trim word
     - MIM index
   * - tt, 1.8 V
     - 1986
     - 33.6 °C
     - 15
     - −0.33 % (mim_nominal)
   * - ss, 1.62 V, high capacitors
     - 2294
     - 2.0 °C
     - 22
     - +15.40 % (mim_high)
   * - ff, 1.98 V, low capacitors
     - 1702
     - 65.1 °C
     - 8
     - −14.82 % (mim_low)

Over the 20 mismatch samples at tt the trim words were 12 to 18. ``make trim-record`` trimmed the
20 samples at each end corner (run of 2026-12-25 on the circuit of commit e972c0e): at ss they
needed words of 18.50 to 26.02 (mean 21.88, σ 1.87) and took 19 to 26, at ff 5.41 to 10.94 (mean
7.87, σ 1.39) and took 5 to 11. Every sample trimmed, none took an end word, and the worst errors
after trim were 2.29 °C at ss and 2.23 °C at ff. Each end keeps more than 4σ of its samples'
spread inside 0 to 31. The real-number model with a spread of 50 parts at each corner (described
under Real-number model) needed words 11 to 18 at tt, 18 to 26 at ss and 5 to 11 at ff, and trimmed
every part.

MIM index
---------

The untrimmed code also tells the part's process. ``girth.process.read_process(c, T0, characteristic,
typical_27)`` takes the code c of a word-16 read at a known temperature T0 from 0 to 70 °C (the
trim read serves) and returns the MIM index and its class. The index is the part's charging time
C_ramp·V_EB/I_ramp against the typical part's at the same temperature, in percent, with the delay
term b taken out as find_trim takes it out; typical_27 is the typical part's word-16 code at 27 °C,
kept with the characteristic (``girth.process.load_typical_code``).

The index mixes three things: the ramp MIM's corner, MOS speed and mismatch of the reference
current. ``make process-readout`` read tt, ss, ff, sf and fs with each MIM corner at 27 °C and 1.8 V
(run of 2026-12-25 on the circuit of commit e972c0e): the MIM corner moved the index by about
±12 %, the MOS corner by about ±3 % (−2.98 to +2.89 % with the MIM nominal), and mismatch gave a σ
of 3.0 to 4.1 % over the 20 samples at tt, ss and ff. The index therefore follows the MIM, and its
classes are named after it:

.. list-table::
   :header-rows: 1

   * - Class
     - MIM index
     - Read at the kit's corners (27 °C, 1.8 V)
   * - mim_high
     - above +6.1 %
     - +9.37 to +15.91 % with the MIM high
   * - mim_nominal
     - −6.2 to +6.1 %
     - −2.98 to +2.89 % with the MIM nominal
   * - mim_low
     - below −6.2 %
     - −14.62 to −9.41 % with the MIM low

Each bound lies midway between two MIM groups. With a mismatch σ of about 3.6 %, a part within
about one σ of a bound is often classed on the other side of it, so take the class as a guide to
the MIM corner, not as a screen.

Electrical characteristics
--------------------------

Every figure below comes from the sign-off run inside the two-core clean-clone CI run of commit 3d62763 (2026-12-25). The corners
are tt at 27 °C and 1.8 V, ss at 0 °C and 1.62 V with high resistors and capacitors, and ff at
70 °C and 1.98 V with low resistors and capacitors. The reference core is simulated from its
extracted layout and every other block from its schematic with estimated wire loads, so the figures
marked "extracted core" hold the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 30 22 18 14 16

   * - Parameter
     - Conditions
     - Value
     - Limit
     - From
   * - Temperature error after trim, 0 to 70 °C
     - each corner
     - 0.50 °C (ss)
     - ±3.0 °C
     - transistor periods, extracted core
   * - Temperature error after trim, 0 to 70 °C
     - 20 mismatch samples at tt
     - 2.94 °C (sample 1), mean 1.16 °C
     - ±3.0 °C
     - transistor periods, extracted core
   * - Conversion time, wake included
     - 0, 27 and 70 °C, each corner
     - 395.8 to 397.8 µs
     - 500 µs
     - whole circuit with co-simulated logic, extracted core
   * - Code at 27 °C after trim
     - tt
     - 2028
     - 2007 to 2089
     - whole circuit, extracted core
   * - Code monotonic in temperature
     - 0, 27 and 70 °C, each corner
     - yes
     - yes
     - whole circuit, extracted core
   * - Wake-up, enable to reference within 1 %
     - each corner
     - 45.3 to 51.9 µs
     - 100 µs
     - extracted core
   * - Period line sensitivity, 1.62 to 1.98 V
     - each corner
     - 0.094 to 0.283 %/V
     - 0.5 %/V
     - extracted core
   * - Analog active power
     - tt, 1.8 V, 27 °C
     - 3.28 µW
     - 5 µW
     - extracted core
   * - Analog power-down current
     - ff, 1.98 V, 70 °C, after a conversion
     - 1.31 nA
     - 50 nA
     - extracted core
   * - OTA loop phase margin
     - each corner
     - 50.4 to 58.6°
     - 45°
     - extracted core
   * - Start-up settling, 10 µs supply ramp
     - each corner
     - 38.4 to 63.6 µs
     - 100 µs
     - extracted core
   * - Start-up settling, 1 ms supply ramp
     - each corner
     - 0 to 6.5 µs
     - 100 µs
     - extracted core
   * - Recovery from a supply dip
     - each corner; 5 µs to 0.6, 0 and 1.2 V, 0.6 V with a 50 µs return, 0.9 V for 20 µs
     - 34.1 to 55.3 µs
     - 100 µs (the project's own row)
     - extracted core
   * - Recovery from a supply dip
     - ff, 70 °C, 1.62 V; the same five dips
     - 39.2 to 64.4 µs
     - 100 µs (the project's own row)
     - extracted core
   * - Model period against transistors
     - 0, 27 and 70 °C, each corner, parameters extracted at each point
     - 0.068 % worst
     - 0.5 %
     - model against extracted core
   * - Logic: setup slack
     - slow and fast Liberty, 5 % derate
     - 11.22 ns, 11.96 ns
     - ≥ 0
     - routed flow
   * - Logic: hold slack
     - slow and fast Liberty, 5 % derate
     - 0.627 ns, 0.156 ns
     - ≥ 0
     - routed flow

Typical curves
--------------

The plots are drawn by ``make datasheet-plots`` (tools/datasheet_plots.py) from the bench folders
of the same sign-off run.

.. figure:: code_temperature.png

   Code against temperature after the 27 °C trim, at each corner

.. figure:: error_temperature.png

   Error after trim at each corner and for the 20 mismatch samples at tt, with the ±3.0 °C limit

.. figure:: period_supply.png

   Oscillator period at word 16 against VDDA

.. figure:: wake.png

   pnp_ref bias current after en rises, at each corner

Layout
------

The reference core measures 232.6 µm by 231.1 µm (53 934 µm²). It is drawn by
layout/girth_core.tcl in Magic as one common-centroid array, with dummies at its edges and guard
rings, and every port is labelled on metal. It passes the kit's DRC with no error and matches its
schematic in LVS.

.. figure:: girth_core_layout.png

   girth_core, drawn by ``make layout-png``

The ramp (31.9 µm by 58.6 µm), the comparator (29.4 µm by 22.7 µm) and pnp_ref (8.31 µm by
8.31 µm) are drawn as well and pass DRC and LVS. Their extractions are checked on their own, with
the ramp node at 0.901 to 1.143 pF, the comparator delay at 172.9 to 179.9 ns and V_EB at 0.525 to
0.683 V at 0 and 70 °C over the corners (signoff/girth_blocks.toml in the two-core clean-clone CI
run of commit cf4c8ac, 2026-12-25).
The figures of Electrical characteristics still come from their schematics with estimated wire
loads. With the extracted comparator the period carries about 35 ns more of comparator delay.

Control logic
-------------

girth_ctrl goes through the stock OpenROAD flow on sky130_fd_sc_hd with ``make flow``. Timing is
checked at the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners with a 5 %
derate and the 8 MHz clock, and the enable of the clock-gate cell is timed against its clock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - setup slack
     - 11.221 ns
     - 11.964 ns
   * - hold slack
     - 0.627 ns
     - 0.156 ns

The routed block holds 355 cells besides fill and taps, in a design area of 4139 µm², with no
routing, antenna or DRC violation.

start and osc are asynchronous inputs with two-flop synchronisers, and rst_n is an asynchronous
reset, so none of them has a hold check against clk.

Real-number model
-----------------

model/girth_analog.sv models girth_analog for system simulation in Icarus. It has the same pins,
and you set only TEMPERATURE_C to run the stored typical set at that temperature. doc/model.rst
gives its equations and parameters. With parameters that the model bench extracts at each corner
and temperature, its period at word 16 is within 0.068 % of the transistor oscillator's at 0, 27 and
70 °C at every corner (limit 0.5 %). The stored sets that you get (model/girth_analog_tt.svh and
model/corners) come from the circuit of commit e972c0e, and no bench of the project has compared
them with the transistors since.

Limitations
-----------

These figures of the same sign-off run miss the project's stretch goals, which gate nothing.

- Wake-up takes 51.9 µs at ff against a 30 µs goal.
- Two of the 20 mismatch samples read more than 2.0 °C off after trim (worst 2.94 °C).
- The comparator delay changes by up to 6.31 ns/V over the supply at ss, 70 °C, against a 4 ns/V
  goal, and the ramp starts up to 0.124 mV above ground against 0.1 mV. The benches resolve a delay
  change to about 5 ns/V and a ramp start to about 0.05 mV, so these figures scatter.

After a supply dip, allow 65 µs before you start a conversion. The slowest of the five dips at the
three corners and at the crossing of ff, 70 °C and 1.62 V recovered in 64.4 µs.
