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

The converter waits in idle tracking with the track switch closed, so the array follows the input and every pulse tail. When the input rises 50 mV above its 0.2 V baseline, the trigger comparator opens the switch and releases the holder, which charges the array through a diode-connected nfet_01v8_lvt in its own p-well. Once the input has fallen 6.5 mV below the held value, the peak comparator raises `peak`, and two clock cycles later the logic parks the holder and runs ten trials on the held charge. With vcm = vref/2 the result is code = Vp x 1024 / vref, so the 0.2 V baseline reads about 256. `force` starts an event without a trigger and gives the zero-amplitude code.

## Results

Every figure below comes from a schematic simulation in ngspice, because no block is drawn yet. The table gives the worst value over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold), or over the fixed-seed mismatch samples at tt, from `signoff run signoff/sylvan_peak.toml`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| converts_typical | 4 events | 4 | tt | met |
| converts | 4 events | 4 | every corner | met |
| top_plate_low | at least 0 V | 0.176 V | ss_cold | met |
| top_plate_high | at most 1.7 V | 0.760 V | ff_hot | met |
| peak_hold_error | within 2.5 mV | -5.1 mV | ss_cold (tt: -2.0 mV) | pending |
| peak_flag_delay | 0 to 40 ns | 2.6 to 26.6 ns | ff_hot, ss_hot | met |
| code_error | within 5 LSB | 10.4 LSB | ff_hot (tt: 6.6 LSB) | pending |
| gain_error | within 3 % | 4.4 % | ff_hot (tt: 2.7 %) | pending |
| latch_decision | at most 3 ns | 2.04 ns | ss_cold | met (schematic; the row asks for the extracted layout) |
| supply_current | at most 500 uA | 429 uA | tt (logic 151 uA from OpenSTA) | met |
| peak_flag_delay_mismatch | 0 to 40 ns | 4.4 to 32.4 ns | 10 samples | met |
| peak_hold_error_mismatch | within 2.5 mV | -3.2 mV | 10 samples | pending |
| code_error_mismatch | within 5 LSB | 8.6 LSB | 4 samples | pending |
| peak_loop_phase_margin | at least 45 deg | 56.3 deg | ff_hot | met |
| bias_startup | at most 5 us | 1.86 us | ff_cold | met |
| dnl, model_agreement, logic and flow rows | | not built yet | | pending |
| latch_decision_fast (stretch) | at most 1.5 ns | 2.04 ns | ss_cold | missed |


Rows that are not met yet, and every part of the specification that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Blocks

Leaf blocks are xschem schematics in `xschem/`, netlisted by `make` into `netlist/`. The levels above them are hand-written SPICE in `spice/`.

| Block | Ports | Content |
|---|---|---|
| bias | vdd vss ib_holder ib_peak ib_trig ib_preamp | Beta multiplier on res_high_po with start-up, each output sinks 5 uA |
| reference | vref vcm vtrig vss | vref decoupling, res_high_po divider for vcm = vref/2 and vtrig = 5 vref/16 |
| peak_holder | vin fb hold park ready ib vdd vss | Two-stage Miller OTA with folded-cascode first stage and class-AB pull-up, diode-connected nfet_01v8_lvt pass device with its body on hold, hold follower for the park level |
| track_switch | vin hold track vdd vss | Bootstrapped NMOS switch |
| peak_comparator | vin hold track ib peak vdd vss | Continuous-time comparator with a 6.5 mV threshold, offset stored while `track` is high |
| trigger_comparator | vin vtrig ib trig vdd vss | Continuous-time comparator with a little hysteresis |
| cdac | top b9 ... b0 vss | 1023 binary-weighted cap_mim_m3_1 units of 8 fF and one terminating unit |
| dac_driver | d bot vref vdd vss | Break-before-make bottom-plate switch, repeated per bit group |
| preamp | inp inn outp outn ib vdd vss | PMOS-input resistive-load preamplifier, gain about 8 |
| latch | inp inn clk outp outn vdd vss | StrongARM latch with a NOR set-reset output latch |
| comparator | inp inn clk outp outn ib vdd vss | preamp and latch (SPICE) |
| sar_dac | top dac9 ... dac0 vref vdd vss | cdac and 36 dac_driver instances (SPICE) |
| sylvan_peak | vin vref clk rst_n force code9 ... code0 ready peak busy vdd vss | Whole converter with the logic in d_cosim (SPICE) |
| sar_logic | clk rst_n trig peak force_start decision latch_clk park track dac[9:0] code[9:0] ready busy | Trigger flop, synchroniser, sequencer and search register (SystemVerilog) |

The logic's input is named `force_start`, because `force` is a Verilog keyword. One clock cycle after the switch opens, the logic switches the b5 group to vss, which lowers the top plate by 25 mV, and it restores the group as the first trial starts. The holder therefore always charges the array from below, for a pulse and for `force` alike, and the logic takes the group's 32 LSB off the code. Estimated wire loads are listed in `spice/wires.spice`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | in | Shaped pulse, 0.2 V baseline, 0.1 to 0.5 V amplitude |
| vref | in | 0.8 V reference, sets full scale (LSB 0.78 mV) |
| clk | in | 60 MHz clock |
| rst_n | in | Asynchronous reset, active low |
| force | in | Starts an event without a trigger (zero-amplitude code) |
| code[9:0] | out | Result, valid while `ready` is high |
| ready | out | Rises with a new code, falls when the next event starts |
| peak | out | Raw peak flag, for time-stamping |
| busy | out | High from an accepted trigger or force until the code |
| vdd, vss | supply | 1.7 to 1.9 V |

## Tools and set-up

The project needs these tools on the machine: ngspice 45 with XSPICE and its Icarus `d_cosim` library, xschem, Icarus Verilog, Yosys with `read_slang`, OpenSTA (`sta`), the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the schematics, compiles the logic, estimates the logic's power and converts the four bench events at the typical corner, printing the codes |
| `make test` | Runs what CI runs: the build and `signoff run signoff/sylvan_peak.toml` |

`signoff sim signoff/sylvan_peak.toml BENCH --corner tt` runs one bench at one corner while you work.

## Repository

| Folder | Content |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics, each size with its reason |
| `spice/` | Hand-written levels above them: comparator, sar_dac, the whole converter and its estimated wire loads |
| `rtl/` | SAR logic in SystemVerilog |
| `benches/` | ngspice benches, one for each group of rows |
| `scripts/` | Synthesis and power estimate of the logic |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `tests/` | Planted faults and test inputs |
| `doc/` | Design review record and design notes |
