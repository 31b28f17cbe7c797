Baker-Bridge datasheet
======================

Description
-----------

Baker-Bridge is one receive channel for a 5 MHz PZT element built on the die. It digitises the element's motional current with a continuous-time band-pass delta-sigma modulator whose loop filter is the element's own Butterworth-Van Dyke resonance. The feedback DAC drives the element through a capacitive bridge, and a 64-unit capacitor C_C, trimmed at start-up, cancels the element's shunt capacitance C_S so that the TIA sees the motional current alone. Stage 2 amplifies the TIA output by 6 to 24 dB, and a tracking quantizer with two comparators steps a 3-bit state by at most one level a clock. The channel delivers the state and its up and down bits at 200 MHz. Its SNDR target is 44 dB in 3.125 to 6.875 MHz at full scale, which the model does not meet yet (`SNDR`_).

The channel is built on IHP SG13G2. The TIA and the C_C array are drawn, and the other analog blocks are schematics. The controller is synthesised SystemVerilog in kit cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - ELEM
     - analog
     - element electrode, the TIA's inverting input
   * - VDDA, VDDD, VSS
     - supply
     - analog and logic supplies, one substrate ground
   * - VCM
     - reference
     - mid-supply, VDDA / 2
   * - VREFP, VREFN
     - reference
     - DAC references, VCM +/- 64 mV at the 24 dB setting and twice the span at each lower gain
   * - VQP, VQN
     - reference
     - quantizer references, VCM +/- 0.40 V
   * - CLK
     - input
     - 200 MHz clock
   * - RST_N
     - input
     - asynchronous reset, active low. With the references and static inputs rising together with the supplies, it must be held low for at least 2.4 us after the supplies are within range, and as long at every later reset (`Calibration`_). Calibration starts at its release.
   * - CAL_EN
     - input
     - 1 trims C_C after reset, 0 takes C_C from CC_PIN
   * - CC_PIN[5:0]
     - input
     - C_C code when CAL_EN is 0
   * - RC[3:0]
     - input
     - R_C in series with C_C, 100 Ohm a step from 0 to 1.5 kOhm
   * - GAIN[1:0]
     - input
     - stage-2 gain
   * - UP, DN
     - output
     - the step the DAC took at each clock
   * - CODE[2:0]
     - output
     - tracking state
   * - CAL_DONE
     - output
     - calibration finished, high until the next reset
   * - CC_TRIM[5:0]
     - output
     - trimmed C_C code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Typical
   * - Supplies VDDA and VDDD
     - 1.08 to 1.32 V
     - 1.20 V
   * - Temperature
     - -40 to 105 C
     - 27 C
   * - Clock
     - 200 MHz
     -
   * - Element
     - BVD, 5 MHz series resonance, Q of 4/3, C_m 0.5 pF, R_m 47.7 kOhm
     -
   * - Element shunt capacitance C_S with pad
     - 0.5 to 2.7 pF
     - 1.6 pF

The sign-off corners are typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives at their worst) and fast_hot (ff, 1.32 V, 105 C, passives at their best).

Modes
-----

Gain
~~~~

GAIN sets stage 2's gain. The DAC references scale inversely, so that the loop gain stays the same and full scale at the element's source doubles at each lower gain.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - GAIN[1:0]
     - Stage 2
     - VREFP - VREFN
     - Full scale at V_IN, typ, 1.6 pF
   * - 3
     - 24 dB
     - 128 mV
     - 3.5 DAC levels, about 27 mV
   * - 2
     - 18 dB
     - 256 mV
     - twice that at 24 dB
   * - 1
     - 12 dB
     - 512 mV
     - four times
   * - 0
     - 6 dB
     - 1024 mV
     - eight times

Calibration
~~~~~~~~~~~

With CAL_EN high the controller trims C_C after RST_N is released. Every C_C unit is charged while reset clamps VP to VCM, then six trials run from code 32, most significant bit first. In each trial the TIA is a charge amplifier, stage 2 is reset, the quantizer holds the resting V2 on its threshold plates, and the DAC pulses up for four clocks. A fall of V2 at the read keeps the bit, so the trim lands on the side where ELEM is heavier. CAL_DONE rises 925 ns after the release, CC_TRIM holds the code, and the loop starts tracking. With CAL_EN low, C_C follows CC_PIN and the loop tracks from the release of reset.

