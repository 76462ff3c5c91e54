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

The figures come from the sign-off runs inside the clean-clone CI run of commit 3d62763 on
2026-12-25: `bash .ci/run` with an empty HOME, held to two cores with `taskset -c 0,1` as on a 2-core
CI machine. It passed in 64.7 minutes of wall time and 125.0 CPU-minutes, and both signoff/girth.toml
and signoff/girth_core.toml ended in SIGNOFF PASS; the missed stretch rows, which gate nothing,
stand in signoff/pending. Layout work and single benches on other commits ran on the machine's
other six cores meanwhile. girth_core is simulated from its extraction and every other block from
its schematic with estimated wire loads, although signoff labels each row "schematic" because the
other blocks are. Corners are tt_027C_1v80, ss_000C_1v62 (high res and cap) and ff_070C_1v98 (low
res and cap). doc/datasheet.rst gives the same figures as a user guide.

The clean-clone CI run of commit cf4c8ac, which added the drawn ramp, comparator and pnp_ref and
their configuration, ran the same way on 2026-12-25. It gave the same figure for every row of
signoff/girth.toml and signoff/girth_core.toml, all three configurations ended in SIGNOFF PASS
(signoff/girth_blocks.toml with DRC, LVS, its three rows and its fault), and it took 63.6 minutes
of wall time and 122.7 CPU-minutes.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| temp_error | ≤ 3.0 °C | 0.50 °C | ss | temperature | met (0.20 tt, 0.07 ff) |
| temp_error_mismatch | ≤ 3.0 °C | 2.94 °C | tt, sample 1 | temperature | met over 20 samples |
| temp_error_stretch | ≤ 2.0 °C | 0.50 °C | ss | temperature | met |
| temp_error_mismatch_stretch | ≤ 2.0 °C | 2.94 °C | tt, sample 1 | temperature | missed, 2 of 20 samples above |
| conversion_code_typical | 2007 to 2089 | 2028 | tt | conversion | met |
| conversion_time | ≤ 500 µs | 397.8 µs | ss | conversion | met (395.8 to 397.8) |
| conversion_monotonic | 1 | 1 | all three | conversion | met |
| wake_time | ≤ 100 µs | 51.9 µs | ff | wake | met (45.3 tt, 47.2 ss) |
| wake_time_stretch | ≤ 30 µs | 51.9 µs | ff | wake | missed (45.3 µs is the least) |
| line_sensitivity | ≤ 0.5 %/V | 0.283 %/V | ss | line | met (0.174 tt, 0.094 ff) |
| active_power | ≤ 5 µW | 3.28 µW | tt | power | met |
| powerdown_current | ≤ 50 nA | 1.31 nA | ff | powerdown | met, after a conversion |
| ota_loop_phase_margin | ≥ 45° | 50.4° | ff | loop | met (55.5° tt, 58.6° ss) |
| startup_fast_ramp | ≤ 100 µs | 63.6 µs | ss | startup_fast | met (47.7 tt, 38.4 ff) |
| startup_slow_ramp | ≤ 100 µs | 6.5 µs | ss | startup_slow | met (0 at tt and ff) |
| model_period | ≤ 0.5 % | 0.068 % | tt, 70 °C | model | met at 0, 27 and 70 °C at every corner (model with parameters extracted at each point, against transistors) |
| logic_bench | 0 | 0 | RTL | logic | met, around the real-number model |
| logic_reset | 0 | 0 | RTL | logic | met |
| flow_violations | 0 | 0 | flow | flow | met |
| flow_setup_slow, flow_setup_fast | ≥ 0 ns | 11.221 ns, 11.964 ns | flow | flow | met |
| flow_hold_slow, flow_hold_fast | ≥ 0 ns | 0.627 ns, 0.156 ns | flow | flow | met |

line_sensitivity rose from 0.049 %/V (tt, run of 8acb785) to the figures above. Between the two
runs the start-up gained its current floor and the OTA its series pfet mirror, and the cause was
not analysed. The row is taken from periods at 1.62, 1.8 and 1.98 V, where 0.1 %/V is about 3 ns of
period over the range, about as much as the comparator delay itself moves with the supply.

