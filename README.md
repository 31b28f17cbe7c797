# Baker-Bridge

Baker-Bridge is one receive channel of an ultrasonic inspection chip whose 5 MHz PZT matrix array is built on the die. Each element is digitised by its own continuous-time band-pass delta-sigma modulator, and the element's Butterworth-Van Dyke resonance is the loop filter. The feedback DAC drives the element through a capacitive bridge, in which a 64-unit capacitor C_C cancels the element's shunt capacitance C_S, so that the TIA sees the motional current alone. The channel is built on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd and rhigh) for 1.08 to 1.32 V, -40 to 105 C and a 200 MHz clock. Its target is 44 dB SNDR in 3.125 to 6.875 MHz.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 5f6d157 with an empty HOME, which ran both configurations in 3892 s of wall time on 8 cores. The core configuration (the drawn TIA and C_C array, DRC, LVS and the extracted core's loop) ended in SIGNOFF PASS. The models configuration ended in SIGNOFF OPEN, with every failing row on signoff/pending, and its three planted faults were caught. Of the 22 binding rows of the specification, 17 are met at every corner. The table, written by `scripts/datasheet.py --summary` from that run's values, gives each row's figure nearest its limit over the corners, variants and samples. doc/datasheet.rst gives every figure at each corner with its source.

| Row | Limit | Worst | Where | Met |
|---|---|---|---|---|
| sndr | at least 44 dB | 39.44 | fast_hot gain_code=3 | no |
| sndr_mismatch | at least 44 dB | 40.04 | typ gain_code=3 sample 8 | no |
| noise | at most 2 pA/rtHz | 1.51 | fast_hot | yes |
| residual | at most 75 fF | 92 | slow_cold cs_pf=2.7 | no |
| residual_mismatch | at most 75 fF | 35.3 | typ cs_pf=1.6 sample 1 | yes |
| cal_time | at most 1000 ns | 925.4 | slow_cold cs_pf=0.5 | yes |
| tia_pm | at least 55 deg | 77.47 | fast_hot cc_code=63 | yes |
| stage2_gain_6db | at least 5 dB, at most 7 dB | 6.135 | slow_cold gain_code=0 | yes |
| stage2_gain_12db | at least 11 dB, at most 13 dB | 12.13 | slow_cold gain_code=1 | yes |
| stage2_gain_18db | at least 17 dB, at most 19 dB | 17.93 | typ gain_code=2 | yes |
| stage2_gain_24db | at least 23 dB, at most 25 dB | 24.12 | fast_hot gain_code=3 | yes |
| stage2_pm | at least 55 deg | 66.54 | slow_cold gain_code=0 | yes |
| bias_start | at most 2 us | -0.1083 | slow_cold ramp_us=1 | yes |
| power | at most 1.5 mW | 1.07 | typ | yes |
| channel_typ | at most 1 dB | 0.138 | typ | yes |
| channel | at most 1 dB | 0.881 | slow_cold | yes |
| agreement | at most 1 dB | 1.162 | slow_cold | no |
| ctrl_bench | at most 0 | 0 | typ | yes |
| ctrl_reset | at most 0 | 0 | typ | yes |
| ctrl_setup | at least 0 ns | -1.18 | typ | no |
| ctrl_hold | at least 0 ns | 0.12 | typ | yes |
| ctrl_route | at most 0 | 0 | typ | yes |
| channel_cs_ends | at most 1 | 1.05 | fast_hot cs_pf=0.5 | no |
| channel_6db | at most 1 | 0.009 | slow_cold gain_code=0 | yes |
| decision_late | at most 0 | 0 | typ | yes |
| decision_margin | at least 0.001 ns | 0.5679 | slow_cold | yes |
| stage2_reset | at most 5 mV | 0.5099 | slow_cold gain_code=3 | yes |
| sndr_quiet | at least 44 dB | 45.64 | slow_cold gain_code=3 | yes |
| startup_vp | at most 10 mV | 4.064 | slow_cold | yes |
| tia_cal_pm | at least 55 deg | 99.71 | fast_hot | yes |
| tia_input_range | at least 50 mV | 52.37 | slow_cold | yes |
| quantizer_thresholds | at most 10 mV | 7.831 | slow_cold | yes |
| quantizer_decision | at most 1300 ps | 988.8 | slow_cold | yes |
| quantizer_current | at most 80 uA | 78.14 | fast_hot | yes |
| comparator_offset | at most 5 mV | 3.805 | typ, sigma of 16 samples | yes |
| quantizer_cal_read | at most 0 | 0 | typ | yes |
| step_sign_first | at least 5 mV | -1.26 | slow_cold | no |
| step_sign_late | at least 5 mV | 110.3 | slow_cold | yes |
| kd_spread | at most 20 % | 12.58 | slow_cold | yes |
| core_pm | at least 55 deg | 74.8 | fast_hot cc_code=63 | yes |
| cc_dnl | at most 0.3 LSB | 0.206 | fast_hot | yes |

The channel rows (channel_typ, channel, channel_cs_ends and channel_6db) compare the 5 MHz tone of a full-scale burst with four times that of the quarter-scale burst that follows it, not with V_IN.

The five binding rows not met are sndr and sndr_mismatch (the model is bound by the TIA's noise), residual (92.0 fF at slow_cold with 2.7 pF), agreement (1.162 dB at slow_cold) and ctrl_setup (the register clock is late on the kit's slow Liberty). The project rows channel_cs_ends and step_sign_first also miss. residual, channel_cs_ends and step_sign_first are rows that three recorded attempts leave short (design notes), and signoff/pending gives the reason for each.

The TIA and the C_C array are drawn (layout/), and every bench that holds them simulates their extracted netlists. The other blocks are xschem schematics with estimated wire loads in the SPICE levels above them. In a mismatch sample every MOS and MIM capacitor of the channel carries the kit's mismatch, so the C_C units, the comparators, the TIA and stage 2 all do.

## Design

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

With CAL_EN high the controller trims C_C after RST_N is released. Every C_C unit is connected while the clamp holds VP, then the search starts at code 32 and runs six trials, most significant bit first. In each trial the TIA is a charge amplifier with a copy of C_F on VP, stage 2 is reset, the quantizer holds the resting V2 on its threshold plates, and the DAC pulses three levels up for four clocks. A fall of V2 keeps the bit, so the trim lands on the heavy-ELEM side. C_F keeps its 0.13 pF during the search, because a larger C_F in calibration trimmed further from the balance (design notes). The search needs a settled channel at the release. VCM, VREFP, VREFN, VQP, VQN and the static inputs must rise with VDDA and VDDD, never ahead of them, and RST_N must be held low for at least 2.4 us after the supplies are within range, and as long at every later reset, as the calibration bench does. Otherwise the search at slow_cold trims far from the balance, and CAL_DONE still rises on time.

## Model and SNDR

model/bb_model.sv is a real-number model of the channel in SystemVerilog, run in Verilator. Between clock edges it integrates the BVD element with its source, VP stepping to each DAC level and relaxing to VCM through its bias path, the bridge residual as a current into ELEM, the TIA as its measured follow of VP and transimpedance (each fitted with two to four poles), and stage 2 with two poles, its gain at 5 MHz and its measured swing. At each edge it applies the comparators' thresholds as the capacitor DACs put them, the decision time and its regeneration, the register clock and the DAC's delay and settling, and it runs the controller's own RTL. Seeded noise sources take the TIA's and stage 2's densities from .noise and R_m's from its resistance. The model bench (benches/model.py) takes every parameter from block simulations at its corner through the sign-off's header and netlist, then runs 65536-clock records.

| Figure (model bench, clean-clone run of 5f6d157) | typ | slow_cold | fast_hot |
|---|---|---|---|
| SNDR at 0 dBFS, 1.6 pF (sndr) | 40.70 dB | 40.01 dB | 39.44 dB |
| the same, device noise off (sndr_quiet) | 47.54 dB | 45.64 dB | 47.48 dB |
| SNDR at -3 and -6 dBFS | 37.28, 33.06 dB | 36.90, 31.55 dB | 36.30, 32.05 dB |
| SNDR with 0.5 and 2.7 pF, each at its trimmed code (`make model-elements`) | 41.06, 38.57 dB | 40.19, 34.72 dB | 39.37, 38.33 dB |
| SNDR at the 6 dB setting | 47.46 dB | 44.68 dB | 47.79 dB |
| clocks at a rail at 0 dBFS | 14 % | 22 % | 16 % |

The row with elements of 0.5 and 2.7 pF gives what the model bench printed in the clean-clone run of 270da9a. CI no longer runs it, and `make model-elements` at typ on 5f6d157 printed the same. The eight mismatch samples at typ give 40.04 to 40.86 dB (sndr_mismatch). The SNDR rows miss by about 4 dB, and the model shows why. With its device noise off the loop reaches 45.6 to 47.5 dB, and the SNDR falls by 3 to 4 dB for each 3 dB less input, so noise and not overload sets it. The TIA's input-referred noise at the nominal element is 1.13 to 1.24 pA/rtHz against the plan's 0.5, and 93 % of it is the OTA's 7.8 nV/rtHz turned into current by the 4.4 pF at ELEM (design notes). A larger full scale would take VP beyond the TIA's input range at the 6 dB setting, so the TIA's input stage has to be reworked.

The agreement bench (benches/agreement.py) runs the whole channel on transistors and the model for the same 250 clocks with the same full-scale tone at each corner and compares their 5 MHz tones. It gives 0.307 dB at typ, 0.569 dB at fast_hot and 1.162 dB at slow_cold against 1 dB. At slow_cold the transistors' state sits at 0 on 43 % of the clocks and never reaches 7, while the model's spans the whole range. The channel bench shows the same shift of the loop's centre at the corners (design notes).

`make noise-compare` runs a 2048-clock transistor record at typ and the model with its device noise off over the same clocks, and prints both in-band noise levels and both SNDRs. In this round its record stopped at 6.2 us with a time step too small at trtol 7, and the same deck was run again by hand at trtol 1 (159 minutes), which is what the benches now do by themselves. The comparison on that record, by the agreement bench at typ with the record's folder given (as the target runs it), gave the following, with in-band noise in dB of a squared DAC level:

| Over the same 2048 clocks at typ, 0 dBFS | In-band noise | SNDR |
|---|---|---|
| whole channel on transistors (no device noise in a transient) | -40.30 dB | 46.84 dB |
| model, device noise off | -37.35 dB | 44.09 dB |
| model, device noise on | -34.51 dB | 41.28 dB |

The model's noise-free floor lies 2.95 dB above the transistors', so on this record the model is the more pessimistic of the two, not the kinder. Its 65536-clock record gives 47.54 dB without device noise, so the short records scatter by some 3 dB. Adding the device noise to the transistors' own floor by hand still leaves them below 44 dB.

## SNDR on transistors

`make sndr-record` runs the whole channel at typ with one coherent tone at 5.078 MHz for 1024 clocks after 250 ns, and prints the SNDR in 3.125 to 6.875 MHz with a four-term Blackman-Harris window. It was run on a clean clone of commit 67578f2, with the configuration's patience raised to 2 by hand as the target now does. It has not been run on the scaled C_FB arms, the shorter input logic or the full scale set from the DAC level, which came later:

| Level | SNDR | Clocks at a rail |
|---|---|---|
| 0 dBFS (28 mV at V_IN) | 44.57 dB | 17.0 % |
| -6 dBFS | 39.80 dB | 0 % |

The same deck, run by hand on the circuits of commit 51a4f1b (the quantizer and stage 2 of the commit before 50130c8, and the schematic TIA), gave 47.75 dB at 0 dBFS and 41.16 dB at -6 dBFS. The first landing's records gave 34.9 dB at 0 dBFS.

## Run time

ngspice evaluates each SG13G2 transistor in about 12 us per Newton iteration. The long runs take the controller as an Icarus d_cosim of its synthesised netlist behind kit-cell delay cells, receivers and output drivers, with trapezoidal steps. ngspice cuts its truncation tolerance trtol from 7 to 1 wherever XSPICE devices are present, and the channel, calibration and agreement runs set it back to 7, which took 0.43 of the time on a channel slice. The long transients factor their matrix with KLU, which took 0.9 of the time of the default solver on a 150 ns channel slice, and merge breakpoints closer than 1 ps (design notes). In the `.ci/run` above the channel bench printed 4.3 to 5.1 core-minutes per simulated microsecond with all cores busy. A clean-clone run of commit 5c01bff, whose circuits are the same, printed 11.4 to 13.4 without KLU on the same kind of machine a day earlier, so the machine's own speed moves the run time by more than two to one. One channel run (slow_cold, 2.7 pF) stopped with a time step too small at trtol 7, 1.41 us in, and was run again at trtol 1, as the benches do, and printed 7.9. A channel run took 11 to 13 minutes (26 with that rerun), a calibration run 5 to 15, an agreement run 9 to 10, a model run 3 to 4 and a decision run 7 to 8. The run took 3892 s of wall time against the aim of 60 minutes, 3419 s of it in the models configuration's spec check and 454 s in its faults.

## Use

`make test` builds everything from source (schematics, controller, layout), runs the tests of the measurement code and the model's fits, then both sign-off configurations. `make layout` draws the TIA and the C_C array into build/layout and their picture into doc/core_layout.png.

| Target | What it does |
|---|---|
| `make sim` | runs the model at typ from model/parameters_typ.txt, prints its SNDR and draws its spectrum to doc/model_spectrum_typ.png, in under a minute |
| `make model-parameters` | runs the model bench at typ and writes its parameters to model/parameters_typ.txt |
| `make model-elements` | runs the model bench at every corner with MODEL_ELEMENTS set, which adds its SNDR with elements of 0.5 and 2.7 pF, each at its own trimmed code |
| `make channel-sim` | runs the whole channel on transistors at typ and draws its tracking state to doc/channel_typ.png |
| `make sndr-record` | a long single-tone transistor record at typ at 0 and -6 dBFS with its SNDR (`CYCLES=2048` for a longer one) |
| `make noise-compare` | a 2048-clock transistor record at typ against the model with its device noise off, both in-band noise levels and both SNDRs |
| `make ctrl-flow` | the controller through the kit's stock OpenROAD flow, as the ctrl_flow bench runs it |

The sign-off command `signoff` is a required tool, installed on the build machine; only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that everything that fails is on signoff/pending, which lists every row and part not met or not built yet. `signoff run signoff/baker_bridge_core.toml --release` ended in SIGNOFF PASS in the work tree, whose core files are those of 270da9a. On the models configuration `--release` starts every bench again, which takes as long as the run above, and it was stopped after its first checks; with the rows on signoff/pending open it cannot pass.

Other tools: ngspice 45 with the kit's OSDI models and XSPICE d_cosim, Icarus Verilog, Verilator, OpenROAD with its stock flow in `$FLOW_HOME` (default /opt/orfs/flow), OpenSTA (`sta`), xschem, Yosys with read_slang, Magic and KLayout with its Python module, and Python 3 with the packages of requirements.txt. The kit is found under `$PDK_ROOT` (default /opt/pdk).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as schematics and symbols |
| netlist | SPICE levels above the leaves (bridge, quantizer, channel top) |
| layout | Magic Tcl scripts that draw the TIA and the C_C array |
| rtl | the controller in SystemVerilog and its synthesis script |
| model | the real-number model of the channel, its runner, plots and the parameters that `make sim` reads |
| flow | the controller's configuration and constraints for the stock OpenROAD flow |
| benches | ngspice decks and command benches, and the BVD element model |
| scripts | measurements, netlist conversion, the controller's event model and plotting |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review, design notes and plots |
| tests | tests of the measurement code, the deck runner and the model's fits with their inputs in tests/cases, and planted faults in tests/faults |
