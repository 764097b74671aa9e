* ------------------------------------------------------------------------------
* venrank_clkbuf.sp  sampler clock and comparator strobe drivers
* ------------------------------------------------------------------------------
.subckt venrank_clkbuf CLK STB CLKS CLKC VDD VSS

* sampler clock
XMIN  clkb  CLK   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP  clkb  CLK   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sized for the sampler input inverter (about 3 um of gate) and 60 um of wire
XMSN  CLKS  clkb  VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMSP  CLKS  clkb  VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* strobe gate
* NAND (CLK, STB) is the input gate of both pins, and two stages put CLKC
* 75 to 130 ps after the CLK rise across the corners.
XMGN1 cg1   CLK   VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMGN2 cpb   STB   cg1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMGP1 cpb   CLK   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGP2 cpb   STB   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strobe driver
* sized for the array strobe input (11 um of gate) and 50 um of wire
XMBN  CLKC  cpb   VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMBP  CLKC  cpb   VDD VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* wire loads
* local metal estimates, a few um a net
CWB   clkb  VSS 0.5f
CWP   cpb   VSS 0.5f
.ends venrank_clkbuf
