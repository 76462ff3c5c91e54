# GIRTH

GIRTH is a die temperature and process monitor for SKY130, delivered as a hard macro. A self-biased
current reference built from two self-cascode MOSFETs (SCMs) and an OTA gives a current that follows
the specific current of nfet_01v8. A trimmed copy of that current charges a MIM ramp capacitor, and an
untrimmed copy biases a diode-connected pnp whose emitter-base voltage is the trip level of a
two-stage comparator. The oscillator period is therefore

    T = C_ramp · V_EB / I_ramp + t_d

and falls by about 0.4 %/K. The control logic counts an 8 MHz clock over 32 periods, so the code is
about 2048 at 27 °C after trim and falls with temperature. A one-point trim at 27 °C sets the 5-bit
ramp trim word, and one fixed characteristic maps codes to temperature.

```
 en ──► startup ──► girth_core: scm_wi (α1) ─► V_REF ─► ota (−)
                                scm_mi (α3) ─► V_X ───► ota (+) ─► pmirror core line
                                pmirror bias line ─► pnp, comparator, one-shot, trim mirror (trim[4:0])

 trim mirror ─► i_ramp ─► ramp ─► comparator (+) ─► trip ─► toggle ─► osc
                           ▲                          │
                           └──── reset one-shot ◄─────┘
 untrimmed tap ─► pnp_ref ─► V_EB ─► comparator (−)

 clk, rst_n, start ─► girth_ctrl ─► en, osc_en      osc ─► girth_ctrl ─► code[12:0], done, busy, error
```

## Results

The figures come from the sign-off runs inside the clean-clone CI run of commit b4c44d7 on
2026-12-25: `bash .ci/run` with an empty HOME, held to two cores of the development machine with
`taskset -c 0,1` as on a 2-core CI machine. It passed; signoff/girth.toml ended in SIGNOFF OPEN with
only pending rows unmet, and signoff/girth_core.toml in SIGNOFF PASS. girth_core is simulated from
its extraction and every other block from its schematic with estimated wire loads, although
signoff labels each row "schematic" because the other blocks are. Corners are tt_027C_1v80,
ss_000C_1v62 (high res and cap) and ff_070C_1v98 (low res and cap).

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| temp_error | ≤ 3.0 °C | 0.42 °C | ss | temperature | met (0.13 to 0.42) |
| temp_error_mismatch | ≤ 3.0 °C | 2.43 °C | tt, sample 18 | temperature | met over 20 samples |
| temp_error_stretch | ≤ 2.0 °C | 0.42 °C | ss | temperature | met |
| temp_error_mismatch_stretch | ≤ 2.0 °C | 2.43 °C | tt, sample 18 | temperature | missed, 3 of 20 samples above |
| conversion_code_typical | 2007 to 2089 | 2054 | tt | conversion | met |
| conversion_time | ≤ 500 µs | 400.6 µs | ss | conversion | met (397.9 to 400.6) |
| conversion_monotonic | 1 | 1 | all three | conversion | met |
| wake_time | ≤ 100 µs | 53.2 µs | ss | wake | met |
| wake_time_stretch | ≤ 30 µs | 53.2 µs | ss | wake | missed (38.2 µs is the least) |
| line_sensitivity | ≤ 0.5 %/V | 0.080 %/V | ff | line | met (0.061 tt, 0.016 ss) |
| active_power | ≤ 5 µW | 3.12 µW | tt | power | met |
| powerdown_current | ≤ 50 nA | 1.29 nA | ff | powerdown | met, after a conversion |
| ota_loop_phase_margin | ≥ 45° | 54.3° | ff | loop | met (59.4° tt, 62.9° ss) |
| startup_fast_ramp | ≤ 100 µs | 67.9 µs | ss | startup_fast | met |
| startup_slow_ramp | ≤ 100 µs | 25.5 µs | ss | startup_slow | met |
| logic_reset | 0 | 0 | RTL | logic | met |
| model_period, logic_bench, flow rows | | | | | pending, issue of the model and the flow |

The drawn core's own configuration (signoff/girth_core.toml) ended in SIGNOFF PASS in the same CI
run: DRC clean, LVS match, capacitance-only extraction, core_loop_phase_margin met, and its three
faults caught.

