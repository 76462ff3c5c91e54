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

The figures come from the sign-off run of the clean-clone CI run of 2026-12-24 (`bash .ci/run`,
verdict SIGNOFF OPEN). Every figure is from the schematic netlists with estimated wire loads: no block
is drawn yet, and nothing here comes from the model or an extracted layout. Corners are
tt_027C_1v80, ss_000C_1v62 (high res and cap) and ff_070C_1v98 (low res and cap). "Worst" is the
worst corner of those the row runs at.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| conversion_code_typical | 2007 to 2089 | 2062 | tt | conversion | met |
| conversion_time | ≤ 500 µs | 399.5 µs | tt | conversion | met |
| conversion_monotonic | 1 | 1 | all three | conversion | met |
| wake_time | ≤ 100 µs | 41.4 µs | ss | wake | met |
| wake_time_stretch | ≤ 30 µs | 41.4 µs | ss | wake | missed (stretch), 34.2 µs at tt, 23.4 µs at ff |
| line_sensitivity | ≤ 0.5 %/V | 0.152 %/V | ss | line | met on the schematic, not yet with the extracted core |
| active_power | ≤ 5 µW | 2.74 µW | tt | power | met |
| powerdown_current | ≤ 50 nA | 0.51 nA | ff | powerdown | met |
| ota_loop_phase_margin | ≥ 45° | 55.6° | ff | loop | met |
| startup_fast_ramp | ≤ 100 µs | 78.7 µs | ss | startup_fast | met |
| startup_slow_ramp | ≤ 100 µs | 0.57 µs | ss | startup_slow | met |
| logic_reset | 0 | 0 | RTL | logic | met |
| temp_error, temp_error_mismatch and their stretch rows | ≤ 3.0 °C (2.0 °C) | | | | pending, the temperature bench is not built |
| model_period | ≤ 0.5 % | | | | pending, the real-number model is not built |
| logic_bench | 0 | | | | pending, the bench around the model is not built |
| flow rows | 0 violations, no negative slack | | | | pending, the OpenROAD flow is not built |

The project's own rows in signoff/girth.toml hold the design's own targets.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| wake_ramp | ≤ 100 µs | 74.2 µs | ss | wake | met |
| wake_pnp | ≤ 100 µs | 70.0 µs | ss | wake | met |
| conversion_trim_word | 0 to 31 | 29 (9 at ff, 18 at tt) | ss | conversion | met |
| logic_rtl_bench | 0 | 0 | RTL | logic | met |
| comparator_delay_low_supply | ≤ 200 ns | 164.8 ns | ss | comparator | met (stretch) |
| comparator_delay_high_supply | ≤ 200 ns | 165.7 ns | ss | comparator | met (stretch) |
| comparator_delay_supply_change | ≤ 4 ns/V | 2.39 ns/V | ss | comparator | met (stretch) |
| ramp_start_low_supply | ≤ 0.1 mV | 0.164 mV | ss | line | missed (stretch) |
| ramp_start_high_supply | ≤ 0.1 mV | 0.154 mV | ff | line | missed (stretch) |

The conversion bench of the same run trimmed and converted at each corner as follows.

| Corner | Code at word 16, 27 °C | Trim word | Code at 0 / 27 / 70 °C | Reading at 0 / 27 / 70 °C | Slowest conversion |
|---|---|---|---|---|---|
| tt_027C_1v80 | 2128 | 18 | 2319 / 2062 / 1681 | −0.01 / 26.97 / 69.99 °C | 399.5 µs |
| ss_000C_1v62 | 2467 | 29 | 2296 / 2042 / 1668 | −0.07 / 26.87 / 69.50 °C | 396.5 µs |
| ff_070C_1v98 | 1818 | 9 | 2306 / 2051 / 1670 | −0.22 / 26.71 / 70.00 °C | 397.8 µs |

These readings are three points of one trimmed part at each corner, not the temperature rows, which
need the temperature bench.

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

## Repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, the hand-written levels girth_core.spice and girth_analog.spice, and the scripts that typed out the regular and generated schematics |
| rtl/ | girth_ctrl, the conversion control logic |
| benches/ | ngspice decks and the command benches (conversion, device parameters, logic) |
| girth/ | Python: trim procedure, device-parameter extraction, SCM sizing, bench support |
| tests/ | pytest and Icarus tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| layout/ | The Magic script that draws girth_core and the script that renders its picture |
| tools/ | The sampler that sums each bench's CPU time |
| doc/ | Design review, design notes and the layout picture |

## Bench CPU time

The CPU time of one run of each bench at tt_027C_1v80, or at the corner that a line names, was measured with `/usr/bin/time` around
`signoff sim` on the 8-core development machine on 2026-12-24. The conversion bench runs its three
conversions in parallel, one ngspice thread each.

| Bench | CPU time of one corner |
|---|---|
| conversion | about 31 min (oscillator trim read 1.7 min, then conversions of 9.0, 9.5 and 10.7 min), 12.5 min of wall time |
| line | 4.4 min at ss_000C_1v62 (three oscillator runs) |
| comparator | 1.3 min at ss_000C_1v62 (three oscillator runs) |
| power | 1.3 min |
| startup_slow | 74 s |
| startup_fast | 36 s |
| wake | 19 s |
| powerdown | 9 s |
| loop | 8 s |
| devparams | 2 s (not run by the sign-off, since no row uses it) |
| logic | 2 s, once for all corners |

The whole of `bash .ci/run` on a clean clone took 16 min 42 s of wall time and 125 CPU-minutes on 8
cores, of which the sign-off run took 16.5 min (spec 987 s, faults 10 s).
