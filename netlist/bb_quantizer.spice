* bb_quantizer

.subckt bb_quantizer VDDA VDDD VSS IN VCM VQP VQN CLK RST CAL HOLD Y2 Y1 Y0 HI LO

* Both top plates are refreshed to VCM after every falling clock edge, with the
* comparators in precharge, so that the refresh and the decision see the same
* comparator charge. RST holds the plates at VCM. While CAL is high the plates
* follow IN instead, with the bits neutral, through the whole low clock phase
* until a few gate delays after the rising edge, which settles them when cold.
* HOLD keeps the last sample.
xdac VDDD VSS VQP VQN VCM IN CLK RST CAL HOLD Y2 Y1 Y0 threshold_high threshold_low bb_capdac

* HI when IN is above the upper threshold, LO when IN is below the lower one
xhigh VDDA VSS CLK IN threshold_high HI high_spare bb_strongarm
xlow VDDA VSS CLK IN threshold_low low_spare LO bb_strongarm

* estimated wire loads
* route from stage 2 to both comparator gates
cin IN VSS 8f
* short routes from the arrays to the comparators
chigh threshold_high VSS 2f
clow threshold_low VSS 2f
* clock spine to two comparators and the array
cclk CLK VSS 10f
* route to both refresh switches
cvcm VCM VSS 4f
* controller routes
ccal CAL VSS 3f
chold HOLD VSS 3f
cy2 Y2 VSS 3f
cy1 Y1 VSS 3f
cy0 Y0 VSS 3f
chi HI VSS 5f
clo LO VSS 5f
* unused outputs loaded like the used ones
cspare_high high_spare VSS 5f
cspare_low low_spare VSS 5f

.ends bb_quantizer