The project's own rows in signoff/girth.toml hold the design's own targets.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| wake_ramp | ≤ 100 µs | 58.2 µs | ss | wake | met |
| wake_pnp | ≤ 100 µs | 53.2 µs | ss | wake | met |
| wake_reference_current | 50 to 250 nA | 105.6 nA | ss | wake | met (119.6 nA at ff) |
| supply_dip_recovery | ≤ 100 µs | 74.9 µs | ss | supply_dip | met (68.3 tt, 49.2 ff) |
| conversion_trim_word | 0 to 31 | 29 | ss | conversion | met (19 tt, 10 ff) |
| temperature_window | ≤ 1 code | 0.33 | ss, ff | temperature | met |
| logic_rtl_bench | 0 | 0 | RTL | logic | met |
| comparator_delay_low_supply | ≤ 200 ns | 169.0 ns | ss, 70 °C | comparator | met (stretch) |
| comparator_delay_high_supply | ≤ 200 ns | 167.9 ns | ss, 70 °C | comparator | met (stretch) |
| comparator_delay_supply_change | ≤ 4 ns/V | 9.86 ns/V | tt, 70 °C | comparator | missed (stretch), 2.5 to 3.1 ns/V at ss and ff; below the deck's resolution, see the design notes |
| ramp_start_low_supply | ≤ 0.1 mV | 0.136 mV | tt | line | missed (stretch), 0.116 and 0.117 mV at ff and ss; scatters by about 0.05 mV with the solver's steps |
| ramp_start_high_supply | ≤ 0.1 mV | 0.107 mV | tt | line | missed (stretch), 0.051 and 0.068 mV at ss and ff; scatters as above |

### Temperature after trim

The temperature bench trims each corner at 27 °C from a read with word 16 and then reads the
transistor oscillator at the new word. Its periods come from a conversion's counting window after a
cold enable, counted as girth_ctrl counts them. `make temperature-sweep` reads the same trimmed parts
in 10 °C steps (run of 2026-12-24 on commit c0cdec5, drawn core).

| Temperature | tt code | tt reading (°C) | ss code | ss reading (°C) | ff code | ff reading (°C) |
|---|---|---|---|---|---|---|
| 0 °C | 2319 | 0.23 | 2326 | −0.04 | 2307 | −0.13 |
| 10 °C | 2220 | 10.02 | 2225 | 9.92 | 2206 | 9.91 |
| 20 °C | 2121 | 20.05 | 2126 | 19.93 | 2109 | 19.80 |
| 30 °C | 2025 | 30.03 | 2029 | 29.99 | 2013 | 29.84 |
| 40 °C | 1931 | 40.06 | 1935 | 40.00 | 1919 | 39.94 |
| 50 °C | 1839 | 50.15 | 1845 | 49.85 | 1828 | 49.98 |
| 60 °C | 1750 | 60.19 | 1757 | 59.75 | 1739 | 60.09 |
| 70 °C | 1665 | 70.05 | 1672 | 69.58 | 1654 | 70.02 |

The trim words were 19 (tt), 29 (ss) and 10 (ff), from codes of 2153, 2488 and 1843 at 27 °C with
word 16, which read 16.1, −16.6 and 49.1 °C untrimmed. The largest error between the CI points
is 0.42 °C (ss, 70 °C). The sweep ran on the decks of that day; the CI run of commit b4c44d7, on
the faster decks, gave the same trim words and the same codes at 0, 50 and 70 °C, except tt at
0 °C (2320) and ff at 50 °C (1829), one count higher.

Over the 20 mismatch samples of temp_error_mismatch at tt the CI run of commit b4c44d7 gave a worst
error of 2.43 °C (sample 18), a mean of 1.24 °C and a σ of 0.62 °C, with trim words of 17 to 24.
The row is met and its 2.0 °C stretch row is missed by three samples. Those reads measure 4 periods
after the discarded edge; the corners' whole-window reads show that this moves the code by 0.23 to
0.33 counts (temperature_window). The run of 2026-12-24 on commit c0cdec5, with 8-period reads,
gave 2.41 °C at the same sample, a mean of 1.28 °C and a σ of 0.61 °C.

### Crossings

`make crossings` ran each block's shortest bench once on the drawn core with the repaired start-up
(run of 2026-12-24 started on commit cc714c8, outside CI, with the circuit of the CI run below; the supply-dip deck took up KLU during the run). The comparator bench runs at 0 and 70 °C
and at 1.62 and 1.98 V at every crossing, so its figures do not follow the crossing's own
temperature and supply.

