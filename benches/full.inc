* ------------------------------------------------------------------------------
* full.inc  whole-circuit bench body, clock period from the deck
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp
.include ../spice/venrank_logic.sp
.include ../spice/venrank.sp

.param edge      = 50p
.param release   = {4.25*period}
.param ramp_at   = {104*period}
.param ramp_from = 0.7325
.param ramp_step = 2.5m
.param ramp_n    = 135
.param stop      = {ramp_at + (ramp_n + 4)*period}

* supplies and references, the references as from a buffer
vvdd   vdd    0 {vdd}
vrefhi refhi_s 0 {vrefhi}
rrefhi refhi_s refhi 5
vreflo reflo_s 0 {vreflo}
rreflo reflo_s reflo 5

* clock, rising at half periods
vclk   clk_s 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk   clk_s clk 50

* reset released with VIN at the top of the span
vrst   rst_n 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vtest  test  0 0

* input staircase, one step a period at the CLK fall, through 50 ohm
.func steps(t) {floor((t - ramp_at)/period)}
.func rising(t) {min(1, ((t - ramp_at)/period - steps(t))*period/edge)}
bvin   vin_s 0 v = time < ramp_at ? 1.06 : time < ramp_at + period ?
+ 1.06 + (ramp_from - 1.06)*rising(time) :
+ ramp_from + ramp_step*min(ramp_n - 1, steps(time) - 1 + rising(time))
rvin   vin_s vin 50

xdut vin refhi reflo clk rst_n test dout0 dout1 dout2 dout3 cal_done cal_flag sdo sdo_en vdd 0 venrank

* 50 ps steps at most, so that decisions near a trip come out right
.tran 20p {stop} 0 50p
.save v(clk) v(vin) v(rst_n) v(cal_done) v(cal_flag) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(vdd) v(refhi) v(reflo) i(vvdd) i(vrefhi) i(vreflo)

.control
set wr_singlescale
set wr_vecnames
run
linearize v(clk) v(vin) v(rst_n) v(cal_done) v(cal_flag) v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(refhi) v(reflo) i(vvdd) i(vrefhi) i(vreflo)
wrdata full.dat v(clk) v(vin) v(rst_n) v(cal_done) v(cal_flag) v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(refhi) v(reflo) i(vvdd) i(vrefhi) i(vreflo)
rusage trantime tranpoints
.endc
