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

The tracking quantizer compares V2 with two thresholds that follow the 3-bit state y, and the controller steps y by at most one level a clock. It registers each decision on CLK delayed by five kit delay cells, 2.14 to 2.18 ns at slow_cold, so UP and DN are the steps that the DAC received. A higher y raises VP, and stage 2 is the loop's one inversion. The constant-gm bias bb_bias feeds the TIA and stage 2.

With CAL_EN high the controller trims C_C after RST_N is released. Every C_C unit is connected while the clamp holds VP, then the search starts at code 32 and runs six trials, most significant bit first. In each trial the TIA is a charge amplifier with a copy of C_F on VP, stage 2 is reset, the quantizer holds the resting V2 on its threshold plates, and the DAC pulses three levels up for four clocks. A fall of V2 keeps the bit, so the trim lands on the heavy-ELEM side. C_F is not raised during the search, so the TIA's calibration loop is slower than the plan's (see Results).

## Results

The TIA and the C_C array are drawn (layout/), and every bench that holds them simulates their extracted netlists. The other blocks are xschem schematics with estimated wire loads in the SPICE levels above them. Every figure below comes from one run, `.ci/run` on a clean clone of commit 67578f2 with an empty HOME (both configurations, 82 minutes of wall time). The core configuration ended in SIGNOFF PASS. The models configuration ended in SIGNOFF FAIL only because signoff/pending did not yet list the rows that this run found missed and still listed cal_time, which it found met, and the list was brought up to date from this run afterwards.

| Row | Limit | typ | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| bitstream tone tracks a 0 and -12 dBFS burst (channel_typ, channel) | at most 1 dB | 0.065 | 0.241 | 1.025 | extracted core |
| bursts with C_S of 0.5 and 2.7 pF (channel_cs_ends) | at most 1 dB | 0.219, 0.642 | 0.432, 1.335 | 1.448, 0.458 | extracted core |
| full scale at the 6 dB setting (channel_6db) | at most 1 dB | | 0.047 | | extracted core |
| power, whole channel with references (power, typ only) | at most 1.5 mW | 1.066 | | | extracted core |
| TIA noise at 5 MHz, C_C at code 63, .noise estimate (noise) | at most 2 pA/rtHz | 1.177 | 1.187 | 1.296 | extracted TIA |
| TIA phase margin at cc_code 0 and 63 (tia_pm) | at least 55 deg | 85.9, 81.5 | 87.5, 85.2 | 82.3, 78.0 | extracted core |
| core alone, phase margin at cc_code 0 and 63 (core_pm) | at least 55 deg | 79.1, 77.7 | 80.5, 81.2 | 76.8, 74.8 | extracted core |
| TIA phase margin in calibration mode at C_S = 0.5 pF (tia_cal_pm) | at least 55 deg | 98.8 | 100.2 | 97.6 | extracted TIA |
| TIA input devices' saturation margin at VCM +/- 0.25 V (tia_input_range) | at least 50 mV | 91.9 | 52.4 | 53.3 | schematic TIA |
| stage-2 gain at 5 MHz for 6, 12, 18 and 24 dB | within 1 dB | 5.99, 11.99, 17.93, 24.02 | 6.14, 12.13, 17.99, 23.97 | 6.01, 12.02, 18.03, 24.12 | schematic |
| stage-2 phase margin, worst gain (stage2_pm) | at least 55 deg | 80.3 | 66.5 | 80.4 | schematic |
| V2 from VCM at the end of reset, 6 and 24 dB (stage2_reset) | at most 5 mV | 0.35 | 0.51 | 0.11 | schematic |
| bias settled within 5 % after 1 and 100 us ramps (bias_start) | at most 2 us | -0.12, -10.3 | -0.11, -8.4 | -0.14, -12.2 | schematic |
| VP from VCM before RST_N is released (startup_vp) | at most 10 mV | 0.36 | 4.47 | 0.02 | extracted core |
| worst threshold error (quantizer_thresholds) | at most 10 mV | 5.9 | 7.8 | 6.7 | schematic |
| decision for 1 mV (quantizer_decision) | at most 1300 ps | 579 | 989 | 411 | schematic |
| quantizer supply current (quantizer_current) | at most 80 uA | 63.9 | 53.1 | 78.1 | schematic |
| comparator offset sigma, 16 samples (comparator_offset) | at most 5 mV | 3.8 | | | schematic |
| wrong reads for 2 mV about the held V2 (quantizer_cal_read) | 0 | 0 | 0 | 0 | schematic |
| V2 at the next edge after a one-level step (step_sign_first) | at least 5 mV | 9.67 | -2.40 | 9.35 | extracted core |
| clocks registered late in a 40-clock burst (decision_late) | 0 | 0 | 0 | 0 | extracted core |
| worst register margin over those clocks (decision_margin) | above 0 | 0.54 ns | -0.017 ns | 0.65 ns | extracted core |
| bridge residual after trim at 0.5, 1.6 and 2.7 pF (residual) | at most 75 fF | 5.2, 28.2, 28.9 | 8.4, 18.7, 85.9 | 28.7, 1.2, 59.8 | extracted core |
| residual before trim, starting code 32 (printed only) | | -1262, -166, 943 fF | -1441, -342, 777 fF | -1088, 1, 1104 fF | extracted core |
| calibration done after RST_N (cal_time) | at most 1000 ns | 925 | 925 | 925 | extracted core |

