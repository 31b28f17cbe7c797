Design notes
============

Each entry records a design failure met while building the channel, its cause and the fix that was kept.

Bias and TIA
------------

Single-stage current-reuse output
   The first TIA took its output straight from the stacked NMOS and PMOS input pairs and reached 27 dB of open-loop gain, because the sg13_lv NMOS intrinsic gain is only 15 to 40 even at long channel. The output is now folded into PMOS cascodes, which gives 42 to 45 dB across the corners.

Cascode gate biased from the supply
   A cascode gate taken from a diode tied to VDDA left the cascode near triode at fast_hot, because the output sits at VCM and so follows half the supply. The cascode gate now comes from an NMOS follower of INP.

Wide-swing NMOS mirror
   A cascoded wide-swing NMOS mirror under the fold had no saturation window at typical. A plain 4/2 um mirror replaced it.

Top current sources at 1 um
   The 1 um long top sources of the fold lost saturation at ss, 1.08 V and 105 C. They are 0.5 um long now.

R_F and CAL switches too narrow
   A 4 um gate in series with R_F had 21 kohm at slow_cold (7 % of R_F), and 1 um calibration gates had about 100 kohm. They are 24 um and 16 um wide now.

Input stage out of range at the lowest gain
   With VP at VCM - 0.25 V the NMOS tail had 3 mV across it at ss, 1.08 V and -40 C, because the NMOS gates sat on VP. The NMOS gates are now AC-coupled through 2 pF and biased through 2 Mohm of rhigh about 0.25 V above VCM, and the PMOS pair alone closes the DC loop. The worst saturation margin is 52 mV at slow_cold. At ss and ff with 1.08 V and 105 C it is only 22 and 4 mV.

Leaking C_F copy
   Copy plates parked at VSS while CAL was low let the 16 um off switches pull 92 nA from VP at fast_hot, which moved VP by 92 mV on its 1 Mohm. The copy plates now float while CAL is low, and VP moves by 0.8 mV.

Slow tail mirror
   A 160 um by 1 um tail mirror gate slowed VT's follow of a VP step by a third. The mirror is 80 um by 0.5 um now.

Wrong-way dip of VT after a DAC step
   A one-level DAC step first moved VT the wrong way by up to 1.6 mV for about 5 ns, so V2 rose before it fell and step_sign_first failed at typ and fast_hot. The step moves both TIA inputs in common mode, and the current that this leaves in both cascodes reaches OUT at once through MC2 but through the diode mirror only after its pole. The follower that sets the cascode gate from INP and a slow tail replica made that current larger and longer, and the extracted load on the mirror made it worse (-1.6 mV against -0.45 mV on the schematic). Low-passing the tail replica made the dip deeper (-2.9 mV). The replica is now two fifths of the PMOS inputs, the mirror is 2.5 by 1 um, and a 200 kohm rhigh holds the follower's gate back by a few ns. VT now rises from the first nanosecond at every corner. A 3 by 1 um mirror made the balance operating point fail at slow_cold.

Step sign at slow_cold set outside the TIA
   At slow_cold VP moves 2.3 ns after the clock edge and first dips by 5 mV the wrong way through the DAC inverters. With VT forced to follow VP exactly, V2 still stands 4.7 mV above its start at the next edge, so the TIA alone cannot meet step_sign_first there. The figure depends on the DAC timing and feedthrough, stage 2's speed and the quantizer's falling-edge kick, which lifts V2 by about 25 mV at the falling edge, just as the DAC moves. Three attempts are recorded. The TIA that follows VP from the first nanosecond gave -2.40 mV. VT forced onto VP gave -4.66 mV. With the shorter input logic (see Controller) the register clock could lose its fifth delay cell, which moved the DAC to 2.29 ns after the edge and gave -1.91 mV, so the fifth cell was kept. Only 2.5 ns are left between the DAC step and the next edge there, and a DAC launched from the comparator latches rather than the register is the change left.

Calibration-mode crossover
   In calibration the TIA's loop gain is about Gm C_F/(w(C1 C2 + C_F(C1 + C2))), with Gm near 1.0 mS through the 13 uA cascodes, C2 near 2.3 pF at ELEM besides C_F (mostly C_FB- and C_S) and C1 near 0.5 pF at VT (mostly stage 2's input capacitor at 24 dB). That gives 11 to 14 MHz, against the 50 MHz that a read 18.5 ns after the pulse would like. A 0.6 pF C_F in calibration would give about 34 MHz, stage 2 at a low gain during the search about 31 MHz, and both about 53 MHz. The larger C_F was built and trimmed worse (see below).

