* ------------------------------------------------------------------------------
* venrank_cmp.sp  StrongARM comparator with strobe enable
* ------------------------------------------------------------------------------
.subckt venrank_cmp INP INN CLKC EN OUTP OUTN VDD VSS

* strobe gate
* NAND with a wider series pull-down, since its falling edge starts the strobe
XMGN1 ng1  CLKC VSS  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMGN2 clkn EN   ng1  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMGP1 clkn CLKC VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP2 clkn EN   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strobe inverter
* sized for the tail, precharge and neutraliser gates
XMSN  clk  clkn VSS  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMSP  clk  clkn VDD  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10

* input pair and tail
* The narrowest lvt device at L = 0.15 um has a 0.70 V threshold at ss -40 C and
* carries about 1 uA at the 0.74 V bottom tap, so it cannot decide in time. At
* L = 0.35 um the threshold is 130 mV lower, and three times the minimum width
* brings the bottom-tap decision near 1 ns there. At W = 0.84 um the margin
* on the 1.5 ns limit was only 0.2 ns.
XM1   dp   INP  tail VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XM2   dn   INN  tail VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
* tail stays in triode and sets no current limit
XMT   tail clk  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* regenerative latch
* lvt cross-coupled pair so that regeneration starts before dp falls far
XM3   lp   ln   dp   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4   ln   lp   dn   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5   lp   ln   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6   ln   lp   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge
* dp and dn are precharged as well as lp and ln. Left to recover through the
* latch, they started each decision from a level set by the previous one, which
* moved the trips in the array by up to 16 mV at fast_hot.
XM7   lp   clk  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8   ln   clk  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9   dp   clk  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10  dn   clk  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kickback neutralisers
* The channel of each dummy vanishes as the strobe rises while the channel of
* the input device forms, so most of the charge drawn from the input returns.
* A gate area close to the input device's tracks its channel charge over the
* input range. L was set on the array kickback bench, and the minimum width
* keeps the added overlap small.
XMD1  clk  INP  clk  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2  clk  INN  clk  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* lp falls when INP is above INN, so OUTP is the inverse of lp
XMON1 OUTP lp   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 OUTP lp   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 OUTN ln   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP2 OUTN ln   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends venrank_cmp
