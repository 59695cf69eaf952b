# Sylvan-Peak

Sylvan-Peak is a 10-bit peak-sensing SAR converter IP for one channel of a SiPM calorimeter readout chip, on SKY130 at 1.8 V. A peak holder charges the top plate of the SAR capacitor DAC to the pulse's peak, and the successive-approximation search then runs on that same charge, so the peak is never resampled. One event, reset included, takes less than 500 ns (2 MS/s).

```
            +------------- peak_holder --------------+
 vin --+--->| (+) OTA  out --|>|-- pass device       |--+------------------- top
       |    | (-) fb <-------------------------------|  |                    |
       |    +----------------------------------------+  |      cdac: 1024 x cap_mim_m3_1
       +---- track_switch (bootstrapped) ---------------+                    |
       +---> peak_comparator (vin < top - Vthr) ----------> peak    bottom plates b9..b0
       +---> trigger_comparator (vin > vtrig) ------------> trig             ^
                                                                  dac_driver x10 (vref/vss)
 vref -> reference --> vcm, vtrig      vcm --> preamp (-)  (+) <-- top       ^
                                                 |                           | dac[9:0]
 bias --> ib_holder, ib_peak,                  latch --> decision            |
          ib_trig, ib_preamp                                                 |
 clk, rst_n, force --> sar_logic (SystemVerilog, d_cosim) -- park, track, latch_clk,
                                                             code[9:0], ready, busy
```

The converter waits in idle tracking with the track switch closed, so the array follows the input and every pulse tail. When the input rises 50 mV above its 0.2 V baseline, the trigger comparator opens the switch and releases the holder, and on the same edge the logic switches the b5 group to vss, which lowers the top plate by 25 mV. The holder then charges the array back up through a diode-connected nfet_01v8_lvt in its own p-well. A crossing detector inside the holder stops its output stage as soon as the top plate passes the input. Once the input has fallen 6.5 mV below the held value, the peak comparator raises `peak`, which stops the holder for good through a flop in the logic without waiting for the clock. The search starts from the synchronised stop and runs ten trials on the held charge, with the b5 group restored for the first trial. With vcm = vref/2 the result is code = Vp x 1024 / vref, so the 0.2 V baseline reads about 256. `force` starts an event without a trigger and gives the zero-amplitude code.

The datasheet, with the ports, the event timing, the operating conditions and every figure over the corners, is `doc/datasheet.rst`. How each block works and the history of its design failures are in `doc/design_notes.rst`, and the design reviews and the runs behind them in `doc/design_review.rst`.

## Results