C_F raised in calibration trimmed further to the light side
   With 0.47 pF switched in beside C_F while CAL is high, and a matched copy on VP, the calibration loop crossed over at 26 to 34 MHz instead of about 13 MHz. The search then trimmed 428 fF light at slow_cold with 2.7 pF and 134 fF light at typ with 1.6 pF, against 85.9 and 28.2 fF with C_F alone. The DAC step drags VT through C_F by 3.9 mV with 0.13 pF and 10 mV with 0.6 pF, and the part that has not decayed at the read grows with C_F faster, counted in fF, than the faster loop removes it. A single-trial deck of the TIA, stage 2 and bridge gave the same trend for switches of 16 to 128 um. Calibration keeps C_F at 0.13 pF.

Switch junctions of a calibration capacitor moved the balance
   With the switch of the added capacitor between OUT and the capacitor, its junctions loaded INN only in normal mode, while those of the copy's switch loaded VP only in calibration. That moved the search up to 3 codes towards heavy ELEM with 64 um switches, so wider switches only looked better. A switch across part of C_F belongs on the INN side, as the copy's sits on INP, so that both load alike in both modes.

Stage 2
-------

Diode-connected pseudo-resistor
   Gate tunnelling of a few pA on the summing node, across the 10^11 ohm of a diode pseudo-resistor, put OUT 0.21 V away from VCM. The DC path is now a PMOS and an NMOS in weak inversion in series, with gates set by replicas at VCM, about 60 Mohm at typical.

Idle feedback sections parked at VCM
   Idle sections tied to VCM sent signal current into VCM, which moved the 24 dB gain by 0.3 dB and doubled HD2 with a 1 kohm VCM source. Idle sections are now shorted to OUT.

Low output resistance at L = 0.5 um
   The mid-band gain at 24 dB was 0.35 dB low. The input pair went to L = 1 um and the second-stage PMOS to L = 0.5 um.

One fixed compensation capacitor
   A single Cc could not give both the phase margin at 6 dB and a 30 MHz pole at 24 dB. Cc is switched with the gain code.

Second-stage PMOS in triode
   At L = 0.3 um the output device entered triode at the top of the swing (HD2 near -37 dBc). It was widened to lower its saturation voltage.

Stage-2 loop probe
   The stage-2 loop was first opened by Tian's method at a 0 V source between the output stage and OUT, which placed an ideal source inside the block. The source is gone, and the phase margin is now taken from two current injections, at OUT and at the summing node X. It agrees with the earlier figures within 3 degrees at every gain code and corner. Once stage 2 is drawn, X must keep its label in the layout for the deck to reach it.

Feedback switches forward-biased into VCM
   The PMOS feedback switches had their wells on VCM while parked sections tied their drains to OUT, so their junctions were forward-biased by up to 0.4 V at full scale. This was a stiff exponential for the simulator and a leak into VCM on silicon. The wells are on VDDA now, and the gains moved by at most 0.15 dB.

Output far from VCM after start-up
   After a 1 us supply ramp the output needed 20 us at typical and about 0.5 ms at slow_cold to return to VCM through its weak-inversion DC path. A first reset pulled the DC path's gates to the rails, which left V2 18 to 21 mV from VCM at slow_cold 1.5 us after the ramp at 6 dB, because those gates can reach only VDDA/2 from their channel at 1.08 V and the replica diodes clamp them, so the path stayed near 3 Mohm. Reset now closes a complementary switch from OUT to X, and V2 is within 0.51 mV of VCM at the end of reset at every corner (stage2_reset).

Rail-pulled DC-path gates loaded VCM
   Forcing the DC path's gates towards the rails turned the replica diodes on and drew 7.7 uA from VCM. At the release the gate charge of the long DC-path devices stepped V2 by -11 mV at 6 dB and -30 mV at 24 dB. The gates now stay on their replicas, so VCM carries no reset current and the step is -1.4 and -6.5 mV.

Reset loop oscillated at 24 dB
   With OUT shorted to X the amplifier runs at unity feedback, and CC alone could not hold it at 24 dB. RST switches CCX in as well, and the reset loop settles within about 100 ns at every corner checked. A three-input park gate that did the same toggled section 1 at the release and stepped V2 by -56 mV.

