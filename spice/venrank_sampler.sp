* ------------------------------------------------------------------------------
* venrank_sampler.sp  sampling switch behind a static input mux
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

* always-on pass gate, the same delay as an inverter of the same size
.subckt venrank_sampler_pass A Y VDD VSS wn=1 wp=2
Xn Y VDD A VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp Y VSS A VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends venrank_sampler_pass

* ==============================================================================
* switches
* ==============================================================================
.subckt venrank_sampler_mux_vin A B ON ONB VDD VSS
Xn A ON B VSS sky130_fd_pr__nfet_03v3_nvt w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2  $ about 6 ohm, static
Xp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
.ends venrank_sampler_mux_vin

.subckt venrank_sampler_mux_dac A B ON ONB VDD VSS
Xn A ON B VSS sky130_fd_pr__nfet_03v3_nvt w=45 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16  $ about 55 ohm, small against the ladder
Xp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends venrank_sampler_mux_dac

* A is the mux side and B the hold side. A half-size dummy on each side, with both
* ends on its node, turns on as the switch turns off. Its gate is the opposite
* switch gate, so the two edges coincide and each side gets back its half of the
* channel charge and gate feedthrough, whatever the source impedance behind A.
.subckt venrank_sampler_switch A B ON ONB VDD VSS
Xn  A ON  B VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ about 25 ohm
Xp  A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ helps at the top of the range
Xnb B ONB B VSS sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xpb B ON  B VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xna A ONB A VSS sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xpa A ON  A VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends venrank_sampler_switch

* ==============================================================================
* sampler
* ==============================================================================
.subckt venrank_sampler VIN VDAC VS CAL CLKS VDD VSS

* input mux, set by CAL
* CALB carries about 1 pF of VIN mux gate, and its inverter is sized to settle it
* well inside the three-cycle dwell on code 0.
Xical CAL  calb VDD VSS venrank_sampler_inv wn=8 wp=16
Xcal  calb calt VDD VSS venrank_sampler_inv wn=2 wp=4
Xmvin VIN  mux  calb calt VDD VSS venrank_sampler_mux_vin
Xmdac VDAC mux  calt calb VDD VSS venrank_sampler_mux_dac

* switch drivers, ON high while CLKS is low
* ON and ONB each have their own final inverter, fed from the same node through an
* inverter and through a pass gate, so the two gates of the switch and its dummies
* move together. Each carries about 0.3 pF of switch and dummy gate.
Xclk  CLKS   clkb   VDD VSS venrank_sampler_inv  wn=12 wp=24
Xond  clkb   ond    VDD VSS venrank_sampler_inv  wn=12 wp=24
Xonbd clkb   onbd   VDD VSS venrank_sampler_pass wn=12 wp=24
Xon   ond    on     VDD VSS venrank_sampler_inv  wn=40 wp=20  $ ON falls to open the switch
Xonb  onbd   onb    VDD VSS venrank_sampler_inv  wn=12 wp=80  $ ONB rises to open it

* switch
Xsw mux VS on onb VDD VSS venrank_sampler_switch

* mux node capacitor, 1 pF
* The turn-off charge splits between VS and the mux node by their impedances. The
* capacitor makes the mux node look the same behind 50 ohm and behind the ladder for
* the length of the gate edge, which keeps the held levels of the two paths within
* 1 mV. With the mux resistance it costs about 30 % of the VIN bandwidth.
Xmuxcap mux VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* hold capacitor, 3.0 pF at tt
* Four 19.25 um squares of MIM, top plates on VS and bottom plates on VSS. C_H is set by
* the kickback of 49 unused comparators, 49 x 0.3 fC / 3 pF = 4.9 mV.
Xhold0 VS VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25
Xhold1 VS VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25
Xhold2 VS VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25
Xhold3 VS VSS sky130_fd_pr__cap_mim_m3_1 w=19.25 l=19.25

* wire load estimates
* VS runs about 200 um to the comparator array, the gate nets about 40 um each.
CwVS  VS  VSS 30f
Cwmux mux VSS 10f
Cwon  on  VSS 6f
Cwonb onb VSS 6f

.ends venrank_sampler