The drawn core's own configuration (signoff/girth_core.toml) ended in SIGNOFF PASS in the run of
3d62763: DRC clean, LVS match, capacitance-only extraction, core_loop_phase_margin met, and its
three faults caught.

The project's own rows in signoff/girth.toml hold the design's own targets.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| wake_ramp | ≤ 100 µs | 52.7 µs | ss | wake | met |
| wake_pnp | ≤ 100 µs | 51.9 µs | ff | wake | met |
| wake_reference_current | 50 to 250 nA | 106.2 nA | ss | wake | met (120.0 nA at ff) |
| supply_dip_recovery | ≤ 100 µs | 55.3 µs | ss, dip case 4 | supply_dip | met, 15 runs of 34.1 to 55.3 µs, the 0.9 V, 20 µs dip (case 5) 46.2 to 51.5 µs |
| supply_dip_crossing | ≤ 100 µs | 64.4 µs | ff, 70 °C, 1.62 V, dip case 2 | supply_dip | met, 5 runs of 39.2 to 64.4 µs |
| conversion_trim_word | 6 to 23 | 22 | ss | conversion | met (15 tt, 8 ff) |
| mim_index_tt | −14 to +14 % | −8.24 % | tt, sample 1 | temperature | met over 20 samples (−8.24 to +2.79) |
| mim_index_ss | +6.1 to +35 % | +15.40 % | ss | temperature | met, mim_high |
| mim_index_ff | −31 to −6.2 % | −14.82 % | ff | temperature | met, mim_low |
| temperature_window | ≤ 1 code | 0.28 | ff | temperature | met |
| model_ramp_capacitance | 0.86 to 1.22 pF | 0.919 pF, 1.161 pF | ff, ss | model | met (1.037 pF tt) |
| logic_rtl_bench | 0 | 0 | RTL | logic | met |
| comparator_delay_low_supply | ≤ 200 ns | 167.9 ns | ss, 70 °C | comparator | met (stretch) |
| comparator_delay_high_supply | ≤ 200 ns | 165.6 ns | ss, 70 °C | comparator | met (stretch) |
| comparator_delay_supply_change | ≤ 4 ns/V | 6.31 ns/V | ss, 70 °C | comparator | missed (stretch), 4.36 and 4.14 ns/V at ff, at most 0.81 ns/V elsewhere; below the deck's resolution, see the design notes |
| ramp_start_low_supply | ≤ 0.1 mV | 0.090 mV | ff | line | met (stretch); scatters by about 0.05 mV with the solver's steps |
| ramp_start_high_supply | ≤ 0.1 mV | 0.124 mV | ff | line | missed (stretch), 0.057 and 0.053 mV at tt and ss; scatters as above |

The supply dips are five cases, one circuit a run: 5 µs to 0.6, 0 and 1.2 V (cases 1 to 3), 0.6 V
with a 50 µs return (case 4) and 0.9 V for 20 µs (case 5). Each run is judged against its own pnp_ref
current 140 to 150 µs after enable, before the dip.

The planted faults of signoff/girth.toml, all caught in the run of 3d62763, are mi_lift_on_power_down (caught by powerdown_current),
trip_count_fencepost in girth_ctrl (caught by logic_bench) and ramp_mim_short, a ramp MIM drawn
12.1 µm long instead of 22.1 µm, which the model follows and model_ramp_capacitance catches.

### Temperature after trim

The temperature bench trims each corner at 27 °C from a read with word 16 and then reads the
transistor oscillator at the new word. Its periods come from a conversion's counting window after a
cold enable, counted as girth_ctrl counts them. `make temperature-sweep` reads the same trimmed parts
in 10 °C steps with the whole counting window (run of 2026-12-25 on the circuit of commit e972c0e,
drawn core).