Stage-2 benches on the bias core
   With bb_bias in place of an ideal 10 uA the operating point failed at slow_cold at 6 and 12 dB. The decks now give a nodeset near the running state and a 1 Tohm shunt. The bias core gives 6.4 uA there, and the worst phase margin fell to 61 deg.

Node shunt hid a cold phase margin
   The 1 Tohm shunt that lets the stage-2 operating point converge outweighs the weak-inversion DC path on the summing node at -40 C. At ss, 1.08 V and -40 C with bcs passives it put V2 411 mV above VCM and showed 56.6 deg at 6 dB, where the true margin was 53.3 deg, and 52.3 deg once the reset switch was added. The bcs passives raise the unity-gain frequency while the cold output pole stays low. CCX is 11.5 um square instead of 10 um, which gives 58.6 deg there (1e15 ohm shunt) and at least 66.5 deg at every locked corner and gain.

Quantizer
---------

Threshold plates held from reset alone
   Thin-oxide gate leakage of 13 to 91 pA/um2 at 0.6 V drifts a plate held only from reset by volts within microseconds. Each plate is re-zeroed to VCM in every clock cycle.

One input pair cannot cover the threshold range
   An NMOS-input or a PMOS-input StrongARM alone cannot decide over 0.29 to 0.79 V at 1.08 V, because the thresholds reach 0.37 to 0.55 V at ss and -40 C. The comparator has both pairs, with clocked sinks on its internal nodes.

Thresholds 60 to 180 mV high from kickback
   The plates were re-zeroed while the comparators sat in their evaluation state and were then used in the precharge state, and large input devices (4 um2) kicked about 16 fC into each plate at the start of evaluation. The plates are now re-zeroed in the precharge phase, and the input devices are 0.4 um2, which leaves 10 to 30 mV.

Threshold step 15 % low
   The bits were released while the refresh switch was still closing, so part of each bit step leaked to VCM. The bit release now follows the switch by three inverters, and the switch gate is driven harder.

Refresh switch too weak when cold
   A refresh switch of L = 0.13 um had 294 kohm at ss, -40 C and 1.08 V, and at L = 0.5 um its time constant was still 3 ns against a 1.3 ns refresh. It was also closing while the bits swung to their neutral code, when it conducts worst, so the plates sat 16 to 30 mV off at slow_cold. The refresh now starts two delay stages after the falling edge, once the bits have settled, with a 2.5 um by 0.3 um switch. The thresholds are within 7.2 mV at every corner.

Plate step 4 % high
   The threshold step was 86 mV at typical against 82.8 mV, and the plates had not settled at the edge. The bit drivers were widened, the attenuation capacitor enlarged and the offset capacitor retrimmed, which gives 82.0 to 82.6 mV.

Bottom plates slow when cold
   Minimum-size bit drivers ramped the bottom plates over 0.7 ns at ss and -40 C. The drivers are about twice as wide now.

Comparator decision slowed by the output latch
   The output NOR latch cost about 190 ps and weak sinks slowed decisions at low common mode (0.47 to 0.78 ns at typical). Stronger sinks, latch and NOR give 0.38 to 0.42 ns at typical. At slow_cold it is still 0.76 to 1.09 ns.

Comparator tail on after the decision
   The PMOS pair fed the clocked sinks for the whole evaluation phase, 59 uA for both comparators at fast_hot. The PMOS tail gate is now the NAND of CLK and an undecided latch. A first version with two series devices in the tail left a charge on the tail node that depended on the last decision, which gave 1 mV of hysteresis.

Comparator offset from the sinks
   A mismatch run gave 58 mV of offset sigma, because the clocked sinks on the drain nodes were driven to the full supply and carried far more current than the input pairs. In a scratch comparator, 2 um2 input pairs gave 3 to 6 mV, but their kick on the 0.33 pF plates reached 30 mV, decisions took 2.5 ns at slow_cold and the quantizer drew 122 uA at typical. The PMOS pair now charges two nodes of its own from ground, and each of them drives a pulldown on the opposite drain node, so no unsigned current reaches the drain nodes. With a 2 um2 NMOS pair the offset sigma is 3.8 mV over 16 samples, nearly all of it from that pair.

Short latch devices raised the offset
   Latch NMOS of 0.8 by 0.13 um, tried to save current, raised the offset from 3.8 to 5.5 mV through their length mismatch and slowed the decisions. They stay 1.2 by 0.25 um.