The search needs the channel settled when reset is released. VCM, VREFP, VREFN, VQP, VQN and the static inputs must rise with VDDA and VDDD, never ahead of them, and RST_N must be held low for at least 2.4 us after the supplies are within range, and as long at every later reset. The calibration bench ramps all of them together from zero in 100 ns and releases RST_N after that minimum, and every residual figure rests on it. A shorter reset releases VP before the clamp has brought it to VCM. References that lead the supplies leave the TIA's N-input gates, which are coupled through capacitors and biased through rhigh, far from their operating point for tens of microseconds, and their drift turns into a ramp at each read. Either way the search at slow_cold trims far from the balance, and CAL_DONE rises at its usual time, so nothing flags the wrong trim.

R_C
~~~

R_C sits in series with C_C and lets the bridge follow the loss of the element's shunt branch. The benches run with R_C at 0, and the noise row at 1.5 kOhm.

Results
-------

The table gives every row of the specification and every row the project added, with its limit and its figure at each corner. The source says what was simulated: the real-number model, the whole channel or a block on transistors with the drawn TIA and C_C array extracted, or schematics alone. The noise figure is an estimate from ngspice's .noise analysis, not a transient.

The channel rows (channel_typ, channel, channel_cs_ends and channel_6db) compare the 5 MHz tone of the tracking state in a full-scale burst with four times that of the quarter-scale burst that follows it. They do not compare the tone with V_IN, which differs from it because the loop's gain at 5 MHz is finite.

.. include:: datasheet_results.rst

SNDR
----

The SNDR rows are judged on the real-number model, which takes every parameter from block simulations at the same corner and runs a 65536-clock record with a coherent tone near 5 MHz at the highest gain. The figures below come from the model bench (``model``) of the run named under Results, with C_S of 1.6 pF, except the 0.5 pF and 2.7 pF columns, each element at its own trimmed code. Those two columns come from ``make model-elements``, which CI does not run. They are the figures that the model bench printed in the clean-clone run of commit 270da9a, and ``make model-elements`` at typ on commit 5f6d157 printed the same.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 14 12 12 10

   * - Corner
     - 0 dBFS
     - -3 dBFS
     - -6 dBFS
     - 0 dBFS, device noise off
     - 0.5 pF
     - 2.7 pF
     - 6 dB setting
   * - typ
     - 40.70
     - 37.28
     - 33.06
     - 47.54
     - 41.06
     - 38.57
     - 47.46
   * - slow_cold
     - 40.01
     - 36.90
     - 31.55
     - 45.64
     - 40.19
     - 34.72
     - 44.68
   * - fast_hot
     - 39.44
     - 36.30
     - 32.05
     - 47.48
     - 39.37
     - 38.33
     - 47.79

The eight mismatch samples at typ give 40.04 to 40.86 dB. The SNDR falls by 3 to 4 dB for each 3 dB of input, so noise and not overload sets it. With the device noise off the loop reaches 45.6 to 47.5 dB, and the TIA's input-referred noise of 1.13 to 1.24 pA/rtHz at the nominal element, with R_m's 0.59 pA/rtHz, keeps the channel near 40 dB. The sndr and sndr_mismatch rows are therefore not met, and the TIA's noise has to fall to about 0.5 pA/rtHz.

The agreement bench runs the whole channel on transistors and the model for the same 250 clocks with the same full-scale tone and compares their 5 MHz tones. The model's tone is 0.307 dB above the transistors' at typ, 0.569 dB at fast_hot and 1.162 dB at slow_cold. At slow_cold the transistors' state sits at 0 on 43 % of the clocks and never reaches 7, a shift of the loop's centre that the model does not carry.

Over the same 2048 clocks at typ and 0 dBFS, the transistors' in-band noise, with no device noise in the transient, is 2.95 dB below the model's with its device noise off (SNDR 46.84 dB against 44.09 dB), from ``make noise-compare``'s comparison on a transistor record rerun by hand at trtol 1 (README).

Plots
-----

.. figure:: model_spectrum_typ.png
   :width: 90 %

   Spectrum of the tracking state with a full-scale tone, 65536 clocks of the model at typ, from ``make sim`` on the parameters in model/parameters_typ.txt, which the model bench took in the clean-clone run of commit 270da9a (model/plot_spectrum.py).

.. figure:: model_sndr_levels_typ.png
   :width: 80 %

   SNDR of the model against the input level at typ, with and without its device noise, on the same parameters (model/plot_levels.py).

.. figure:: calibration_typ.png
   :width: 90 %

   V2 and the trial code of the C_C search on transistors at typ with C_S of 1.6 pF, from the calibration bench of the clean-clone run of commit 270da9a (scripts/plot_calibration.py).

.. figure:: core_layout.png
   :width: 90 %

   The drawn TIA and C_C array, from ``make layout`` (layout/plot.py).
