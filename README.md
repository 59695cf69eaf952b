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

Every figure below comes from a schematic simulation in ngspice (no layout exists yet) and names the run that made it. RESULTS_TABLE

Rows that are not met yet, and every part of the specification that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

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