Large input pair tilted the thresholds
   The 2 um2 pair kicks the floating plates hardest at high common mode, which put code 7 11 mV low and code 0 3 mV high at fast_hot. The attenuation capacitors were made smaller to raise the step by 1.5 mV and the offset capacitors were retrimmed, which leaves 5.9 to 7.8 mV.

Kick-cancelling dummies failed
   Dummy NMOS on each input, with source and drain on CLK, loaded the plates, cut the step to 78.8 mV and moved the thresholds 35 mV down. They were dropped.

Tail stop on the NMOS side cost current
   A series tail device gated by the undecided node was to stop the losing drain node. Its gate drive cost 2 uA more than it saved for each comparator and slowed the decisions. The NAND still stops the PMOS tail and resets the pulldown drives after a decision, which keeps fast_hot within 80 uA.

Calibration sample unsettled
   The held plates sat -7.0 to +6.2 mV from V2, because the 0.34 ns sample window was far shorter than the switch's time constant of about 2 ns when cold, and the kick added about -3 mV. The window now spans the whole low clock phase and closes a few gate delays after the rising edge, and the dummy switch is 0.8 um wide. The held sample is within 0.3 mV at every corner and every calibration read is right.

Slow decisions where neither input pair is strong
   Near 0.46 V at ss and -40 C the NMOS pair is below threshold and the pulldown drives rise slowly. The decision at the lower threshold of code 3 takes 1.09 ns there, against 0.86 ns with the old sinks. Weak clocked sinks of 0.15 by 1.5 um give 0.93 ns, but raise the offset to 4.6 mV and the current at fast_hot to 79.9 uA, so they were not taken.

Feedback DAC and bridge
-----------------------

Pads that held k_d slowed the TIA
   The DAC step at VP follows C_FB/(C_FB + C_C + C_P), so k_d spans about 2:1 over C_S of 0.5 to 2.7 pF. Pads of 1.6 and 0.8 pF on both arms, switched in while C_C bits 5 and 4 are off, with 350 fF units, held k_d at 7.4 to 8.5 mV over all three elements at typ. They also put 5 to 6 pF on ELEM at every code, which halved the TIA's feedback factor and its follow of VP. At slow_cold with C_S of 2.7 pF the state then swung from rail to rail through the quarter-scale burst (tracking error 1.46 dB), while the 200 fF arms without pads gave 0.30 dB there and 0.01 dB at 0.5 pF. The plan's loop estimate with the loaded ELEM node fell from 51 to 11 dB at 300 MHz of TIA bandwidth. The arms went back to 200 fF without pads.

Arms scaled from the trimmed code
   With fixed 200 fF arms the DAC level at VP ran from 0.74 to 1.50 times its nominal over C_S of 0.5 to 2.7 pF. Each level now has a 78 fF base part and parts of 41, 92 and 141 fF that CC3, CC4 and CC5 connect through transmission gates, equally in both arms, and the half unit is split the same way. k_d stays within 13 % at every corner (kd_spread), and an off part floats, so ELEM carries about 0.6 pF of C_FB- with a 0.5 pF element instead of 1.5 pF.

C_FB parts connected after the operating point
   In the step deck the bridge runs without its clamp, and it took the C_C code from the event-model controller, which holds its outputs at 0 through the operating point. The C_FB parts that the code connects a moment later came in floating and kicked VP, which sits on 1 Mohm, so stage 2 stayed at its rail and the step rows failed at every corner in the first clean-clone run of the scaled arms. The deck now gives the bridge the code from its pins. In the channel the controller connects every part while the clamp holds VP, and again before tracking starts after a search.

Wider reference inverter deepened the kick
   A reference inverter of 48 and 18 um, sized for the largest code, raised the kick at VP from 6.7 to 7.9 mV and the tracking error at typ from 0.085 to 0.626 dB. It is back at 32 and 12 um.

Reference inverter too weak at the highest gain
   At the highest gain VREFP and VREFN sit only 64 mV from VCM, so the reference inverter's PMOS sees a gate drive of about VDD/2. A 6 um PMOS had 12 kohm at slow_cold and settled 0.4 pF to 96 % only 2.8 ns after the step at typical. The reference inverter is now 32 um PMOS and 12 um NMOS, near 350 ohm at typical, and settles to 1 % within 1.1 ns.