The figures come from one run of `signoff run signoff/sylvan_peak.toml` (the run that CI makes, here made by `.ci/run` in a fresh clone on 8 cores on 2026-12-24, with the holder's idle loop repaired, its tail at W 27 and the row code_error_clock_phase; `make datasheet` wrote the datasheet's table from the same run) on the schematics of every block except the comparator, whose preamp and latch are simulated from the netlists that Magic extracts from their drawn layouts. The dnl and fast-rate rows come from the real-number model of the chain, whose parameters come from block runs at the same corner, and the logic and flow rows from the SAR logic alone. The table gives the worst value over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold), or over the fixed-seed mismatch samples.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| converts_typical, converts | 4 events | 4 | every corner | convert | met |
| top_plate_low | at least 0 V | 0.175 V | ff_cold | convert | met |
| top_plate_high | at most 1.7 V | 0.746 V | ff_hot | convert | met |
| peak_hold_error | within 2.5 mV | -2.36 mV | ss_cold, 0.5 V pulse (tt: -0.91 to +0.56 mV) | peak_hold | met |
| peak_flag_delay | 0 to 40 ns | 6.9 to 30.1 ns | ff_hot and ss_cold | peak_flag | met |
| code_error | within 5 LSB | -2.4 LSB | ss_cold, 0.1 V pulse (ss_hot -2.2 LSB, tt +1.2 and +0.4 LSB) | convert | met |
| gain_error | within 3 % | 2.50 % | ff_hot (tt: 1.25 %) | convert | met |
| latch_decision | at most 3 ns | 2.46 ns | ss_cold | comparator (extracted) | met |
| supply_current | at most 500 uA | 380 uA | tt (logic 90.3 uA from the routed design) | supply | met |
| peak_flag_delay_mismatch | 0 to 40 ns | 9.8 to 37.0 ns | 10 samples at tt | peak_flag | met |
| peak_hold_error_mismatch | within 2.5 mV | -2.44 to +1.30 mV | 10 samples at tt | peak_hold | met |
| code_error_mismatch | within 5 LSB | -4.2 to +2.2 LSB | 4 samples at tt | convert | met |
| peak_loop_phase_margin | at least 45 deg | 48.2 deg | ff_cold, charging loop, 300 uA, input at 0.45 V (pass device at 10 and 300 uA, input at 0.45 and 0.7 V) | stability | met |
| peak_idle_loop_phase_margin | at least 45 deg | 55.7 deg | ff_hot, input at 0.45 V (idle tracking, switch closed, input at 0.2 and 0.45 V) | stability | met |
| bias_startup | at most 5 us | 1.86 us | ff_cold | startup | met |
| pedestal_gap (project) | within 1 mV | +4.58 mV | ff_hot (tt: +1.48 mV, ss_cold -3.58 mV) | peak_hold | pending |
| flag_charge_spread (project) | at most 1 mV | 3.95 mV | ss_cold (tt: 1.44 mV) | peak_hold | pending |
| holder_stop_delay (project) | at most 1.5 ns | 8.41 ns | ss_cold, 0.1 V pulse (tt: 5.6 to 6.3 ns) | peak_hold | pending |
| code_error_clock_phase (project) | within 5 LSB | -2.4 LSB | ss_cold, 0.1 V pulse, first clock edge at 5, 9 and 13 ns (ss_cold -2.4 to +1.8 LSB, ss_hot -2.2 to +0.4 LSB over the first edge at 1, 5, 9 and 13 ns) | convert | met |
| peak_comparator_threshold_shift (project) | within 1 mV | +0.37 mV | ss_cold (-0.06 to +0.37 mV) | peak_comparator_check | met |
| peak_flag_delay_mismatch_ff_hot (project) | 0 to 40 ns | 2.85 to 36.5 ns | 10 samples at ff_hot | peak_flag | met |
| peak_flag_delay_mismatch_ss_hot (project) | 0 to 40 ns | 40.5 ns | 10 samples at ss_hot (1 of 30 values outside) | peak_flag | pending |
| dnl | at most 0.7 LSB | 0.14 LSB | 40 capacitor-mismatch draws at tt | dnl (model) | met |
| model_agreement | within 2 LSB | 3 LSB | ss_cold (2 of 14 values outside) | model (model against schematic) | pending |
| logic_bench | 0 failures | 0 | 99 checks | logic | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | logic | met |
| flow_routing | 0 violations | 0 | routed | flow | met |
| flow_setup_slack | at least 0 ns | -1.71 ns | dac[9], slow Liberty corner, 5 % derate | flow | pending |
| flow_hold_slack | at least 0 ns | 0.065 ns | fast Liberty corner, 5 % derate | flow | met |
| fast_rate_code_error (stretch) | within 5 LSB | -12.8 LSB | ss_cold | model | missed |
| latch_decision_fast (stretch) | at most 1.5 ns | 2.46 ns | ss_cold | comparator (extracted) | missed |

`signoff run signoff/comparator.toml` signs off the drawn preamp and latch on their own. DRC and LVS are clean, and the extracted comparator decides a 1 mV overdrive in 0.44 to 2.46 ns over the five corners. The pass at ff_hot rests on a 0.25 fF balance of the preamp's output wiring (see `doc/design_notes.rst`).

