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

The tracking quantizer compares V2 with two thresholds that follow the 3-bit state y, and the controller steps y by at most one level a clock. It registers each decision on CLK delayed by five kit delay cells, 2.14 to 2.18 ns at slow_cold, so UP and DN are the steps that the DAC received. A higher y raises VP, and stage 2 is the loop's one inversion. The C_FB parts of both DAC arms follow the three upper bits of the C_C code, so the DAC level at VP stays within 13 % over elements of 0.5 to 2.7 pF. The constant-gm bias bb_bias feeds the TIA and stage 2.

With CAL_EN high the controller trims C_C after RST_N is released. Every C_C unit is connected while the clamp holds VP, then the search starts at code 32 and runs six trials, most significant bit first. In each trial the TIA is a charge amplifier with a copy of C_F on VP, stage 2 is reset, the quantizer holds the resting V2 on its threshold plates, and the DAC pulses three levels up for four clocks. A fall of V2 keeps the bit, so the trim lands on the heavy-ELEM side. C_F keeps its 0.13 pF during the search, because a larger C_F in calibration trimmed further from the balance (design notes).

## Results

The TIA and the C_C array are drawn (layout/), and every bench that holds them simulates their extracted netlists. The other blocks are xschem schematics with estimated wire loads in the SPICE levels above them. Unless a row says otherwise, every figure below comes from one run, `.ci/run` on a clean clone of commit 1541187 with an empty HOME (both configurations, 108 minutes of wall time). The core configuration ended in SIGNOFF PASS. The models configuration ended in SIGNOFF FAIL on step_sign_late and startup_vp, whose decks the two commits after it mend. The step deck gave the bridge its C_C code from the event-model controller, which holds it at 0 through the operating point, so both step rows failed at every corner (mended in c128cbe, see the design notes). The startup deck stopped at slow_cold with a time step too small on VCM (commit f2c1582 halves its step limit). The step and startup figures below come from `signoff sim` of those benches at each corner on the mended decks, and the clean-clone run of those commits has not been made.

| Row | Limit | typ | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| bitstream tone tracks a 0 and -12 dBFS burst (channel_typ, channel) | at most 1 dB | 0.006 | 0.789 | 0.750 | extracted core |
| bursts with C_S of 0.5 and 2.7 pF (channel_cs_ends) | at most 1 dB | 0.449, 0.237 | 0.356, 0.362 | 1.052, 0.736 | extracted core |
| full scale at the 6 dB setting (channel_6db) | at most 1 dB | | 0.117 | | extracted core |
| DAC level spread over 0.5 to 2.7 pF at the balance codes (kd_spread) | at most 20 % | 10.5 | 12.6 | 12.0 | extracted core |
| power, whole channel with references (power, typ only) | at most 1.5 mW | 1.072 | | | extracted core |
| TIA noise at 5 MHz, C_C at code 63, .noise estimate (noise) | at most 2 pA/rtHz | 1.392 | 1.436 | 1.510 | extracted TIA |
| TIA phase margin at cc_code 0 and 63 (tia_pm) | at least 55 deg | 84.2, 81.0 | 88.5, 83.5 | 80.2, 77.5 | extracted core |
| core alone, phase margin at cc_code 0 and 63 (core_pm) | at least 55 deg | 79.1, 77.7 | 80.5, 81.2 | 76.8, 74.8 | extracted core |
| TIA phase margin in calibration mode at C_S = 0.5 pF (tia_cal_pm) | at least 55 deg | 100.7 | 104.1 | 99.7 | extracted TIA |
| TIA input devices' saturation margin at VCM +/- 0.25 V (tia_input_range) | at least 50 mV | 91.9 | 52.4 | 53.3 | schematic TIA |
| stage-2 gain at 5 MHz for 6, 12, 18 and 24 dB | within 1 dB | 5.99, 11.99, 17.93, 24.02 | 6.14, 12.13, 17.99, 23.97 | 6.00, 12.02, 18.03, 24.12 | schematic |
| stage-2 phase margin, worst gain (stage2_pm) | at least 55 deg | 80.3 | 66.5 | 80.4 | schematic |
| V2 from VCM at the end of reset, 6 and 24 dB (stage2_reset) | at most 5 mV | 0.35 | 0.51 | 0.11 | schematic |
| bias settled within 5 % after 1 and 100 us ramps (bias_start) | at most 2 us | -0.12, -10.3 | -0.11, -8.4 | -0.14, -12.2 | schematic |
| VP from VCM before RST_N is released (startup_vp) | at most 10 mV | 0.36 | 4.06 | 0.02 | extracted core |
| worst threshold error (quantizer_thresholds) | at most 10 mV | 5.9 | 7.8 | 6.7 | schematic |
| decision for 1 mV (quantizer_decision) | at most 1300 ps | 579 | 989 | 411 | schematic |
| quantizer supply current (quantizer_current) | at most 80 uA | 63.9 | 53.1 | 78.1 | schematic |
| comparator offset sigma, 16 samples (comparator_offset) | at most 5 mV | 3.8 | | | schematic |
| wrong reads for 2 mV about the held V2 (quantizer_cal_read) | 0 | 0 | 0 | 0 | schematic |
| V2 at the next edge after a one-level step (step_sign_first) | at least 5 mV | 9.44 | -1.26 | 9.92 | extracted core |
| V2 30 ns after that step (step_sign_late) | at least 5 mV | 133.7 | 110.3 | 129.1 | extracted core |
| clocks registered late in a 40-clock burst (decision_late) | 0 | 0 | 0 | 0 | extracted core |
| worst register margin over those clocks (decision_margin) | above 0 | 0.762 ns | 0.565 ns | 0.758 ns | extracted core |
| bridge residual after trim at 0.5, 1.6 and 2.7 pF (residual) | at most 75 fF | 9.0, 24.2, 32.8 | 1.4, 25.8, 92.9 | 69.5, 1.4, 29.9 | extracted core |
| residual before trim, starting code 32 (printed only) | | -1271, -170, 941 fF | -1455, -350, 771 fF | -1095, -1, 1105 fF | extracted core |
| calibration done after RST_N (cal_time) | at most 1000 ns | 925 | 925 | 925 | extracted core |

