* ------------------------------------------------------------------------------
* venrank_clkbuf.sp  sampler clock and comparator strobe drivers
* ------------------------------------------------------------------------------
.subckt venrank_clkbuf CLK STB CLKS CLKC VDD VSS

* sampler clock gate
* STB gates the sampler clock as well as the strobe, so with STB low the switch
* stays closed and tracks.
XMSGN1 sg1   CLK   VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMSGN2 spb   STB   sg1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMSGP1 spb   CLK   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSGP2 spb   STB   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sampler clock driver
* sized for the sampler input inverter (36 um of gate) and 60 um of wire
XMSN   CLKS  spb   VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMSP   CLKS  spb   VDD VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* strobe gate
XMGN1  cg1   CLK   VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMGN2  cpb   STB   cg1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMGP1  cpb   CLK   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGP2  cpb   STB   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strobe delay
* Two long-channel inverters hold the strobe back until the sampler's switch is
* open and VS has settled. Their delay follows the sampler's driver chain across
* corners, since both are plain CMOS stages.
XMD1N  cd1   cpb   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1P  cd1   cpb   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2N  cd2   cd1   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2P  cd2   cd1   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strobe driver
* sized for the array strobe input (11 um of gate) and 50 um of wire
XMBN   CLKC  cd2   VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMBP   CLKC  cd2   VDD VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* wire loads
* local metal estimates, a few um a net
CWS    spb   VSS 0.5f
CWP    cpb   VSS 0.5f
.ends venrank_clkbuf