The calibration bench prints the residual's size for the row and its side beside it. Of the nine trims, those at typ with 0.5 and 2.7 pF and at slow_cold with 1.6 and 2.7 pF landed on the light-ELEM side. Seven of the eight mismatch samples at typ with 1.6 pF gave 20.0 to 36.1 fF. In sample 5 the last of the AC points that locate the balance did not return within the bench's hour, so residual_mismatch had no figure from this run. Sample 5 run again alone on the same commit (`signoff sim` of the calibration bench at typ with 1.6 pF and five samples, of which only the fifth was let finish) gave 1.1 fF. Since commit 086aea3 each AC point runs in an ngspice of its own, which gave the same balance codes and residuals for the nominal run and sample 5 through `signoff sim`. That commit has not been through `.ci/run`. signoff/pending lists every row and part not met or not built, with the reason.

The channel bursts at fast_hot, at fast_hot with 0.5 pF and at slow_cold with 2.7 pF missed their 1 dB after this round's changes to the comparator, the TIA, stage 2 and the register clock, where the earlier circuits gave 0.16, 0.57 and 0.82 dB. With the four-cell register clock and the other changes kept, `signoff sim` of the channel bench gave 1.466 dB at fast_hot with 0.5 pF and 2.146 dB at slow_cold with 2.7 pF, so the fifth delay cell is not the cause. Which of the other changes costs the tracking is not isolated yet.

In a mismatch sample every MOS and MIM capacitor of the channel carries the kit's mismatch, so the C_C units, the comparators, the TIA and stage 2 all do (checked on the instance parameters of two seeds in the calibration deck).

### SNDR on transistors

`make sndr-record` runs the whole channel at typ with one coherent tone at 5.078 MHz for 1024 clocks after 250 ns, and prints the SNDR in 3.125 to 6.875 MHz with a four-term Blackman-Harris window. It was run on a clean clone of commit 67578f2, with the configuration's patience raised to 2 by hand as the target now does:

| Level | SNDR | Clocks at a rail |
|---|---|---|
| 0 dBFS (28 mV at V_IN) | 44.57 dB | 17.0 % |
| -6 dBFS | 39.80 dB | 0 % |

The same deck, run by hand on the circuits of commit 51a4f1b (the quantizer and stage 2 of the commit before 50130c8, and the schematic TIA), gave 47.75 dB at 0 dBFS and 41.16 dB at -6 dBFS. The first landing's records gave 34.9 dB at 0 dBFS.

### Run time

ngspice evaluates each SG13G2 transistor in about 12 us per Newton iteration. The long runs take the controller as an Icarus d_cosim of its synthesised netlist behind kit-cell delay cells, receivers and output drivers, with trapezoidal steps. Run alone, the 1024-clock record at typ (5.37 us) took 33 core-minutes, which is 6.2 core-minutes per simulated microsecond. In the `.ci/run` above, with all eight cores busy, the channel bench printed 10.5 to 12.4 core-minutes per microsecond (`core_minutes_per_us`). That run took 82 minutes of wall time, against the aim of 60, while record and scratch runs shared the machine with it for most of that time. Its calibration bench runs 17 whole-channel searches and its channel bench 10 burst runs.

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