| Temperature | tt code | tt reading (°C) | ss code | ss reading (°C) | ff code | ff reading (°C) |
|---|---|---|---|---|---|---|
| 0 °C | 2298 | 0.20 | 2316 | −0.05 | 2314 | −0.22 |
| 10 °C | 2198 | 10.19 | 2216 | 9.87 | 2213 | 9.81 |
| 20 °C | 2100 | 20.23 | 2117 | 19.93 | 2115 | 19.78 |
| 30 °C | 2005 | 30.20 | 2021 | 29.93 | 2019 | 29.80 |
| 40 °C | 1912 | 40.22 | 1928 | 39.88 | 1926 | 39.76 |
| 50 °C | 1822 | 50.18 | 1837 | 49.87 | 1835 | 49.76 |
| 60 °C | 1735 | 60.06 | 1749 | 59.79 | 1745 | 59.93 |
| 70 °C | 1649 | 70.11 | 1665 | 69.53 | 1659 | 69.92 |

The trim words were 15 (tt), 22 (ss) and 8 (ff), from codes of 1993, 2304 and 1706 at 27 °C with
word 16, which read 32.8, 1.0 and 64.7 °C untrimmed. The largest error between the CI points is
0.47 °C (ss, 70 °C).

Over the 20 mismatch samples of temp_error_mismatch at tt the run of 3d62763 gave a worst error
of 2.94 °C (sample 1), a mean of 1.16 °C and a σ of 0.68 °C, with trim words of 11 to 16. The row
is met and its 2.0 °C stretch row is missed by two samples. Those reads measure 4 periods after the
discarded edge; the corners' whole-window reads show that this moves the code by 0.10 to 0.28
counts (temperature_window).

### Trim records

These make targets run outside CI on the circuit of commit e972c0e (runs of 2026-12-25; their
commands are in the Getting started tables). Each trims at 27 °C unless it says otherwise, through
find_trim as a tester would.

`make trim-record` runs the temperature bench over the 20 mismatch samples of each end corner:

| Corner | Nominal word (ideal) | Samples' ideal words | Mean, σ | 4σ band | Trim words | Refused | Worst error 0 to 70 °C |
|---|---|---|---|---|---|---|---|
| ss_000C_1v62 | 22 (22.03) | 18.50 to 26.02 | 21.88, 1.87 | 14.40 to 29.37 | 19 to 26 | 0 | 2.29 °C (sample 19) |
| ff_070C_1v98 | 8 (7.95) | 5.41 to 10.94 | 7.87, 1.39 | 2.33 to 13.41 | 5 to 11 | 0 | 2.23 °C (sample 10) |

Both bands lie inside 0 to 31, every sample trimmed, and none took an end word. The slow end keeps
9.1 words (4.9σ) above its mean and the fast end 7.9 words (5.7σ) below it. conversion_trim_word
holds each corner's nominal word to 6 to 23, the words for which a corner's own samples keep 4σ to
each end with their mean shift.

`make tester-window` runs the 20 samples at tt with the tester at 15, 27, 35 and 45 °C and reads
each trimmed sample at 0, 27 and 70 °C:

| Tester temperature | Worst error over the 20 samples | Samples above 3.0 °C |
|---|---|---|
| 15 °C | 2.49 °C (sample 19) | 0 |
| 27 °C | 2.53 °C (sample 16) | 0 |
| 35 °C | 2.37 °C (sample 10) | 0 |
| 45 °C | 2.96 °C (sample 19) | 0 |

