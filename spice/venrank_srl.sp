* ------------------------------------------------------------------------------
* venrank_srl.sp  set-reset latch holding one comparator decision
* ------------------------------------------------------------------------------
.subckt venrank_srl S R Q VDD VSS

* NOR latch
* Q is the latch node itself. A disabled comparator takes no strobe, so its
* latch keeps the last decision, and the engine masks Q with EN.
XMAN1 Q     R     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 Q     memb  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 memb  S     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 memb  Q     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 mb    S     VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP2 memb  Q     mb   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Q side pull-up at 1.5 times the other side for the Q line and capture flop
XMAP1 ma    R     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMAP2 Q     memb  ma   VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10

.ends venrank_srl
