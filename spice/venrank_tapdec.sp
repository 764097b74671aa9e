* ------------------------------------------------------------------------------
* venrank_tapdec.sp  two-level tap decoder, 9 x 9 transmission gates
* ------------------------------------------------------------------------------

* The n side of every gate is the native 3.3 V nfet, whose threshold is near zero, so it
* conducts from 0.70 to 1.10 V at ss, 1.71 V and -40 C. Thin-oxide nfets, lvt included,
* are nearly off at 1.0 V there. Junction areas assume folded fingers with 0.29 um
* contacted stripes.

* ==============================================================================
* select driver
* ==============================================================================
* ON comes through one inverter and ONB through an always-on pass gate from the same
* node, so the n and p gates of a switch swing together.
.subckt venrank_tapdec_select IN ON ONB VDD VSS wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
* input inverter and buffer, about 2 fF on IN
Xn0 a   IN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0 a   IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 b   a   VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp1 b   a   VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn2 c   b   VSS VSS sky130_fd_pr__nfet_01v8 w={wcn} l=0.15 ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
Xp2 c   b   VDD VDD sky130_fd_pr__pfet_01v8 w={wcp} l=0.15 ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* n gates
Xn3 ON  c   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp3 ON  c   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* p gates, through a pass gate that matches the inverter delay
Xn4 ONB VDD c   VSS sky130_fd_pr__nfet_01v8 w={wtn} l=0.15 ad={wtn*0.29} as={wtn*0.29} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}
Xp4 ONB VSS c   VDD sky130_fd_pr__pfet_01v8 w={wtp} l=0.15 ad={wtp*0.29} as={wtp*0.29} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
.ends venrank_tapdec_select

* ==============================================================================
* switches
* ==============================================================================
* Each edge of a fine select couples up to about 0.9 fC a micron of native width into
* each of nine taps, so the fine switches are kept as small as DAC settling allows.

* tap side is A, about 75 ohm worst case
.subckt venrank_tapdec_fine A B ON ONB VDD VSS
Xn A ON B VSS sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ conducts over the whole range
Xp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16  $ shortest lvt pfet, adds at the top
.ends venrank_tapdec_fine

* group side is A, about 40 ohm worst case
.subckt venrank_tapdec_coarse A B ON ONB VDD VSS
Xn A ON B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ twice the fine width, one in series per path
Xp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74  $ half the native, as in the fine switch
.ends venrank_tapdec_coarse

* ==============================================================================
* decoder
* ==============================================================================
.subckt venrank_tapdec
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40
+ T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80
+ VDAC
+ SELC0 SELC1 SELC2 SELC3 SELC4 SELC5 SELC6 SELC7 SELC8
+ SELF0 SELF1 SELF2 SELF3 SELF4 SELF5 SELF6 SELF7 SELF8
+ VDD VSS

* fine selects, each driving nine switches (about 0.6 pF on ON, 0.4 pF on ONB)
Xself0 SELF0 fine0 fineb0 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
Xself1 SELF1 fine1 fineb1 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
Xself2 SELF2 fine2 fineb2 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
Xself3 SELF3 fine3 fineb3 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
Xself4 SELF4 fine4 fineb4 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
Xself5 SELF5 fine5 fineb5 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
Xself6 SELF6 fine6 fineb6 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
Xself7 SELF7 fine7 fineb7 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24
Xself8 SELF8 fine8 fineb8 VDD VSS venrank_tapdec_select wn=8 wp=16 wcn=12 wcp=24 wtn=12 wtp=24

* coarse selects, one switch each
Xselc0 SELC0 coarse0 coarseb0 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12
Xselc1 SELC1 coarse1 coarseb1 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12
Xselc2 SELC2 coarse2 coarseb2 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12
Xselc3 SELC3 coarse3 coarseb3 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12
Xselc4 SELC4 coarse4 coarseb4 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12
Xselc5 SELC5 coarse5 coarseb5 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12
Xselc6 SELC6 coarse6 coarseb6 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12
Xselc7 SELC7 coarse7 coarseb7 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12
Xselc8 SELC8 coarse8 coarseb8 VDD VSS venrank_tapdec_select wn=4 wp=8 wcn=6 wcp=12 wtn=6 wtp=12