VP half a level off centre after reset
   While reset clamps VP to VCM the state is y = 3, so after reset VP sat at VCM for y = 3 instead of y = 3.5, and the channel runs showed the state pinned at 0 for ten clocks in each negative half of a full-scale burst. A half unit of 100 fF on each arm is held at VREFP during reset and falls to VREFN at its release, which centres VP.

Start-up run stopped at slow_cold
   The start-up deck stopped with a time step too small at 434 ns on VCM, as the controller's cells switch on a 0.47 V supply. A step limit of 2 ns instead of 10 ns let the run complete with VP 4.4 mV from VCM at the release. With the scaled C_FB arms it stopped again, at 492 ns, and the limit is now 1 ns. A tighter charge and current tolerance at 2 ns also got it through, with the same figure.

Channel
-------

Channel tracking lost at the ends of the corners
   After the round that brought the low-offset comparator, the faster TIA, the stage-2 reset switch and the fifth delay cell, the tracking error rose to 1.025 dB at fast_hot, 1.448 dB at fast_hot with 0.5 pF and 1.335 dB at slow_cold with 2.7 pF, from 0.16, 0.57 and 0.82 dB. Going back to the four-cell register clock gave 1.466 and 2.146 dB at the two element ends. Putting back the earlier comparator, TIA or stage 2 alone gave 0.79, 1.13 and 0.51 dB at fast_hot and 0.52, 0.71 and 0.69 dB with 0.5 pF, so no one block carried the loss. Over the 400 ns windows of those bursts, the tone estimate at 2.5, 7.5 and 10 MHz came to 0.04 to 0.17 levels, up to a fifth of the quarter-scale tone, so the figures moved by tenths of a dB between circuits that differ little. The cause was the bench (see below).

Bursts above full scale where the DAC level is small
   The channel bench drove every corner and element with 28 mV, the full scale of a 1.6 pF element at typ. Full scale is 3.5 DAC levels at V_IN, and the level at VP was 7.10 mV at fast_hot and 6.11 mV at slow_cold with 2.7 pF against 7.9 mV at typ, so those bursts were 13 and 31 % above full scale and clipped the state at the rails. The bench now takes the level from the balance search's AC points at the trimmed code and sets each burst from it, and the bursts last 1.2 us each, as the plan has them, which puts five tone periods in each window. On the circuits of this round's start this gave 0.940 dB at fast_hot, 0.946 dB at fast_hot with 0.5 pF, 0.689 dB at slow_cold with 2.7 pF and 0.141 dB at slow_cold at 6 dB. At fast_hot the full-scale tone is still 0.94 dB short of four times the quarter-scale one, with 12 % of clocks at a rail.

Balance search lost a point to an ngspice note
   A balance search at slow_cold stopped with too few results, because a note that ngspice wrote on stderr about gmin stepping landed inside an echoed point line, which the bench had merged with stdout. The benches now write stderr after the output in each log.

Loop centred off mid-scale at the corners
   In the channel bench of the last clean-clone run the tracking state averaged 1.29 over the quarter-scale burst at slow_cold and 4.17 at fast_hot, against 3.29 at typ, and over the full-scale burst at slow_cold it sat at 0 on 86 of 200 clocks and never reached 7. A shift of two levels means V2 sits about 180 mV below where the thresholds of state 3.5 lie. The agreement bench shows the same at slow_cold, where the model, whose stage 2 is coupled at DC and whose VT carries no DC offset, spans 0 to 7 with mean 3.2. The source of the shift has not been found. Stage 2 is coupled through capacitors and keeps the VT it held at reset, and VP relaxes to VCM over 4.3 us at slow_cold, so the drift of VT after the clamp lets go is the first suspect.

Model
-----

SNDR bound by noise
   The model gives 40.70 dB at typ, 40.01 dB at slow_cold and 39.44 dB at fast_hot at full scale, and 45.6 to 47.5 dB with its device noise off. The TIA's 1.13 to 1.24 pA/rtHz at the nominal element and R_m's 0.59 pA/rtHz set the floor. By hand they give an SNR of 44.2 dB at typ against a full-scale motional current of 0.40 uA rms, and with the loop's own 47.5 dB the model lands 1.9 dB below the sum of the two, which has not been explained. Moving the operating point does not mend it, since doubling k_d at the highest gain doubles VP's swing at the 6 dB setting beyond the TIA's input range. The TIA's noise has to fall to about 0.5 pA/rtHz.

