sampler_bw: small-signal bandwidth of the VIN path while tracking
* ------------------------------------------------------------------------------
* sampler_bw.sp  VIN path bandwidth, pedestal and opening delay
* ------------------------------------------------------------------------------

* ==============================================================================
* supplies
* ==============================================================================
* The supply net is not called vdd: ngspice turns a node named like a parameter into
* that parameter on an instance line of more than 100 nodes.
vsupply avdd 0 {vdd}
vtaps taps 0 0.9

* Clock low at the operating point, so the AC analysis sees the switch tracking.
* STB is high so that the switch opens in the transient, and the comparators are
* disabled so that the pedestal holds no kickback. Their input load while tracking
* is the same as when enabled.
vclk clk_source 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
rclk clk_source clk 50
xclkbuf clk avdd clks clkc avdd 0 venrank_clkbuf
.include ../spice/venrank_array.sp

* ==============================================================================
* input at 0.74 V through 50 ohm, CAL low
* ==============================================================================
vin_low source_low 0 dc 0.74 ac 1
rin_low source_low vin_low 50
xsampler_low vin_low taps vs_low 0 clks avdd 0 venrank_sampler

* comparator array, disabled, as the load on VS
xarray_low vs_low
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ clkc
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0_low q1_low q2_low q3_low q4_low q5_low q6_low q7_low q8_low q9_low q10_low q11_low q12_low q13_low q14_low q15_low
+ q16_low q17_low q18_low q19_low q20_low q21_low q22_low q23_low q24_low q25_low q26_low q27_low q28_low q29_low q30_low q31_low
+ q32_low q33_low q34_low q35_low q36_low q37_low q38_low q39_low q40_low q41_low q42_low q43_low q44_low q45_low q46_low q47_low
+ q48_low q49_low q50_low q51_low q52_low q53_low q54_low q55_low q56_low q57_low q58_low q59_low q60_low q61_low q62_low q63_low
+ avdd 0 venrank_array

* ==============================================================================
* input at 0.90 V through 50 ohm, CAL low
* ==============================================================================
vin_mid source_mid 0 dc 0.9 ac 1
rin_mid source_mid vin_mid 50
xsampler_mid vin_mid taps vs_mid 0 clks avdd 0 venrank_sampler

* comparator array, disabled, as the load on VS
xarray_mid vs_mid
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ clkc
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0_mid q1_mid q2_mid q3_mid q4_mid q5_mid q6_mid q7_mid q8_mid q9_mid q10_mid q11_mid q12_mid q13_mid q14_mid q15_mid
+ q16_mid q17_mid q18_mid q19_mid q20_mid q21_mid q22_mid q23_mid q24_mid q25_mid q26_mid q27_mid q28_mid q29_mid q30_mid q31_mid
+ q32_mid q33_mid q34_mid q35_mid q36_mid q37_mid q38_mid q39_mid q40_mid q41_mid q42_mid q43_mid q44_mid q45_mid q46_mid q47_mid
+ q48_mid q49_mid q50_mid q51_mid q52_mid q53_mid q54_mid q55_mid q56_mid q57_mid q58_mid q59_mid q60_mid q61_mid q62_mid q63_mid
+ avdd 0 venrank_array

* ==============================================================================
* input at 1.06 V through 50 ohm, CAL low
* ==============================================================================
vin_high source_high 0 dc 1.06 ac 1
rin_high source_high vin_high 50
xsampler_high vin_high taps vs_high 0 clks avdd 0 venrank_sampler

* comparator array, disabled, as the load on VS
xarray_high vs_high
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps taps
+ clkc
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0_high q1_high q2_high q3_high q4_high q5_high q6_high q7_high q8_high q9_high q10_high q11_high q12_high q13_high q14_high q15_high
+ q16_high q17_high q18_high q19_high q20_high q21_high q22_high q23_high q24_high q25_high q26_high q27_high q28_high q29_high q30_high q31_high
+ q32_high q33_high q34_high q35_high q36_high q37_high q38_high q39_high q40_high q41_high q42_high q43_high q44_high q45_high q46_high q47_high
+ q48_high q49_high q50_high q51_high q52_high q53_high q54_high q55_high q56_high q57_high q58_high q59_high q60_high q61_high q62_high q63_high
+ avdd 0 venrank_array

.control
save v(vs_low) v(vs_mid) v(vs_high)
ac dec 500 10meg 10g

* -3 dB point of each level, interpolated in log frequency
let f3db = vector(3)
let k = 0
let gain = abs(v(vs_low)) / abs(v(vs_low)[0])
let k = mean(gain gt 0.70711) * length(gain)
let share = (gain[k - 1] - 0.70711) / (gain[k - 1] - gain[k])
let f3db[0] = real(frequency[k - 1]) * exp(share * ln(real(frequency[k]) / real(frequency[k - 1])))
let gain = abs(v(vs_mid)) / abs(v(vs_mid)[0])
let k = mean(gain gt 0.70711) * length(gain)
let share = (gain[k - 1] - 0.70711) / (gain[k - 1] - gain[k])
let f3db[1] = real(frequency[k - 1]) * exp(share * ln(real(frequency[k]) / real(frequency[k - 1])))
let gain = abs(v(vs_high)) / abs(v(vs_high)[0])
let k = mean(gain gt 0.70711) * length(gain)
let share = (gain[k - 1] - 0.70711) / (gain[k - 1] - gain[k])
let f3db[2] = real(frequency[k - 1]) * exp(share * ln(real(frequency[k]) / real(frequency[k - 1])))
let f3db_ghz = vecmin(f3db) / 1e9
echo "f3db_ghz = $&f3db_ghz"

* pedestal of the first hold, and the delay from the CLK rise to the switch opening
save v(vs_low) v(vs_mid) v(vs_high) v(xsampler_mid.on)
tran 10p 4n
linearize
let pedestal = vector(3)
let pedestal[0] = (v(vs_low)[350] - v(vs_low)[250]) * 1000
let pedestal[1] = (v(vs_mid)[350] - v(vs_mid)[250]) * 1000
let pedestal[2] = (v(vs_high)[350] - v(vs_high)[250]) * 1000
let pedestal_max_mv = vecmax(abs(pedestal))
let half = v(xsampler_mid.on)[0] / 2
let open_delay_ps = (vecmax((v(xsampler_mid.on) gt half) * time) - 2.5n) * 1e12
echo "pedestal_max_mv = $&pedestal_max_mv"
echo "open_delay_ps = $&open_delay_ps"
.endc

.end