The limit held on those 20 samples at each tester temperature that was run, with 0.04 °C to spare
at 45 °C, and find_trim accepts 15 to 45 °C (the tester window). The circuit of that run had the
ramp, comparator and pnp_ref as schematics. On the drawn and extracted blocks a mismatch sample
trimmed at 45 °C read more than 3.0 °C off at 0 °C (one draw at tt and 1.8 V, run outside the
project's benches), so only the 27 °C trim is specified, and the binding rows use it.

`make process-readout` reads the MIM index of a word-16 read at 27 °C and 1.8 V:

| Process | MIM nominal | MIM high | MIM low |
|---|---|---|---|
| tt | +0.03 % | +12.69 % | −11.96 % |
| ss | +2.89 % | +15.91 % | −9.41 % |
| ff | −2.98 % | +9.37 % | −14.62 % |
| sf | −0.73 % | +11.82 % | −12.63 % |
| fs | +0.59 % | +13.30 % | −11.40 % |

The index follows the ramp MIM's corner (about ±12 %) more than the MOS corner (about ±3 %), so it
is named after the MIM: mim_high above +6.1 %, mim_low below −6.2 %, each bound midway between two
MIM groups. Mismatch moves it through the reference current, with a σ of 3.63 % over the 20 samples
at tt (15 °C reads of `make tester-window`), 4.06 % at ss and 3.01 % at ff (`make trim-record`), so
a part within about one σ of a bound can be classed on the other side. The locked slow corner
carries the high MIM and the fast corner the low MIM; the rows mim_index_ss and mim_index_ff hold
them in their classes, and mim_index_tt holds the 20 samples at tt within ±14 %, about 4σ, of the typical part.

### Crossings

`make crossings` ran each block's shortest bench once on the drawn core with the repaired start-up
(run of 2026-12-24 started on commit cc714c8, outside CI, on the circuit before the trim range was centred, and not run again since; the supply-dip deck took up KLU during the run). The comparator bench runs at 0 and 70 °C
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
dip with a slow supply return recovered in 104.8 µs (the other dips took 36.9 to 51.8 µs), because
the start-up took a core at a few percent for a running one. The start-up now has a current floor,
and the row supply_dip_crossing holds every dip case at that crossing in CI (see Results). The
table above has not been run again since. The comparator's delay change is a stretch row, missed at the slow
corner's 70 °C and at fast and hot with a low supply. wake_time's stretch row (30 µs) is missed
everywhere.

## Real-number model

model/girth_analog.sv is a real-number SystemVerilog model of girth_analog for Icarus, with the
pins of the SPICE subcircuit. Its period is T = C_ramp·V_EB/((K0 + w)·I_u) + t_c + t_r, with
temperature laws for each term, and doc/model.rst describes its parameters and how to use it. Its
default parameter set (model/girth_analog_tt.svh) and the sets of the other corners
(model/corners) are generated by `make model-parameters` from the same blocks deck that the model
bench runs. The stored sets come from the circuit of commit e972c0e, and no bench of the project has
compared them with the transistors since.

In CI the model bench runs that blocks deck at the corner and temperature it is given, writes the
parameters, runs the model in Icarus and compares its period with the transistor oscillator at
word 16 over four periods after a cold enable. girth_core comes from its extraction in both. The
0.068 % of model_period therefore holds for parameters that the bench extracts at each corner and
temperature.

`make model-records` uses the model for what is too long for CI (run of 2026-12-25 on the circuit
and parameter sets of commit e972c0e with the spread of commit dcb44f4, build/model-records.txt).

| Record | tt | ss | ff |
|---|---|---|---|
| trim word from word 16 at 27 °C | 15 | 22 | 8 |
| largest error after trim, 0 to 70 °C | 0.26 °C | 0.67 °C | 0.24 °C |
| reading error at −40 °C | +2.15 °C | +0.17 °C | +2.13 °C |
| reading error at 125 °C | −0.34 °C | −1.80 °C | outside the characteristic |
| code falls with temperature (−40 to 125 °C) and with every word | yes | yes | yes |
| code at 27 °C, word 0 and word 31, against word 16 | +50.2 %, −23.7 % | +49.9 %, −23.6 % | +50.2 %, −23.7 % |
| 50 spread parts: trim words | 11 to 18 | 18 to 26 | 5 to 11 |
| 50 spread parts: worst error after trim, 0 to 70 °C | 2.10 °C | 2.36 °C | 2.13 °C |
| 50 spread parts refused by the trim procedure | 0 | 0 | 0 |

Each spread part scales I_u by a normal factor of σ 3.5 % (sized from the MIM index spread of the
mismatch samples at tt, 3.63 % in `make tester-window`), C_ramp by σ 1 % and t_c by σ 5 %, shifts
V_EB by σ 2 mV and tilts I_u's temperature coefficient by σ 1e-4 /K, from a fixed seed. Every part
trims at each corner, where 11 of 50 slow parts were refused before the trim range was centred. At
ff a 125 °C code falls outside the characteristic's inversion window of −40 to 125 °C. The slow
set's −40 °C figures are an extrapolation of its laws, because the reference had not settled at
−40 °C when its reads began.

## Control logic

girth_ctrl (rtl/girth_ctrl.sv) gates its clock with the kit's integrated clock-gate cell,
sky130_fd_sc_hd__dlclkp_1, and simulations compile a behavioural model of that cell
(rtl/sim). The logic bench runs three testbenches in Icarus:

| Testbench | Figure | What it checks |
|---|---|---|
| tests/logic/girth_model_tb.sv | logic.failures (logic_bench) | girth_ctrl around three real-number models at 0, 27 and 70 °C: codes against the osc period the testbench measures, both watchdogs, the stale done, start while busy, reset in the wake and in the count, and a clock stopped at either level |
| tests/logic/girth_ctrl_tb.sv | logic.rtl_failures (logic_rtl_bench) | girth_ctrl around a stand-in oscillator with exact periods: exact codes, the limits of the code window and of both watchdogs |
| tests/logic/girth_ctrl_reset_tb.sv | logic.unknown_outputs (logic_reset) | no unknown output after reset |

`make flow` (benches/flow.py, the flow bench of CI) takes girth_ctrl through the stock OpenROAD
flow on sky130_fd_sc_hd from source, with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty
corners, a 5 % derate and the 8 MHz clock, and then times the routed block with its parasitics one
corner at a time.

| Figure | Value |
|---|---|
| violations (detailed routing, antenna, KLayout DRC) | 0 |
| cells, besides fill and taps | 355 |
| design area | 4139 µm² (53 % of the core) |
| setup slack, slow and fast | 11.221 ns, 11.964 ns |
| hold slack, slow and fast | 0.627 ns, 0.156 ns |

The worst setup path is the 12.5 ns bound on the asynchronous reset, and the worst hold path lies
between the two stages of the start synchroniser.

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

The picture is drawn by `make layout-png` (layout/render.py). The core measures 232.6 µm by
231.1 µm (53 934 µm², girth_core.area_um2 of the run of 3d62763).

The ramp, the comparator and pnp_ref are drawn too, each by its own script (layout/ramp.tcl,
layout/comparator.tcl, layout/pnp_ref.tcl), with the primitives that they share with the core in
layout/primitives.tcl. signoff/girth_blocks.toml runs DRC, LVS and a capacitance-only extraction on
the three and holds one row on each block alone, from a bench of its extraction loaded by its next
stage. The whole circuit does not simulate these extractions yet (see the design notes and
`whole_circuit_drawn_blocks` in signoff/pending), so its rows hold their schematics.

| Cell | Size | Matching | Row on the extracted block |
|---|---|---|---|
| ramp | 31.9 µm × 58.6 µm (1 870.5 µm²) | reset switch and its pedestal dummy under the MIM, the ramp node leaving away from the gate lines under a VSSA plate, the one-shot's four source units about its bias diode with end dummies | ramp_block_capacitance, 0.87 to 1.17 pF |
| comparator | 29.4 µm × 22.7 µm (681.75 µm²) | input pair ABBA with end dummies, its mirror load finger for finger above it, the tail units about the bias diode | comparator_block_delay, at most 200 ns at 1.62 and 1.98 V |
| pnp_ref | 8.31 µm × 8.31 µm (73.27 µm²) | the kit's own W3p40L3p40 cell in a substrate guard ring | pnp_ref_block_veb, 0.515 to 0.693 V at 0 and 70 °C |

| Row | tt | ss | ff |
|---|---|---|---|
| ramp_block_capacitance | 1.019 pF | 1.143 pF | 0.901 pF |
| comparator_block_delay, 1.62 and 1.98 V | 173.4, 173.9 ns | 172.9, 174.6 ns | 179.1, 179.9 ns |
| pnp_ref_block_veb, 0 and 70 °C | 0.6788, 0.5304 V | 0.6826, 0.5351 V | 0.6744, 0.5250 V |

The figures of the extracted blocks come from the CI run of cf4c8ac. The same benches on the
schematics give 1.005, 1.129 and 0.888 pF, 138.1 to 144.2 ns and the same V_EB to 0.1 mV, because
the emitter's 2 fF of wiring does not move a DC figure (`signoff sim signoff/girth_blocks.toml BENCH
--corner C --schematic`, 2026-12-25). The
comparator's extra 35 ns is the wiring and drain area on its first-stage output, which costs about
16 ns for each femtofarad at its 100 nA bias.

![ramp layout](doc/ramp_layout.png)

![comparator layout](doc/comparator_layout.png)

![pnp_ref layout](doc/pnp_ref_layout.png)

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
outside 1024 to 8190, words outside 0 to 31 and tester temperatures outside the tester window of 15
to 45 °C are refused. When the needed word lies just outside 0 to 31, find_trim takes the end word
with its larger residual only while the reading stays within 0.2 °C of an in-range trim over 0 to
70 °C, and refuses beyond that.

`girth.process.read_process` takes the code of a word-16 read at a known temperature from 0 to
70 °C and returns the MIM index, the part's charging time against the typical part's in percent with
the delay term b taken out, and its class: mim_low below −6.2 %, mim_high above +6.1 % and
mim_nominal between. The index follows the ramp MIM's corner more than MOS speed (see Trim records).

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

The sign-off's simulations run ngspice with its model parameter check off, so pytest runs every
MOSFET size of the netlists at tt, ss, ff, sf and fs in both of the kit's model sets with the check
on (tests/test_model_bins.py, or `python3 -m girth.modelbins` alone), and fails on any size that a
model bin refuses. signoff/pending lists this as the 'tool:' row model_check.

Other targets:

| Command | What it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells |
| `make cosim` | the Icarus image that d_cosim loads |
| `make layout`, `make layout-png` | the GDS of girth_core, the ramp, the comparator and pnp_ref, and their pictures |
| `make characteristic` | refits girth/characteristic.json at tt |
| `make temperature-sweep` | trims each corner and reads 0 to 70 °C in 10 °C steps |
| `make breakdown` | each device group's share of the 70 °C reading's mismatch, at tt |
| `make crossings` | each block's shortest bench at the corner crossings |
| `make flow` | girth_ctrl through the stock OpenROAD flow, with its violations and slack at the slow and fast Liberty corners |
| `make model-parameters`, `make model-records` | the real-number model's parameter sets from block decks at each corner, and its records that are too long for CI |
| `make trim-record` | trims the 20 mismatch samples at ss and at ff with the temperature bench, and prints their words, refusals, worst error and MIM index spread |
| `make tester-window` | trims the 20 mismatch samples at tt from tester temperatures of 15, 27, 35 and 45 °C, and prints the worst error after each |
| `make process-readout` | reads the MIM index of tt, ss, ff, sf and fs, each with the MIM nominal, high and low |
| `make datasheet-plots` | the datasheet's plots from the last sign-off run of signoff/girth.toml |

## Repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, the hand-written levels girth_core.spice and girth_analog.spice, and the scripts that typed out the regular and generated schematics |
| rtl/ | girth_ctrl, the conversion control logic, and in rtl/sim a behavioural model of the kit's clock-gate cell for simulation |
| model/ | The real-number SystemVerilog model of girth_analog, its generated parameter sets and the records script |
| flow/ | The stock OpenROAD flow's configuration, constraints and timing script for girth_ctrl |
| benches/ | ngspice decks and the command benches (conversion, device parameters, logic) |
| girth/ | Python: trim procedure, device-parameter extraction, SCM sizing, the model-bin check, bench support |
| tests/ | pytest and Icarus tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| layout/ | The Magic scripts that draw girth_core, the ramp, the comparator and pnp_ref, their shared primitives, and the script that renders their pictures |
| tools/ | The sampler that sums each bench's CPU time and largest process, and the script that draws the datasheet's plots |
| doc/ | Datasheet, design review, design notes, and the plots and layout picture |

## Bench CPU time

The CPU time of each bench comes from the two-core clean-clone CI run of commit cf4c8ac with an
empty HOME, held to two cores with `taskset -c 0,1` (2026-12-25), so that signoff ran two benches
at a time. `python3 tools/bench_cpu.py watch FILE PID` sampled every simulator, layout and flow
process on the machine every 2 s while `bash .ci/run` ran, and `sum FILE` added each process's last
CPU time under its bench, over all corners and samples, with the largest resident set of any one
process of that bench. Single benches and standalone ngspice runs on other checkouts ran on the
other six cores meanwhile, so every process whose command named /work, /tmp/dbg or a bare run.sp
was dropped from the samples before the sum. The ngspice runs of pytest stay under "other".

| Bench | CPU-minutes, all corners and samples | Largest process | Plan's share |
|---|---|---|---|
| conversion (3 corners, a trim read and 3 whole-circuit conversions each) | 42.1 | 0.79 GB | 30 |
| temperature (3 corners and 20 mismatch samples at tt) | 32.4 | 0.77 GB | 60 |
| line (3 corners; the slow and fast corners take their first run as an end of the range) | 8.5 | 0.77 GB | 30 for these decks |
| model (9 runs for model_period and 3 for model_ramp_capacitance) | 5.7 | 0.77 GB | 10 |
| comparator (3 corners at 0 and 70 °C, the same) | 5.2 | 0.77 GB | |
| supply_dip (15 runs for supply_dip_recovery and 5 for supply_dip_crossing, one circuit each) | 3.9 | 0.77 GB | |
| loop | 2.6 | 0.76 GB | |
| power (tt) | 1.2 | 0.77 GB | |
| powerdown (ff) | 0.8 | 0.77 GB | |
| startup_slow | 0.8 | 0.77 GB | |
| startup_fast | 0.7 | 0.77 GB | |
| wake | 0.6 | 0.77 GB | |
| faults of signoff/girth.toml | 5.4 | 0.77 GB | 5 |
| flow (OpenROAD and Yosys) | 1.6 | 0.69 GB | 10 for flow, logic, pytest and netlists |
| other ngspice (pytest), KLayout, Magic, netgen, Icarus | 1.5 | 0.46 GB | |
| girth_core: core_loop, DRC, LVS, extraction and faults | 3.0 | 0.76 GB | 5 |
| girth_blocks: three benches, DRC, LVS, extraction and its fault | below 0.1 as sampled (about 15 s of wall time) | 0.12 GB | |
| sum of the samples | 115.9 | 0.79 GB | 150 |

`/usr/bin/time` gave 63.6 minutes of wall time and 122.7 CPU-minutes for the whole run (user
7 225 s and system 135 s), with 0.79 GB as the largest resident set of any process. Sampling every
2 s misses short processes and counts no Python, so the sum of the samples is 6.8 CPU-minutes less.
The run is inside the 90 minutes and 170 CPU-minutes that the drawn blocks were to start from. The
supply-dip deck, which held five circuit copies in 3.7 GB, now runs one copy of 0.77 GB a run.
Once the whole circuit simulates the extracted ramp, comparator and pnp_ref, every whole-circuit
run carries their wiring capacitors as well, and that cost has not been measured in CI.

The two-core clean-clone CI run of commit efaa7ee (2026-12-26), on the benches and GDS of cf4c8ac,
took 70.3 minutes and 136.2 CPU-minutes (user 8 016 s, system 153 s), with 0.79 GB as the largest
process. Its benches were not sampled, so the table above stays that of cf4c8ac.
The run of commit 3d62763 took 64.7 minutes and 125.0 CPU-minutes, the run of 8acb785 59.4 minutes
and 114.4 CPU-minutes, and the earlier run of 9c7761c 92.4 minutes and 184.0 CPU-minutes. The
conversions fell from 59.4 to 42.1 and the temperature reads from 55.3 to 32.4 CPU-minutes between
the runs of 9c7761c and cf4c8ac. Why was not profiled; the same deck has run 1.25 times slower on
one day than on another.

