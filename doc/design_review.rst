Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked through a concrete case, and the plan was fixed before the circuits were drawn. The table keeps the failing case, its severity, the fix and the test or run that covers it. A finding whose covering test is not built yet says so and is listed in ``signoff/pending``.

Severity is *breaks* where the case makes a row of the specification fail, and *costs* where it only takes margin or time.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Stage 2 on VT - VP turns each DAC step into positive feedback of about eight levels per level, because the TIA follows VP only within its loop bandwidth.
     - breaks sndr, channel
     - Stage 2 inverts VT about VCM alone. The TIA has a high transimpedance, so the VP that VT carries is a negative direct path shaped by the TIA's follow.
     - ``step_response`` bench prints the direct path at the next two edges and 30 ns later. The model takes the TIA's measured follow of VP, and row ``agreement`` compares its 5 MHz tone with the transistors' at every corner.
   * - DR-2
     - A single-pole TIA in the model hides its second-order closed-loop response.
     - breaks sndr
     - The model takes both TIA poles and its follow of VP from the TIA benches.
     - The model fits the TIA's follow and transimpedance from AC runs at each corner with two to four poles (``model`` bench, ``tia_fit_error``), and row ``agreement`` compares it with the transistors.
   * - DR-3
     - A rounding capacitor on the VP arm made the search trim short by 25 to 75 fF.
     - breaks residual
     - No rounding capacitor. The search truncates towards the heavy-ELEM side.
     - Bench ``calibration``, row ``residual`` at 0.5, 1.6 and 2.7 pF, still open. Bench ``ctrl_sim`` trims balance points of k x 50 + 20 and + 30 fF for fifteen values of k and checks that each lands on k (row ``ctrl_bench``).
   * - DR-4
     - A residual with the ELEM side lighter by 75 fF costs 16 dB of SQNR.
     - breaks sndr
     - The trim truncates so that the ELEM side stays heavier, and the model takes the residual from the trimmed code.
     - ``channel`` prints ``bridge_residual_ff`` at its balance code. The model takes the residual of the truncated balance code and prints its SNDR with residuals of 0, +50 and -50 fF, which move it by 0.4 to 1.8 dB.
   * - DR-5
     - k_d, and with it L0, moves by 2:1 over C_S of 0.5 to 2.7 pF and by 13 % more at slow_cold.
     - breaks sndr
     - The operating point was moved to hold 48 dB over k_d of +/- 20 %, and k_d must be held within 20 % across the trim range.
     - The C_FB parts of both arms switch with CC5 to CC3 (second review, case 1), and row ``kd_spread`` holds k_d within 13 % at every corner. ``make model-elements`` has the model bench print SNDR at 0.5 and 2.7 pF, each at its own trimmed code (``sndr_cs05_db``, ``sndr_cs27_db``), outside CI.
   * - DR-6
     - The calibration read sees TIA lag, motional charge and ring rather than the 25 fF signal.
     - breaks residual, cal_time
     - Charge-amplifier mode during the trials, alternating one to two clock pulses, a read within about 7 ns and trials spaced by one ring half period.
     - Bench ``calibration``: the TIA keeps its 0.13 pF C_F with a copy on VP and is reset before each trial, and the read comes 18.5 ns after a four-clock pulse. C_F raised in calibration was built and trimmed further to the light side, so C_F stays at 0.13 pF and the TIA's loop crosses over at 11 to 14 MHz (design notes). Rows ``residual``, ``residual_mismatch`` and ``cal_time``.
   * - DR-7
     - VP starts up through 1 Mohm with no precharge and sits 0.2 to 0.3 V low during calibration.
     - breaks function at start-up
     - VP is clamped to VCM while RST is asserted.
     - ``startup`` deck at every corner, row ``startup_vp``.
   * - DR-8
     - The loop's sign was not written down, and one wrong choice latches the loop at a rail.
     - breaks function
     - Exactly one inversion, in stage 2.
     - ``step_response`` rows ``step_sign_first`` and ``step_sign_late``. The first is met at typ and fast_hot since the TIA follows VP from the first nanosecond, and is still open at slow_cold after three recorded attempts, where the DAC moves 2.5 ns after the edge and first dips through its inverters (design notes).
   * - DR-9
     - A current-reuse input stage with two tails does not fit 1.08 V at ss and -40 C.
     - breaks tia_pm, channel at slow_cold
     - Input devices of L = 0.5 um with one NMOS tail whose current tracks the PMOS replica.
     - The one-tail stage left the tail at 3.5 mV with VP at VCM - 0.25 V at ss, 1.08 V and -40 C. The NMOS gates are now AC-coupled to their own bias (second review, case 2), and row ``tia_input_range`` holds at every corner. At 1.08 V and 105 C, outside the locked corners, the margin is still short (``crossed_tia_range``).
   * - DR-10
     - The controller's power budget was half of what its flip-flops take.
     - costs margin
     - 250 uW budget, calibration registers clock-gated after CAL_DONE.
     - ``channel`` prints ``ctrl_mw`` beside ``power_mw``.
   * - DR-11
     - The whole-channel run time was assumed rather than measured.
     - costs the CI time aim
     - A 40-clock slice is timed before the benches are lengthened, bursts are short, and decks begin from an operating point.
     - The README gives the measured slice and run costs and the CI wall time.

