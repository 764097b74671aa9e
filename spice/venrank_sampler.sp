* ------------------------------------------------------------------------------
* venrank_sampler.sp  sampling switch with calibration input mux
* ------------------------------------------------------------------------------

* The n side of each switch is the native 3.3 V nfet. Its threshold is near zero, so it
* conducts over 0.70 to 1.10 V at ss, 1.71 V and -40 C, where a thin-oxide nfet (lvt
* included) is almost off at 1.0 V. Junction areas assume folded fingers with 0.29 um
* contacted stripes.

* ==============================================================================
* gates
* ==============================================================================
.subckt venrank_sampler_inv A Y VDD VSS wn=1 wp=2
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends venrank_sampler_inv

.subckt venrank_sampler_nand A B Y VDD VSS wn=3 wp=16
Xna Y   A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa Y   A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb Y   B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends venrank_sampler_nand

* ==============================================================================
* switches
* ==============================================================================
* A is the source side and B the hold side. Each dummy has both ends on its node and
* turns on as the switch turns off, taking back channel charge and gate feedthrough.
* Dummy widths were set in simulation, since the share of charge that reaches C_H
* depends on the source impedance.

* VIN path, 50 ohm source
* The dummies are driven by inverters from the switch gates, which keeps the pass-gate
* load off ONB and so off the sampling edge.
.subckt venrank_sampler_vin_switch A B ON ONB VDD VSS
Xn A ON B VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ about 25 ohm, bandwidth against 50 ohm and C_H
Xp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ shortest lvt pfet, helps at the top of the range
Xnd B dummyn B VSS sky130_fd_pr__nfet_03v3_nvt w=65 l=0.5 nf=10 ad=9.425 as=11.31 pd=67.9 ps=81.48  $ 0.65 of the switch, pedestal near zero at 0.9 V
Xpd B dummyp B VDD sky130_fd_pr__pfet_01v8_lvt w=7.8 l=0.35 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76  $ same share as the n dummy
Xdn ON  dummyn VDD VSS venrank_sampler_inv wn=2 wp=8  $ rise edge, about 130 fF of dummy gate
Xdp ONB dummyp VDD VSS venrank_sampler_inv wn=2 wp=2
.ends venrank_sampler_vin_switch

* VDAC path, about 300 ohm of ladder and decoder behind it
* The n dummies take ONB through an always-on pass gate whose delay matches the inverter
* that makes ON, and the p dummies take ON, so they turn on with the switch edge.
.subckt venrank_sampler_dac_switch A B ON ONB VDD VSS
Xn A ON B VSS sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ about 80 ohm, small against the ladder
Xp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ helps at the top of the range
Xnd B dummyn B VSS sky130_fd_pr__nfet_03v3_nvt w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ half the switch
Xpd B ON B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ half the switch

* VDAC-side dummies
* Without them the opening dumps its other half of the charge into VDAC, and through
* the decoder into every tap just as the comparators are strobed.
Xnda A dummyn A VSS sky130_fd_pr__nfet_03v3_nvt w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ half the switch
Xpda A ON A VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ half the switch
Xdn dummyn VDD ONB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ follows ONB within about 20 ps
Xdp dummyn VSS ONB VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends venrank_sampler_dac_switch

* ==============================================================================
* sampler
* ==============================================================================
.subckt venrank_sampler VIN VDAC VS CAL CLKS VDD VSS

* input inverters
* The CLKS rise is the sampling edge, so the VIN stages after it are skewed toward the
* edge that turns the switch off. The VDAC switch is turned off slowly on purpose, so
* that its dummies keep pace and little charge reaches the taps.
Xiclk CLKS clksb VDD VSS venrank_sampler_inv wn=4 wp=2  $ 6 um of CLKS load, fast fall
Xical CAL  calb  VDD VSS venrank_sampler_inv wn=1 wp=2  $ static
Xcal  calb calt  VDD VSS venrank_sampler_inv wn=1 wp=2  $ static

* switch enables, high while CLKS is low
Xgvin clksb calb vin_onb VDD VSS venrank_sampler_nand wn=3 wp=16  $ fast rise, drives the p switch
Xgdac clksb calt dac_onb VDD VSS venrank_sampler_nand wn=3 wp=16  $ same as the VIN path
Xdvin vin_onb vin_on VDD VSS venrank_sampler_inv wn=24 wp=8  $ about 250 fF of switch and dummy gate
Xddac dac_onb dac_on VDD VSS venrank_sampler_inv wn=3 wp=4  $ slow fall, see above

* switches
Xsvin VIN  VS vin_on vin_onb VDD VSS venrank_sampler_vin_switch
Xsdac VDAC VS dac_on dac_onb VDD VSS venrank_sampler_dac_switch

* hold capacitor, 3.0 pF at tt
* Four 19.25 um squares of MIM, top plates on VS and bottom plates on VSS. C_H is set by
* the kickback of 49 unused comparators, 49 x 0.3 fC / 3 pF = 4.9 mV.
Xhold0 VS VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25
Xhold1 VS VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25
Xhold2 VS VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25
Xhold3 VS VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25

* wire load estimates
* VS runs about 200 um to the comparator array, each enable net about 40 um.
CwVS      VS      VSS 30f
Cwvin_on  vin_on  VSS 6f
Cwvin_onb vin_onb VSS 6f
Cwdac_on  dac_on  VSS 6f
Cwdac_onb dac_onb VSS 6f

.ends venrank_sampler