* fine switches, tap 9g+f to group g, and tap 9g+8-f in odd groups
* The fine taps run down in odd groups, so that a step across a group boundary
* changes only the coarse select and the new group node already sits on its tap.
Xf0_0 T0  group0 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf0_1 T1  group0 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf0_2 T2  group0 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf0_3 T3  group0 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf0_4 T4  group0 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf0_5 T5  group0 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf0_6 T6  group0 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf0_7 T7  group0 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf0_8 T8  group0 fine8 fineb8 VDD VSS venrank_tapdec_fine
Xf1_0 T17 group1 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf1_1 T16 group1 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf1_2 T15 group1 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf1_3 T14 group1 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf1_4 T13 group1 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf1_5 T12 group1 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf1_6 T11 group1 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf1_7 T10 group1 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf1_8 T9  group1 fine8 fineb8 VDD VSS venrank_tapdec_fine
Xf2_0 T18 group2 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf2_1 T19 group2 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf2_2 T20 group2 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf2_3 T21 group2 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf2_4 T22 group2 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf2_5 T23 group2 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf2_6 T24 group2 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf2_7 T25 group2 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf2_8 T26 group2 fine8 fineb8 VDD VSS venrank_tapdec_fine
Xf3_0 T35 group3 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf3_1 T34 group3 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf3_2 T33 group3 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf3_3 T32 group3 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf3_4 T31 group3 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf3_5 T30 group3 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf3_6 T29 group3 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf3_7 T28 group3 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf3_8 T27 group3 fine8 fineb8 VDD VSS venrank_tapdec_fine
Xf4_0 T36 group4 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf4_1 T37 group4 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf4_2 T38 group4 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf4_3 T39 group4 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf4_4 T40 group4 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf4_5 T41 group4 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf4_6 T42 group4 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf4_7 T43 group4 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf4_8 T44 group4 fine8 fineb8 VDD VSS venrank_tapdec_fine
Xf5_0 T53 group5 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf5_1 T52 group5 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf5_2 T51 group5 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf5_3 T50 group5 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf5_4 T49 group5 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf5_5 T48 group5 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf5_6 T47 group5 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf5_7 T46 group5 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf5_8 T45 group5 fine8 fineb8 VDD VSS venrank_tapdec_fine
Xf6_0 T54 group6 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf6_1 T55 group6 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf6_2 T56 group6 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf6_3 T57 group6 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf6_4 T58 group6 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf6_5 T59 group6 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf6_6 T60 group6 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf6_7 T61 group6 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf6_8 T62 group6 fine8 fineb8 VDD VSS venrank_tapdec_fine
Xf7_0 T71 group7 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf7_1 T70 group7 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf7_2 T69 group7 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf7_3 T68 group7 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf7_4 T67 group7 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf7_5 T66 group7 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf7_6 T65 group7 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf7_7 T64 group7 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf7_8 T63 group7 fine8 fineb8 VDD VSS venrank_tapdec_fine
Xf8_0 T72 group8 fine0 fineb0 VDD VSS venrank_tapdec_fine
Xf8_1 T73 group8 fine1 fineb1 VDD VSS venrank_tapdec_fine
Xf8_2 T74 group8 fine2 fineb2 VDD VSS venrank_tapdec_fine
Xf8_3 T75 group8 fine3 fineb3 VDD VSS venrank_tapdec_fine
Xf8_4 T76 group8 fine4 fineb4 VDD VSS venrank_tapdec_fine
Xf8_5 T77 group8 fine5 fineb5 VDD VSS venrank_tapdec_fine
Xf8_6 T78 group8 fine6 fineb6 VDD VSS venrank_tapdec_fine
Xf8_7 T79 group8 fine7 fineb7 VDD VSS venrank_tapdec_fine
Xf8_8 T80 group8 fine8 fineb8 VDD VSS venrank_tapdec_fine

* coarse switches
Xc0 group0 VDAC coarse0 coarseb0 VDD VSS venrank_tapdec_coarse
Xc1 group1 VDAC coarse1 coarseb1 VDD VSS venrank_tapdec_coarse
Xc2 group2 VDAC coarse2 coarseb2 VDD VSS venrank_tapdec_coarse
Xc3 group3 VDAC coarse3 coarseb3 VDD VSS venrank_tapdec_coarse
Xc4 group4 VDAC coarse4 coarseb4 VDD VSS venrank_tapdec_coarse
Xc5 group5 VDAC coarse5 coarseb5 VDD VSS venrank_tapdec_coarse
Xc6 group6 VDAC coarse6 coarseb6 VDD VSS venrank_tapdec_coarse
Xc7 group7 VDAC coarse7 coarseb7 VDD VSS venrank_tapdec_coarse
Xc8 group8 VDAC coarse8 coarseb8 VDD VSS venrank_tapdec_coarse

* wire load estimates
* A fine select runs across all nine groups (about 300 um of met2), a group node about
* 60 um, and VDAC about 150 um to the sampler.
Cwfine0  fine0  VSS 40f
Cwfineb0 fineb0 VSS 40f
Cwfine1  fine1  VSS 40f
Cwfineb1 fineb1 VSS 40f
Cwfine2  fine2  VSS 40f
Cwfineb2 fineb2 VSS 40f
Cwfine3  fine3  VSS 40f
Cwfineb3 fineb3 VSS 40f
Cwfine4  fine4  VSS 40f
Cwfineb4 fineb4 VSS 40f
Cwfine5  fine5  VSS 40f
Cwfineb5 fineb5 VSS 40f
Cwfine6  fine6  VSS 40f
Cwfineb6 fineb6 VSS 40f
Cwfine7  fine7  VSS 40f
Cwfineb7 fineb7 VSS 40f
Cwfine8  fine8  VSS 40f
Cwfineb8 fineb8 VSS 40f
Cwcoarse0  coarse0  VSS 8f
Cwcoarseb0 coarseb0 VSS 8f
Cwcoarse1  coarse1  VSS 8f
Cwcoarseb1 coarseb1 VSS 8f
Cwcoarse2  coarse2  VSS 8f
Cwcoarseb2 coarseb2 VSS 8f
Cwcoarse3  coarse3  VSS 8f
Cwcoarseb3 coarseb3 VSS 8f
Cwcoarse4  coarse4  VSS 8f
Cwcoarseb4 coarseb4 VSS 8f
Cwcoarse5  coarse5  VSS 8f
Cwcoarseb5 coarseb5 VSS 8f
Cwcoarse6  coarse6  VSS 8f
Cwcoarseb6 coarseb6 VSS 8f
Cwcoarse7  coarse7  VSS 8f
Cwcoarseb7 coarseb7 VSS 8f
Cwcoarse8  coarse8  VSS 8f
Cwcoarseb8 coarseb8 VSS 8f
Cwgroup0 group0 VSS 10f
Cwgroup1 group1 VSS 10f
Cwgroup2 group2 VSS 10f
Cwgroup3 group3 VSS 10f
Cwgroup4 group4 VSS 10f
Cwgroup5 group5 VSS 10f
Cwgroup6 group6 VSS 10f
Cwgroup7 group7 VSS 10f
Cwgroup8 group8 VSS 10f
Cwdac VDAC VSS 25f

.ends venrank_tapdec