Hold still lags the small pulse at the slow corners and crosses it after its peak, and the holder stops 4.6 to 8.4 ns after the crossing (`doc/design_notes.rst`, "How the holder stops"), which the pending rows pedestal_gap, flag_charge_spread and holder_stop_delay show. At the slow corners the pulses are held below the forced event's level, and `signoff run` holds code_error at four phases of the clock at ss_cold and ss_hot (row code_error_clock_phase).

Rows that are not met yet, and every part of the specification that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

An input above full scale saturates. Any peak above about 0.775 V (an amplitude above about 0.575 V on the 0.2 V baseline) reads 991, which is 1023 less the 32 LSB that the logic takes off for the lowered b5 group. The holder still holds such a peak (the top plate reached 0.86 V for a 0.6 V pulse at tt, `over_range` in `make review`), and the next event converts normally.

## Event timing

Clock edges are counted in 60 MHz cycles. The times are those of the 0.3 V pulse and of the forced event at tt (`convert`).

| Step | Pulse | Forced event |
|---|---|---|
| Switch opens, b5 lowered, holder released | trig's rising edge, without the clock (9 ns after the pulse starts) | first rising edge with `force` high (edge 0) |
| Holder stops | crossing detector, then the raw flag through the stop flop (7.9 ns after the input peak) | crossing detector, then the stop flop at edge 5 |
| Search starts, b5 restored, trial 1 | third rising edge after the stop | edge 8 |
| Trials | one a cycle, the array switched on the rising edge and the latch strobed on the falling edge | the same |
| Code and `ready`, switch closed, array at the track code | tenth edge after the search starts (273 ns after the pulse starts) | edge 18 |
| Armed for the next trigger | next edge | edge 19 |

## Blocks

Leaf blocks are xschem schematics in `xschem/`, netlisted by `make` into `netlist/`. The levels above them are hand-written SPICE in `spice/`.

| Block | Ports | Content |
|---|---|---|
| bias | vdd vss ib_holder ib_peak ib_trig ib_preamp | Beta multiplier on res_high_po with start-up, each output sinks 5 uA |
| reference | vref vcm vtrig vss | vref decoupling, res_high_po divider for vcm = vref/2 and vtrig = 5 vref/16 |
| peak_holder | vin fb hold park ready ib vdd vss | Two-stage Miller OTA with folded-cascode first stage and class-AB pull-up, diode-connected nfet_01v8_lvt pass device with its body on hold, hold follower for the park level, crossing detector that stops the output stage once hold passes vin |
| track_switch | vin hold track vdd vss | Bootstrapped NMOS switch |
| peak_comparator | vin hold track ib peak vdd vss | Continuous-time comparator with a 6.5 mV threshold, offset stored while `track` is high |
| trigger_comparator | vin vtrig ib trig vdd vss | Continuous-time comparator with a little hysteresis |
| cdac | top b9 ... b0 vss | 1023 binary-weighted cap_mim_m3_1 units of 8 fF and one terminating unit |
| dac_driver | d bot vref vdd vss | Break-before-make bottom-plate switch, repeated per bit group |
| preamp | inp inn outp outn ib vdd vss | PMOS-input resistive-load preamplifier, gain about 8, drawn in Magic (`layout/preamp.tcl`) |
| latch | inp inn clk outp outn vdd vss | StrongARM latch with a NOR set-reset output latch, drawn in Magic (`layout/latch.tcl`) |
| comparator | inp inn clk outp outn ib vdd vss | preamp and latch (SPICE) |
| sar_dac | top dac9 ... dac0 vref vdd vss | cdac and 36 dac_driver instances (SPICE) |
| sylvan_peak | vin vref clk rst_n force code9 ... code0 ready peak busy vdd vss | Whole converter with the logic in d_cosim (SPICE) |
| sar_logic | clk rst_n trig peak force_start decision latch_clk park track dac[9:0] code[9:0] ready busy | Window and stop flops, synchronisers, sequencer and search register (SystemVerilog) |