| Crossing | wake_time (µs) | ota_loop_phase_margin | comparator delay at 1.62 V (ns) | comparator delay change (ns/V) | supply_dip_recovery (µs) |
|---|---|---|---|---|---|
| ss, 0 °C, 1.62 V | 53.2 | 62.9° | 171.6 | 6.97 | 74.9 |
| ss, 0 °C, 1.98 V | 47.0 | 63.6° | 171.6 | 6.97 | 66.3 |
| ss, 70 °C, 1.62 V | 45.3 | 55.6° | 171.6 | 6.97 | 78.3 |
| ff, 70 °C, 1.62 V | 43.8 | 53.6° | 123.1 | 8.14 | 104.8 (missed) |
| ss, 0 °C, 1.62 V, low res and cap | 46.2 | 59.8° | 164.9 | 4.31 | 62.1 |
| ff, 70 °C, 1.98 V, high res and cap | 45.9 | 57.8° | 128.9 | 3.00 | 46.9 |

Every bench ran. supply_dip_recovery missed its 100 µs at fast and hot with a low supply, where the
dip with a slow supply return recovered in 104.8 µs (the other dips took 36.9 to 51.8 µs). It
stands in signoff/pending. The comparator's delay change is a stretch row, missed at the slow
corner's 70 °C and at fast and hot with a low supply. wake_time's stretch row (30 µs) is missed
everywhere.

## Layout

girth_core (both SCMs, the OTA and the reference mirrors with the trim array) is drawn by
layout/girth_core.tcl in Magic as one common-centroid array: the SCM units interleaved about one
centre, the OTA pair in two rows of 50 fingers with the second row turned through the centre, each
trim bit spread symmetrically about the fixed block, dummies at the array edges and guard rings. The
3 pF MIM sits on the core gate line. `make layout` writes build/layout/girth_core.gds, and the
sign-off runs DRC, LVS and a capacitance-only extraction on it through signoff/girth_core.toml. The
whole circuit then simulates girth_core from its extraction, and every other block from its
schematic with estimated wire loads.

![girth_core layout](doc/girth_core_layout.png)

The picture is drawn by `make layout-png` (layout/render.py). The core measures 226.2 µm by
235.6 µm (53 471 µm²).

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | Analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | Logic supply, the same range |
| clk | input | 8 MHz conversion clock. It must run freely from before start rises until done rises, because the start synchroniser and the clock gate inside girth_ctrl sample it. You can stop it while idle if you restart it some cycles before the next start. |
| rst_n | input | Asynchronous reset, active low. Release it with start low. |
| start | input | A rising edge starts one conversion and is ignored while busy is high. |
| trim[4:0] | input | Ramp trim word from the host, static during a conversion |
| code[12:0] | output | Clock count over 32 oscillator periods, held until the next start. A watchdog end writes 8191. |
| busy | output | High from the third clock edge after start until done rises |
| done | output | High once a conversion has ended, with or without error, and cleared by the next start |
| error | output | High with done when a watchdog ended the conversion or the count left 1024 to 8190 |

Note that done still shows the previous conversion for three clock edges after start rises, while the
start synchroniser works, and busy rises on the same edge that clears done. After you raise start,
wait for busy high (or done low) before you poll done, or you will read the old code as new.

A conversion raises en, waits 800 cycles (100 µs) for the reference to settle, releases the ramp
with osc_en, discards the first osc edge and counts clock cycles over the next 32 edges. Each level
of osc lasts one period, because a toggle flip-flop in girth_analog turns each comparator trip into
one edge. More than 256 cycles between two edges, or 4000 cycles after osc_en, ends the conversion
with error. The counter saturates at 8191.

## Trim and reading

A production tester reads one code c at a known temperature T0 with the word w0, and
`girth.trim.find_trim` returns the word w1 and the residual code that w1 leaves. The procedure models
the code as c(w) = a/(K0 + w) + b, where b = 32·f_clk·t_d is the part of the period that the trim
does not scale. `girth.trim.read_temperature` converts a later reading r through the characteristic
as r·c*(T0)/(c*(T0) + residual). The characteristic and b are fitted at tt from the transistor
oscillator by `make characteristic` and committed in girth/characteristic.json. Error reads, codes
outside 1024 to 8190, words outside 0 to 31 and tester temperatures outside 0 to 70 °C are refused.

## Getting started

