# Baker-Bridge

Baker-Bridge is one receive channel of an ultrasonic inspection chip whose 5 MHz PZT matrix array is built on the die. Each element is digitised by its own continuous-time band-pass delta-sigma modulator, and the element's Butterworth-Van Dyke resonance is the loop filter. The feedback DAC drives the element through a capacitive bridge, in which a 64-unit capacitor C_C cancels the element's shunt capacitance C_S, so that the TIA sees the motional current alone. The channel is built on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd and rhigh) for 1.08 to 1.32 V, -40 to 105 C and a 200 MHz clock. Its target is 44 dB SNDR in 3.125 to 6.875 MHz.

```
              R_m  L_m  C_m                   R_F || C_F
   V_IN ---/\/\--ooo--||--+-- ELEM --+-------/\/\--||-------+
                          |          |                      |
                         C_S         +--(-) bb_tia ---------+-- VT -- bb_stage2 -- V2 -- bb_quantizer -- HI, LO
                          |          |  (+)                    (inverts about       (two StrongARMs,        |
                         VSS       C_FB-  |                     VCM, 6..24 dB)       two 3-bit cap DACs)    |
                                     |    VP --+-- C_C (bb_ccarray) -- R_C (bb_rcladder) -- VSS            |
                                     |    |    +-- 1 Mohm to VCM, clamped while RST                        |
                                  bb_fbdac-C_FB+                                                           |
                                     ^                                                                     v
                                     +---------------- T[6:0] (thermometer of y) ----------------- bb_ctrl -- UP, DN, CODE[2:0]
```

The tracking quantizer compares V2 with two thresholds that follow the 3-bit state y, and the controller steps y by at most one level a clock. It registers each decision on CLK delayed by four kit delay cells, about 1.5 ns at typical and 2.2 to 2.6 ns at slow_cold, so UP and DN are the steps that the DAC received. A higher y raises VP, and stage 2 is the loop's one inversion. The constant-gm bias bb_bias feeds the TIA and stage 2.

With CAL_EN high the controller trims C_C after RST_N is released. Every C_C unit is connected while the clamp holds VP, then the search starts at code 32 and runs six trials, most significant bit first. In each trial the TIA is a charge amplifier with a copy of C_F on VP, the quantizer holds the resting V2 on its threshold plates, and the DAC pulses three levels up for four clocks. A fall of V2 keeps the bit, so the trim lands on the heavy-ELEM side. The search runs on transistors but does not yet trim within the residual limit (see Results).

## Results

The TIA and the C_C array are drawn (layout/), and every bench that holds them simulates their extracted netlists. The other blocks are xschem schematics with estimated wire loads in the SPICE levels above them. The figures come from these runs, each named in the last column:

- *decks*: `signoff sim signoff/baker_bridge.toml` of the ten plain decks at the three corners on commit eac468f, with `--out build/signoff/readme`;
- *core*: `signoff run signoff/baker_bridge_core.toml` in `.ci/run` on a clean clone of commit eac468f (SIGNOFF PASS);
- *channel* and *decision*: `signoff sim` of those benches at the three corners on the circuits of commit 50130c8, with the tracking logic of commit eac468f (stage 2 then took its reset from RST, which differs from CRST only during reset and calibration);
- *calibration*: `signoff run signoff/baker_bridge.toml` in that `.ci/run`.

| Row | Limit | typ | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| bitstream tone tracks a 0 and -12 dBFS burst (channel_typ, channel) | at most 1 dB | 0.448 | 0.120 | 0.156 | extracted core | channel |
| bursts with C_S of 0.5 and 2.7 pF (channel_cs_ends) | at most 1 dB | 0.252, 0.023 | 0.577, 0.823 | 0.565, 0.475 | extracted core | channel |
| full scale at the 6 dB setting (channel_6db) | at most 1 dB | | 0.236 | | extracted core | channel |
| power, whole channel with references (power, typ only) | at most 1.5 mW | 1.048 | | | extracted core | channel |
| controller share of that power, kit-cell slice | | 0.245 | | | extracted core | channel |
| TIA noise at 5 MHz, C_C at code 63, .noise estimate (noise) | at most 2 pA/rtHz | 1.17 | 1.18 | 1.31 | extracted TIA | decks |
| TIA phase margin at cc_code 0 and 63 (tia_pm) | at least 55 deg | 83.2, 79.1 | 85.2, 82.8 | 79.4, 75.4 | extracted core | decks |
| core alone, phase margin at cc_code 0 and 63 (core_pm) | at least 55 deg | 76.7, 75.3 | 78.4, 78.8 | 74.0, 72.3 | extracted core | core |
| TIA phase margin in calibration mode at C_S = 0.5 pF (tia_cal_pm) | at least 55 deg | 96.1 | 97.9 | 94.8 | extracted TIA | decks |
| TIA input devices' saturation margin at VCM +/- 0.25 V (tia_input_range) | at least 50 mV | 93.6 | 52.1 | 53.9 | schematic TIA | decks |
| stage-2 gain at 5 MHz for 6, 12, 18 and 24 dB | within 1 dB | 6.00, 12.00, 17.97, 24.01 | 6.14, 12.15, 18.06, 23.96 | 6.01, 12.03, 18.05, 24.12 | schematic | decks |
| stage-2 phase margin, worst gain (stage2_pm) | at least 55 deg | 75.2 | 61.2 | 75.9 | schematic | decks |
| bias settled within 5 % after 1 and 100 us ramps (bias_start) | at most 2 us | -0.12, -10.3 | -0.11, -8.4 | -0.14, -12.2 | schematic | decks |
| VP from VCM before RST_N is released (startup_vp) | at most 10 mV | 0.36 | 4.45 | 0.01 | extracted core | decks |
| worst threshold error (quantizer_thresholds) | at most 10 mV | 5.0 | 5.3 | 7.2 | schematic | decks |
| decision for 1 mV (quantizer_decision) | at most 1300 ps | 492 | 1028 | 372 | schematic | decks |
| quantizer supply current (quantizer_current) | at most 80 uA | 63.9 | 54.8 | 77.8 | schematic | decks |
| wrong reads for 2 mV about the held V2 (quantizer_cal_read) | 0 | 2 | 2 | 2 | schematic | decks |
| clocks registered late in a 40-clock burst (decision_late) | 0 | 0 | not finished | 0 | extracted core | decision |
| worst register margin over those clocks (decision_margin) | above 0 | 0.54 ns | not finished | 0.66 ns | extracted core | decision |
| bridge residual after trim at 0.5, 1.6 and 2.7 pF (residual) | at most 75 fF | 18.7, 7.8, -46.6 | not measured | 51.9, 28.5, 3.8 | extracted core | calibration |
| residual before trim, starting code 32 (printed only) | | -1237, -138, 973 fF | not measured | -1064, 29, 1135 fF | extracted core | calibration |
| calibration done after RST_N (cal_time) | at most 1000 ns | 925 | not measured | 925 | extracted core | calibration |