The channel bursts start at full scale, 3.5 DAC levels at V_IN, with the level that the balance search's AC points give at the trimmed code (24.1 to 28.4 mV over the corners and elements), and each burst lasts 1.2 us. The TIA's noise rose from 1.18 to 1.30 pA/rtHz to the figures above with the scaled C_FB arms, since at code 63 every C_FB part sits on ELEM. The calibration bench prints the residual's size for the row and its side beside it. Of the nine trims, those at 0.5 pF at slow_cold and fast_hot and at 1.6 pF at fast_hot landed on the heavy-ELEM side, and the others on the light side. The eight mismatch samples at typ with 1.6 pF gave 0.1 to 27.5 fF (residual_mismatch). signoff/pending lists every row and part not met or not built, with the reason, among them the three rows that three recorded attempts leave short (residual, step_sign_first and channel_cs_ends, see the design notes).

In a mismatch sample every MOS and MIM capacitor of the channel carries the kit's mismatch, so the C_C units, the comparators, the TIA and stage 2 all do (checked on the instance parameters of two seeds in the calibration deck).

### SNDR on transistors

`make sndr-record` runs the whole channel at typ with one coherent tone at 5.078 MHz for 1024 clocks after 250 ns, and prints the SNDR in 3.125 to 6.875 MHz with a four-term Blackman-Harris window. It was run on a clean clone of commit 67578f2, with the configuration's patience raised to 2 by hand as the target now does. It has not been run on the scaled C_FB arms, the shorter input logic or the full scale set from the DAC level, which came later:

| Level | SNDR | Clocks at a rail |
|---|---|---|
| 0 dBFS (28 mV at V_IN) | 44.57 dB | 17.0 % |
| -6 dBFS | 39.80 dB | 0 % |

The same deck, run by hand on the circuits of commit 51a4f1b (the quantizer and stage 2 of the commit before 50130c8, and the schematic TIA), gave 47.75 dB at 0 dBFS and 41.16 dB at -6 dBFS. The first landing's records gave 34.9 dB at 0 dBFS.

### Run time

ngspice evaluates each SG13G2 transistor in about 12 us per Newton iteration. The long runs take the controller as an Icarus d_cosim of its synthesised netlist behind kit-cell delay cells, receivers and output drivers, with trapezoidal steps. Run alone, the 1024-clock record at typ (5.37 us) took 33 core-minutes, which is 6.2 core-minutes per simulated microsecond. In the `.ci/run` above, with all eight cores busy, the channel bench printed 14.1 to 15.6 core-minutes per microsecond (`core_minutes_per_us`). That run took 108 minutes of wall time, against the aim of 60. Its calibration bench runs 17 whole-channel searches and its channel bench 10 burst runs of 2.45 us each, twice as long as before, and the channel runs, started after the searches, set the wall time.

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