TIA noise set by the OTA and the capacitance at ELEM
   At typ the extracted TIA's input-referred noise is 1.13 pA/rtHz with C_S of 1.6 pF at code 28 and 1.41 pA/rtHz with 2.7 pF at code 63 (a .noise breakdown by device). About 93 % of it is the OTA's 7.8 nV/rtHz input noise, which the 4.4 pF at ELEM turns into current, and half of that capacitance is the C_FB arm on ELEM. The PMOS sources that feed the N pair carry 27 % and the 2.2 Mohm N-gate bias resistors 16 %, so the P pair carries little of the current that the stage was meant to reuse. Moving that current into wider P inputs and enlarging the N-gate coupling capacitors is estimated at about 0.7 pA/rtHz within 250 uA, and 0.5 pA/rtHz would need about twice the current or 40 % less capacitance at ELEM. This rework is not done.

Follow of VP below one at low frequency
   The follow of VP by VT is 0.72 at low frequency, not 1, because VP's 1 Mohm bias path has no counterpart on ELEM. The model takes the measured follow, fitted with two to four poles, rather than an ideal two-pole TIA.

Kit flops frozen in Verilator
   The kit's flop takes its clock and data through the delayed nets of its timing checks, which Verilator leaves undriven, so the controller never left reset in the first model. The model uses functional views of the five kit cells that the controller instantiates.

Controller
----------

Decisions registered before they arrived
   The register clock came two delay cells after CLK, about 0.76 ns at typical, and a fifth of the decisions reached the flops late, so the loop delay depended on the data. The register clock then followed four kit delay cells, 1.53 to 1.56 ns at typical and 1.88 to 1.91 ns at slow_cold, and UP and DN are registered with the state, so they are the step that the DAC received.