The comparator's offset sigma is 58.5 mV over 16 mismatch samples at typ against the project row's 5 mV (bench comparator_offset, `signoff sim` at typ). At slow_cold the calibration runs did not finish within their 40 minutes in that CI run, and the mismatch samples at typ gave 57.3, -3.0, 59.0 and 59.4 fF for the first four. A negative residual is the light-ELEM side that the loop tolerates least, so the residual rows stay open. signoff/pending lists every row and part not met or not built, with the reason.

In a mismatch sample every MOS and MIM capacitor of the channel carries the kit's mismatch, so the C_C units, the comparators, the TIA and stage 2 all do (checked on the instance parameters of two seeds in the calibration deck).

### SNDR on transistors

`make sndr-record` runs the whole channel at typ with one coherent tone at 5.078 MHz for 1024 clocks after 250 ns, and prints the SNDR in 3.125 to 6.875 MHz with a four-term Blackman-Harris window. One record of each level was run by hand with the same deck, at typ on the circuits of commit 51a4f1b (the quantizer and stage 2 of the commit before 50130c8, the schematic TIA), on 20 December:

| Level | SNDR | Clocks at a rail |
|---|---|---|
| 0 dBFS (28 mV at V_IN) | 47.75 dB | 16.1 % |
| -6 dBFS | 41.16 dB | 0 % |

The first landing's records gave 34.9 dB at 0 dBFS. The record through the make target on the final circuits was not finished.

### Run time

ngspice evaluates each SG13G2 transistor in about 12 us per Newton iteration. The long runs take the controller as an Icarus d_cosim of its synthesised netlist behind kit-cell delay cells, receivers and output drivers, with trapezoidal steps. Run alone, the 1024-clock record at typ (5.37 us) took 33 core-minutes, which is 6.2 core-minutes per simulated microsecond. The channel bench printed 14 to 19 core-minutes per microsecond (`core_minutes_per_us`) in runs that shared the machine with twice as many processes as cores. The `.ci/run` of commit eac468f on a clean clone had not finished after 78 minutes of wall time, while other runs shared the machine until about 11:30; its calibration bench alone ran 17 whole-channel runs.

## Use

`make test` builds everything from source (schematics, controller, layout), runs the measurement tests and then both sign-off configurations. `make layout` draws the TIA and the C_C array into build/layout and their picture into doc/core_layout.png. `make sim` runs the whole channel at the typical corner, prints its figures and plots the tracking state to doc/channel_typ.png. `make sndr-record` runs a long single-tone record at typ at 0 and -6 dBFS and prints its SNDR (`CYCLES=2048` for a longer record).

The sign-off command `signoff` is a required tool, installed on the build machine; only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that everything that fails is on signoff/pending, which lists every row and part not met or not built yet.

Other tools: ngspice 45 with the kit's OSDI models and XSPICE d_cosim, Icarus Verilog, OpenSTA (`sta`), xschem, Yosys with read_slang, Magic and KLayout with its Python module, and Python 3 with the packages of requirements.txt. The kit is found under `$PDK_ROOT` (default /opt/pdk).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as schematics and symbols |
| netlist | SPICE levels above the leaves (bridge, quantizer, channel top) |
| layout | Magic Tcl scripts that draw the TIA and the C_C array |
| rtl | the controller in SystemVerilog and its synthesis script |
| benches | ngspice decks and command benches, and the BVD element model |
| scripts | measurements, netlist conversion, the controller's event model and plotting |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | design review, design notes and plots |
| tests | tests of the measurement code with their inputs in tests/cases, and planted faults in tests/faults |