You need the tools of the chip machine on your PATH: ngspice 45 with XSPICE and its ivlng d_cosim
library, Icarus Verilog, xschem, Yosys, and the SKY130A kit under `$PDK_ROOT`. The project also needs
`signoff`, the sign-off tool, which judges every bench against the specification's limits. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands
in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | Builds the netlists and the co-simulated logic, trims an oscillator-only run at tt, 27 °C, and runs one whole-circuit conversion at the trimmed word. It prints the trim word, the code and the temperature that the code reads. |
| `make test` | Installs the Python packages, runs pytest, prints signoff/pending and runs `signoff run` on every configuration in signoff/. CI runs this through .ci/run. |

Other targets:

| Command | What it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells |
| `make cosim` | the Icarus image that d_cosim loads |
| `make layout`, `make layout-png` | girth_core's GDS and its picture |
| `make characteristic` | refits girth/characteristic.json at tt |
| `make temperature-sweep` | trims each corner and reads 0 to 70 °C in 10 °C steps |
| `make breakdown` | each device group's share of the 70 °C reading's mismatch, at tt |
| `make crossings` | each block's shortest bench at the corner crossings |
| `make flow` | girth_ctrl through the stock OpenROAD flow, with its violations and slack at the slow and fast Liberty corners |
| `make model-parameters`, `make model-records` | the real-number model's parameter sets from block decks at each corner, and its records that are too long for CI |
| `make datasheet-plots` | the datasheet's plots from the last sign-off run of signoff/girth.toml |

## Repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, the hand-written levels girth_core.spice and girth_analog.spice, and the scripts that typed out the regular and generated schematics |
| rtl/ | girth_ctrl, the conversion control logic, and in rtl/sim a behavioural model of the kit's clock-gate cell for simulation |
| model/ | The real-number SystemVerilog model of girth_analog, its generated parameter sets and the records script |
| flow/ | The stock OpenROAD flow's configuration, constraints and timing script for girth_ctrl |
| benches/ | ngspice decks and the command benches (conversion, device parameters, logic) |
| girth/ | Python: trim procedure, device-parameter extraction, SCM sizing, bench support |
| tests/ | pytest and Icarus tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| layout/ | The Magic script that draws girth_core and the script that renders its picture |
| tools/ | The sampler that sums each bench's CPU time, and the script that draws the datasheet's plots |
| doc/ | Datasheet, design review, design notes, and the plots and layout picture |

## Bench CPU time

The CPU time of each bench comes from the CI run of the Results, on a clean clone of commit b4c44d7
with an empty HOME, held to two cores with `taskset -c 0,1` (2026-12-25), so that signoff, which
takes the cores it may use, ran two benches at a time. `python3
tools/bench_cpu.py watch FILE PID` sampled every simulator and layout process every 2 s while
`bash .ci/run` ran, and `sum FILE` added each process's last CPU time under its bench, over all
corners and samples. The sampler also saw 30.2 CPU-minutes of development runs outside that CI run
on the other cores; they are left out below.

| Bench | CPU-minutes, all corners and samples |
|---|---|
| conversion (3 corners, a trim read and 3 whole-circuit conversions each) | 76.3 |
| temperature (3 corners and 20 mismatch samples at tt) | 46.7 |
| line (3 corners, 3 runs each) | 14.2 |
| comparator (3 corners at 0 and 70 °C) | 9.2 |
| supply_dip | 7.2 |
| girth_core: core_loop, DRC, LVS, extraction and faults | 4.0 |
| loop | 3.4 |
| startup_slow | 3.2 |
| startup_fast | 3.0 |
| power (tt) | 1.6 |
| powerdown (ff) | 1.0 |
| faults of signoff/girth.toml | 0.9 |
| wake | 0.8 |
| logic | below 0.1 |

The whole of `bash .ci/run` took 89.8 minutes of wall time and 176.0 CPU-minutes on the two cores
(user 10 422 s and system 135 s, from `/usr/bin/time`), against 333 CPU-minutes on eight cores in
the CI run of commit 8dea0a4 (2026-12-24). It finishes inside the 120 minutes of a 2-core machine,
but it is over the 135 CPU-minutes that this stage of the plan allows and over the 150 of the
whole, so the item stays in signoff/pending (`cpu_budget`). The conversions are the largest share,
76 CPU-minutes against a planned 30: a whole-circuit conversion still needs about 30 000 time
points and five Newton iterations a point, because girth_ctrl senses every clock edge through a
bridge (see the design notes). The temperature bench came to 47 CPU-minutes against a planned 60.