Second review
-------------

A second reading of the plan and the specification, with no simulation, raised five further cases. Each was checked against the circuits built so far.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The DAC step at VP follows C_FB/(C_FB + C_C + C_P), so a correctly trimmed 0.5 pF element gets about 1.6 times the nominal loop gain and a 2.7 pF element about 0.75 times. The calibration bench's balance codes (about 10, 32 and 54 for 0.5, 1.6 and 2.7 pF at typical) confirm the spread.
     - breaks sndr at the ends of the C_S range
     - Scale the C_FB unit in both arms from the top bits of the trimmed code.
     - Each level has a 78 fF base part on each arm and parts of 41, 92 and 141 fF that CC3, CC4 and CC5 connect equally on both arms, so an element of 0.5 pF keeps ELEM light. Row ``kd_spread`` (k_d at the balance codes of 0.5, 1.6 and 2.7 pF) gives at most 13 % at every corner. Pads on both arms, tried first, loaded ELEM and were taken out (design notes). Row ``channel_cs_ends`` runs bursts at 0.5 and 2.7 pF at every corner.
   * - 2
     - At the 6 dB setting VP swings VCM +/- 0.22 V at full scale, beyond the input range of a one-tail current-reuse stage at 1.08 V and -40 C.
     - breaks channel at slow_cold, 6 dB
     - Separately biased N and P input gates, or a limited VP swing at the lowest gain.
     - The NMOS input gates are AC-coupled to their own bias and the PMOS pair closes the DC loop. Row ``tia_input_range`` (bench ``tia_range``) at every corner, and row ``channel_6db`` at slow_cold.
   * - 3
     - A sign read against thresholds 72 mV apart lets a 2 mV TIA offset hide imbalances of up to 31 fF.
     - breaks residual_mismatch
     - Store the resting V2 before each pulse and compare the pulsed V2 with it, and include amplifier mismatch in the mismatch bench.
     - The quantizer samples V2 on its plates over the whole low clock phase while CAL is high and holds them while HOLD is high, within 0.3 mV of V2 at every corner. The comparator's offset sigma is 3.8 mV. Rows ``quantizer_cal_read`` (bench ``quantizer_cal``), ``comparator_offset`` and ``residual_mismatch``.
   * - 4
     - Unselected C_C units hold no charge, so selecting them during the search pulls VP down by about 0.1 V and saturates stage 2.
     - breaks residual
     - Connect every C_C unit and the C_F copy while reset clamps VP, then select the starting code, and run the bench from the supply ramp.
     - The controller holds code 63 and CAL while RST_N is low and selects code 32 only after that, with the clamp still on. Rows ``residual`` and ``cal_time`` (bench ``calibration``, from a supply ramp).
   * - 5
     - No configuration of kind analog checks the drawn core, so the noise and tia_pm rows pass on the schematic.
     - breaks the extracted rows
     - A kind analog configuration for the TIA and the C_C array, with DRC, LVS and the extracted tia_noise and tia_loop rows.
     - Both cells are drawn by the scripts in ``layout``. The configuration ``signoff/baker_bridge_core.toml`` checks DRC, LVS and row ``core_pm``, and ``signoff/baker_bridge.toml`` simulates both cells extracted.