Register clock short of the low-offset comparator
   The low-offset comparator decides 0.2 ns later near mid-range at slow_cold. With four delay cells the register edge came 1.88 to 1.91 ns after CLK there, and the decision bench left -0.24 ns between the latest decision with its input logic and setup (0.91 ns on the kit's slow Liberty) and that edge, although no clock was registered late. A fifth, shorter delay cell (dlygate4sd2) moves the edge to 2.14 to 2.18 ns and leaves 0.17 ns.

Shared step enable on the critical path
   Synthesis gave the comparator outputs one up or down enable with a fanout of eight, 0.63 ns from HI to the flops at typical. Each thermometer bit was then written as its own and-or term of HI, LO and its neighbours, which gave 0.30 ns. Neither figure includes the flop's setup. Those terms have since given way to candidates formed from the state (see Comparator outputs five levels from the register flops).

Comparator outputs five levels from the register flops
   With the later TIA and stage 2 the decision bench left -0.017 ns at slow_cold, with the latest decision 1.26 ns after CLK against a register edge at 2.15 ns. Synthesis took LO through a nor2b with a fanout of six, a nand2b, an a22oi, an o21ai and the calibration select, 0.91 ns with setup on the slow Liberty. Each state bit's value after a step up, a step down and a hold is now formed from the state and CAL alone, and HI and LO choose among them through an inv_4 receiver and two levels of o21ai into kit flops. The input logic with setup is 0.55 ns on the slow Liberty, and the bench leaves 0.46 ns at slow_cold. The new gate netlist matched the old one over 800,000 random clocks in Icarus, with resets, calibration and comparator changes within a clock.

CAL late through the step selects
   With CAL ahead of the step selects, its decode from the phase register reached the register flops 0.09 ns before setup on the fast Liberty. CAL now comes from a flop that is set with the tracking phase, which leaves 0.39 ns.

XSPICE instances shrank every time step
   The controller as a d_cosim of its synthesised netlist halved the cost of a Newton iteration but took 2.4 times the time points under gear. One adc_bridge on a static node did the same to the all-transistor channel (2949 to 7269 points on a 120 ns slice), and trtol changed nothing, so the extra points do not come from the bridged edges. Trapezoidal steps took 5277 points, so the event-model runs use trapezoidal integration, at about half the time of the all-transistor slice under gear.

Transistor-level logic dominates the whole-channel run time
   The synthesised controller was about 630 transistors, each costing near 10 us of model evaluation per Newton iteration, more than twice the cost of the whole analog channel. A 40 ns slice of the controller alone took 43 s with a 20 ps step limit. The long runs now take the controller as events (see below), and run at reltol 1e-3, which took 1163 time points on a 60 ns slice against 3037 at reltol 1e-4.

Yosys write_spice netlist not usable as it is
   write_spice orders each cell's pins as the Liberty file lists them, leaves out the supply pins and joins aliased nets with 0 V sources, so its netlist neither matches the kit's subcircuits nor keeps ideal sources out of the logic. The synthesised netlist is written as JSON instead, and scripts/netlist_spice.py maps it onto the kit's subcircuit pin order with VDDD and VSS, giving an aliased output a kit buffer of its own.

trtol held at 1 by the event model
   The trtol option changed nothing on the event-model runs because ngspice resets it to 1 whenever XSPICE devices are present, which made each step seven times stricter than ngspice's default. The control variable xtrtol sets it back to 7. A 90-clock slice of the channel at typ then took 187 s against 430 s, with 8 of the 89 states one level apart, and a calibration search at typ with 1.6 pF took 0.6 of the time and trimmed to 28 where it had trimmed to 29, with the balance at 28.5. The long runs set it.

Event-model runs stopping at trtol 7
   With xtrtol at 7, a 2048-clock record at typ stopped 6.2 us in and a channel run at typ with 2.7 pF 120 ns in, each with a time step too small of 1.25e-22 s and no node named, each a few hundred picoseconds after a rising clock edge, where the controller's output events fall. With XSPICE devices ngspice merges only breakpoints closer than ten times delmin, 1e-20 s under a 0.1 ns step limit. The channel run at typ with 2.7 pF stopped at the same 120.263 ns with breakpoints merged below 0.1 ps and ran through with them merged below 1 ps, so the long runs now set minbreak to 1 ps. A run that still stops this way is run once more at trtol 1 and prints that it was, and a second stop fails the bench. In the clean-clone run of commit 5f6d157 the channel run at slow_cold with 2.7 pF still stopped this way 1.41 us in, and ran through at trtol 1.

CI run over its time limit
   The landing CI of a commit that changed documents alone ran past its 7200 s limit, and a clean-clone run of the same circuits (commit 5c01bff) took 8104 s, 6799 s in the models configuration's spec check with all eight cores busy and 1268 s in its faults. Its channel bench printed 11.4 to 13.4 core-minutes per simulated microsecond, against 6.8 to 8.4 in the clean-clone run of commit 270da9a, whose circuits differ little, so the machine's speed alone moved the time by about two to one. The long transients now factor with KLU and merge breakpoints closer than 1 ps, and the model's SNDR with elements of 0.5 and 2.7 pF, two more records at each corner that the stage-2 fault also ran again at three corners, moved to ``make model-elements``. The clean-clone run of commit 5f6d157 took 3892 s, 3419 s in the spec check and 454 s in the faults.

Trapezoidal integration stopped at fast_hot
   Trapezoidal steps at reltol 1e-3 took the fewest time points on the 60 ns slice (881), but a channel run at fast_hot stopped 470 ns in with a timestep too small at VCM once stage 2 lost its probe source. The stage-2 feedback switches then forward-biased their wells on VCM (see Stage 2). With the controller as events, trapezoidal runs finished at every corner, and the long runs use them.

Operating point lost at slow_cold
   With the controller as kit cells, the first Newton step of the operating point gave NaN on VCM, and at slow_cold gmin and source stepping then ran for over half an hour, so the decision bench never started its transient there. The calibration bench's AC points at slow_cold failed in the same way and fell back to ngspice's transient operating point, which had not settled and left C_C without effect on the bridge (no sign change over the 64 codes). A 1 Tohm shunt on every node lets the operating point converge in about a minute. The calibration deck carries the shunt, and fails if any point falls back to the transient operating point. The kit-cell runs solve a shunted operating point first and give it to the transient as a nodeset, so that the transient itself runs without the shunt.

Controller flops raced in Verilator
   In the first Verilator run of the controller bench, UP missed every step into state 7 and DN every step into state 0. Verilator drops the kit cells' specify blocks and runs their flop tables as blocking assignments, so T[6] and T[0] changed before the UP and DN flops read them on the same edge. The bench gives Verilator a copy of the kit Verilog whose timing-check nets are driven and whose flops have a 100 ps clock-to-Q, and Icarus runs the kit Verilog as shipped.

Clock tree balanced against the delay line
   The stock flow's tree builder added 22 delay buffers, about 2 ns, before the registers on CLK to match those behind the five-cell delay line, which broke every transfer within one edge. The flow builds the tree with insertion-delay balancing off, and releases the first delay cell from dont_touch only while the tree is built, because the builder could not reconnect its input otherwise (ODB-0370).

Register clock late for the DAC on the slow Liberty
   The five-cell line takes 2.69 ns on the kit's slow Liberty (ss, 1.08 V, 125 C) against 2.14 to 2.18 ns at slow_cold, so the state flops are clocked 3.32 ns after CLK and CODE leaves at 4.18 ns, against 3 ns for an excess delay of 0.6 clock. The flow's setup slack is -1.18 ns. A register clock taken from the comparators' completion would follow the decision at every temperature, and is not built.

Calibration
-----------

AC balance points without effect at slow_cold
   The calibration bench finds the balance crossing with AC points after the search, in the same run so that a mismatch sample's C_C units are the ones searched. At slow_cold every point's operating point fell back to ngspice's transient one, which had not settled, and C_C had no effect on the bridge, so no residual was measured there (see Operating point lost at slow_cold).

Trim high at 2.7 pF when cold
   With the shunted operating points the search at slow_cold trimmed 0.5 and 1.6 pF within 31 fF, but landed 2.9 codes above the balance at 2.7 pF (155 fF on the light-ELEM side). The held plates then sat up to 7 mV from V2 and the comparator kick added about -3 mV, so a small fall of V2 read as below the balance and kept the bit. With the calibration sample settled and the low-offset comparator it landed 58.7 fF high, and with the TIA and stage-2 changes of the same round 85.9 fF high, while every other element and corner is within 60 fF. After the DAC step ELEM stays about 0.9 mV below VP from 25 to 118 ns, so the read 18.5 ns after the pulse sees the TIA's slow recovery as well as the bridge, and a single-trial deck puts that read 2.5 codes light at slow_cold with 2.7 pF. Three attempts are recorded. Settling the calibration sample and the low-offset comparator gave 58.7 fF. C_F raised in calibration gave 428 fF (see Bias and TIA). The same capacitor switched from the OUT side looked better in the single-trial deck only because its junctions moved the balance. A later read helps only in part, since the offset falls to about one code by 58 ns with the motional branch open while the motional charge grows with the square of the time. The row stays open at 85.9 fF, and a TIA whose output recovers within a few ns of the pulse is the remedy left.

AC point that never returned
   In the CI run of the five-cell register clock, the last AC point of mismatch sample 5 at typ started its operating point and printed nothing more for 42 minutes, until the bench's hour ended, and in the next CI run the nominal run at typ stopped the same way at its seventeenth point. Every AC point restarted the controller's co-simulation in the same ngspice, which then reported that it could not be reused. Run again alone, sample 5 finished all its points in two minutes, so the hang comes and goes. Each AC point now runs in an ngspice of its own on the same netlist, so that the co-simulation starts once in each and a mismatch sample draws the same devices as in its search.

Layout
------

Bit lines crossing other bits' units bent the C_C steps
   The first array was a checkerboard common centroid with all six bit lines under every column. Extracted, it had 0.44 LSB of DNL and 1.3 LSB of INL, with 80 fF between the lines of bits 4 and 5. An off bit floats, so that coupling adds to C_C according to which other bits are on. Bits now fill columns, each line runs on Metal2 under its own units, and the small switches sit beside their column, which gives 0.17 to 0.21 LSB.

Drawn array heavier at code 0
   The drawn array has 278 fF at code 0 against 113 fF in the schematic at typical, because the bottom plates of off bits and their lines reach the substrate. The balance code of a 0.5 pF element moves down by about 3 codes.

Magic's rhigh fails DRC
   Magic writes rhigh without the EXTBlock and nSD layers and its guard ring leaves no room to add them. RBIAS and the TIA's rhigh resistors are the kit's KLayout PCells, read into Magic with GDS read-only, 1.4 um apart.

Calibration switches across C_F lowered the transimpedance
   The first extraction of the TIA lost 10 % of its 5 MHz transimpedance, because the 16 um switches across C_F added about 18 fF through their drain-source coupling. They are now drawn with Metal1 stripes and take drain and source from the outer stripes of three fingers, which halves the coupling, and the switch of the C_F copy on VP is drawn the same way. The transimpedance is 3 % below the schematic's.

Extracted TIA and named probes
   The extracted TIA keeps no instance names, so a bench that reads a device's operating point by name stops once the cell has its layout. The input-range bench reads a copy of the schematic under its own name.