The logic's input is named `force_start`, because `force` is a Verilog keyword. The logic takes the lowered group's 32 LSB off the code. Estimated wire loads are listed in `spice/wires.spice`. The input pairs of the preamp and of the latch are common-centroid with dummies, and their layouts are shown in `doc/preamp_layout.png` and `doc/latch_layout.png`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | in | Shaped pulse, 0.2 V baseline, 0.1 to 0.5 V amplitude |
| vref | in | 0.8 V reference, sets full scale (LSB 0.78 mV) |
| clk | in | 60 MHz clock |
| rst_n | in | Asynchronous reset, active low, released from the rising edge of clk |
| force | in | Starts an event without a trigger (zero-amplitude code), launched from the rising edge of clk and held until busy rises |
| code[9:0] | out | Result, valid while `ready` is high |
| ready | out | Rises with a new code, falls when the next event starts |
| peak | out | Raw peak flag, for time-stamping. In a pulse event only its first rise marks the peak: the peak comparator goes on comparing vin with the top plate while the search switches the array, so the flag can rise again during the search, as it does for three or four of the five pulses of `peak_hold` at each corner (schematic, in the run that the results quote). In a forced event it marks nothing, and it rises during the search in that run at every corner |
| busy | out | High from an accepted trigger or force until the code |
| vdd, vss | supply | 1.7 to 1.9 V |

## Tools and set-up

The project needs these tools on the machine: ngspice 45 with XSPICE and its Icarus `d_cosim` library, xschem, Icarus Verilog, Yosys with `read_slang`, OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Tcl (`tclsh`) with tcllib, and `signoff`, the sign-off command that judges every row of the specification. `make plots` also needs gnuplot, which CI does not use. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the schematics, compiles the logic and the model, takes the logic through the stock OpenROAD flow and its power analysis, draws the comparator's layouts and converts the four bench events at the typical corner, printing the codes |
| `make test` | Runs what CI runs: the build, the tests of the benches' Tcl scripts (`make check-post`), `signoff run signoff/sylvan_peak.toml` and `signoff run signoff/comparator.toml` |

| Target | What it does |
|---|---|
| `make flow` | Places and routes the SAR logic with `flow/run_flow.sh` in `build/flow`, and reads its violations and slacks with `flow/report.tcl` |
| `make power` | Simulates the routed logic on 20 events at 2 MS/s and takes its supply current from OpenSTA's power report, for the supply bench |
| `make logic` | Runs the logic's self-checking testbench and reset test outside signoff |
| `make datasheet` | Writes the datasheet's table from the last `signoff run` |
| `make plots` | Runs the latch at several overdrives and draws the datasheet's curves from the last `signoff run` |
| `make review` | Runs the design-review cases, recorded in `doc/design_review.rst` |
| `make crossings` | Runs each block's shortest bench at the corner crossings |

`signoff sim signoff/sylvan_peak.toml BENCH --corner tt` runs one bench at one corner while you work.

## Repository

| Folder | Content |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics, each size with its reason |
| `layout/` | Magic Tcl scripts that draw the preamp and the latch |
| `spice/` | Hand-written levels above them: comparator, sar_dac, the whole converter and its estimated wire loads |
| `rtl/` | SAR logic in SystemVerilog, with the behavioural view of the clock gate |
| `model/` | Real-number model of the chain and its testbenches (event sequence, code density, logic bench, reset test) |
| `flow/` | Stock-flow configuration, constraints, run and report scripts, and the power testbench of the routed logic |
| `benches/` | ngspice benches, one for each group of rows, their shared stimuli, the Tcl post scripts, the model's block decks and scripts, the logic bench script and the review benches |
| `scripts/` | Datasheet table and curve scripts |
| `signoff/` | Sign-off configurations of the converter and of the drawn comparator, locked limits and the pending list |
| `tests/` | Planted faults, the tests of the Tcl scripts and their generated inputs |
| `doc/` | Datasheet, design review record and design notes |