Review of the first landing
---------------------------

The channel of the first landing was run on a copy with other elements, gains and amplitudes, and the revised plan was read once more by hand. The findings add to the tables above.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-12
     - The register clock came 0.76 ns after CLK at typical, before a fifth of the decisions and their logic, so the loop delay depended on the data and UP and DN were not the steps fed back.
     - breaks sndr, channel
     - The state, UP and DN are registered on CLK delayed by five kit delay cells. Each state bit's values after a step up, a step down and a hold are formed from the state, and the comparator outputs choose among them through a receiver and two gate levels. The fifth cell came with the low-offset comparator, whose decisions near mid-range are 0.2 ns slower at slow_cold.
     - Bench ``decision`` (controller as kit cells, every corner), rows ``decision_late`` and ``decision_margin``. The quantizer bench prints decision time down to 0.1 mV, row ``quantizer_decision``.
   * - DR-13
     - Four of fourteen long whole-channel runs stopped with a time step too small at VCM.
     - breaks every whole-channel row somewhere
     - The stage-2 feedback switches have their wells on VDDA, so no junction on VCM is forward-biased. The long runs take the controller as events and trapezoidal steps. Operating points with the kit-cell controller start from a nodeset solved with a 1 Tohm shunt on every node, and the calibration bench's AC points carry that shunt.
     - Every run of the benches ``channel`` (with 0.5 and 2.7 pF and 6 dB) and ``calibration`` at every corner. A run that stops fails its rows.
   * - DR-14
     - A full-scale tone held the state at a rail for 20 to 40 ns of every half period.
     - breaks sndr
     - DR-12 fixed. The channel bench sets its bursts from the DAC level at the trimmed code, so that full scale is 3.5 levels at every corner and element, and prints the share of clocks at a rail (``rail_share``).
     - The model prints the share of clocks at a rail and SNDR at 0, -3 and -6 dBFS at every corner. At 1.6 pF full scale stays 3.1 to 3.4 dB above -3 dBFS, so overload does not limit it. Row ``sndr_quiet`` holds the model's SNDR with its device noise off.
   * - DR-15
     - A microsecond of the whole channel cost about 20 core-minutes, two thirds of it in the kit-cell controller.
     - breaks the CI time limit
     - The long runs take the controller as an Icarus d_cosim of its synthesised netlist behind kit-cell delay cells, receivers and drivers, with trapezoidal steps. The channel bench adds the controller's power from a 100 ns kit-cell slice of the same burst.
     - The README gives the core-minutes per simulated microsecond and the CI wall time.
   * - DR-16
     - Three benches biased or loaded a block unlike the channel.
     - costs margin
     - bb_bias in the stage-2 decks, the step deck through the controller with the quantizer as load, bias_start into both consumers' mirrors with the settle time as printed.
     - Rows ``stage2_gain_*``, ``stage2_pm``, ``bias_start``, ``step_sign_first`` and ``step_sign_late``.
   * - DR-17
     - With CAL high the TIA's feedback factor rises about four times at C_S = 0.5 pF.
     - breaks calibration
     - The TIA is sized for both modes.
     - Bench ``tia_cal_loop``, row ``tia_cal_pm``, on the extracted TIA.
   * - DR-18
     - 1024-cycle transistor records gave 34.9 dB at 0 dBFS and 40.9 dB at -3 dBFS.
     - breaks sndr
     - DR-12 fixed, thresholds within 10 mV.
     - The model carries the measured thresholds, decision and DAC timing and stage 2's swing, and rows ``sndr``, ``sndr_mismatch`` and ``agreement`` judge it. ``make noise-compare`` compares the in-band noise of a 2048-clock transistor record with the model's over the same clocks, device noise off. At typ the model's floor was 2.95 dB above the transistors' (README).
   * - DR-19
     - Trials spaced at one ring half period add the rings of earlier short pulses at the read.
     - breaks residual
     - Pulses of one sign, four clocks long and three levels up, trials 30 clocks apart. On the element model the earlier rings come to -0.9 to -6.6 fF at the read (-25 fF at 26 clocks).
     - Bench ``calibration``, rows ``residual`` and ``residual_mismatch``.
