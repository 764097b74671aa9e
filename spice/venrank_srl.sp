* ------------------------------------------------------------------------------
* venrank_srl.sp  set-reset latch holding one comparator decision
* ------------------------------------------------------------------------------
.subckt venrank_srl S R EN Q VDD VSS

* enable inverter
XMEN  enb   EN    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP  enb   EN    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR latch
* Internal nets avoid the names q and qb, which SPICE would merge with the port Q.
XMAN1 mem   R     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 mem   memb  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP1 ma    R     VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 mem   memb  ma   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN1 memb  S     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 memb  mem   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 mb    S     VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP2 memb  mem   mb   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output gate
* Q = NOR (memb, enb), so EN low holds Q low whatever the latch holds.
* Series pull-up at three times minimum for the Q line and capture flop.
XMON1 Q     memb  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 Q     enb   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 oa    enb   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMOP2 Q     memb  oa   VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10

* wire loads
* local metal estimates, a few um a net
CWM   mem   VSS  0.3f
CWMB  memb  VSS  0.3f
.ends venrank_srl
