venrank trips bench: bisected trips, TEST dump and calibrated transition levels
* ------------------------------------------------------------------------------
* trips.sp  one transient, one mismatch draw, three phases
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp
.include ../spice/venrank_logic.sp
.include ../spice/venrank.sp

.param period = 5n
.param edge   = 50p
.param stop   = {800*period}

* supplies and references, the references as from a buffer
vvdd   vdd    0 {vdd}
vrefhi refhi_s 0 {vrefhi}
rrefhi refhi_s refhi 5
vreflo reflo_s 0 {vreflo}
rreflo reflo_s reflo 5

* clock, rising at half periods
vclk   clk_s 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk   clk_s clk 50

xdut vin refhi reflo clk rst_n test dout0 dout1 dout2 dout3 cal_done cal_flag sdo sdo_en vdd 0 venrank

* ------------------------------------------------------------------------------
* search controller, bench side
* ------------------------------------------------------------------------------
asense [clk xdut.q0 xdut.q9 xdut.q18 xdut.q27 xdut.q36 xdut.q45 xdut.q54 xdut.q63
+ dout0 dout1 dout2 dout3 sdo_en] [dclk dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dd0 dd1 dd2 dd3 dsen] sense
* One threshold: a band would pass X to Icarus, and 1-X-0 is two CLK falls.
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

asearch [dclk dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dd0 dd1 dd2 dd3 dsen]
+ [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15 drst dtest dph0 dph1 dph2] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trips_search.vvp"]
+ delay=10p

adrive [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15 drst dtest dph0 dph1 dph2]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 rst_n test phase0 phase1 phase2] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}

* input DAC: 0.60 V plus 10 uV a code, through 50 ohm
bvin vin_s 0 v = 0.60 + 10u/{vdd}*(v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
+ + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11)
+ + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) + 32768*v(c15))
rvin vin_s vin 50

.tran 20p {stop} 0 200p
.save v(clk) v(xdut.clkc) v(xdut.vs) v(sdo) v(sdo_en) v(refhi) v(reflo)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(phase0) v(phase1) v(phase2)
+ v(xdut.q0) v(xdut.q9) v(xdut.q18) v(xdut.q27) v(xdut.q36) v(xdut.q45) v(xdut.q54) v(xdut.q63)

.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata trips.dat v(clk) v(xdut.clkc) v(xdut.vs) v(sdo) v(sdo_en) v(refhi) v(reflo) v(dout0) v(dout1) v(dout2) v(dout3) v(phase0) v(phase1) v(phase2) v(xdut.q0) v(xdut.q9) v(xdut.q18) v(xdut.q27) v(xdut.q36) v(xdut.q45) v(xdut.q54) v(xdut.q63)
rusage totcputime
.endc
.end
