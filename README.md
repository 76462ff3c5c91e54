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
 en ──► startup ──────┐
                      ▼
   ┌──────────── girth_core ─────────────────────────────────────────┐
   │ scm_wi (α1) ─► V_REF ─► ota (−)     pmirror core line           │
   │ scm_mi (α3) ─► V_X ───► ota (+) ─►  OTA tail, one tap ─► bias    │
   │                                     line: pnp, comparator,      │
   │                                     one-shot, trim mirror ──────┼─► i_ramp ─► ramp ─► comparator (+) ─► one-shot ─► toggle ─► osc
   └─────────────────────────────────────────────────────────────────┘                              ▲
                                     untrimmed tap ─► pnp_ref ─► V_EB ────────────► comparator (−)
 clk, rst_n, start ─► girth_ctrl ─► en, osc_en          osc ─► girth_ctrl ─► code[12:0], done, busy, error
```

## Results

RESULTS_TABLE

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

Other targets: `make netlist` (xschem netlists of the leaf cells), `make cosim` (the Icarus image that
d_cosim loads), `make characteristic` (refits girth/characteristic.json at tt).

## Repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, the hand-written levels girth_core.spice and girth_analog.spice, and the scripts that typed out the regular and generated schematics |
| rtl/ | girth_ctrl, the conversion control logic |
| benches/ | ngspice decks and the command benches (conversion, device parameters, logic) |
| girth/ | Python: trim procedure, device-parameter extraction, SCM sizing, bench support |
| tests/ | pytest and Icarus tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |

## Bench CPU time

BENCH_TIMES
