cost: CPU seconds a strobed cycle of the whole circuit
* ------------------------------------------------------------------------------
* cost.sp  CPU time of 20 strobed whole-circuit cycles
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp
.include ../spice/venrank_logic.sp
.include ../spice/venrank.sp

.param period  = 5n
.param edge    = 50p
.param release = {4.25*period}

* supplies and references, the references as from a buffer
vvdd   vdd    0 {vdd}
vrefhi refhi_s 0 {vrefhi}
rrefhi refhi_s refhi 5
vreflo reflo_s 0 {vreflo}
rreflo reflo_s reflo 5

* clock, rising at half periods, smooth as in the trips bench
bclk   clk_s 0 v = {vdd}*0.5*(1 + tanh(35*sin(2*pi*(time/period - 0.5))))
rclk   clk_s clk 50

* calibration starts at the fourth rise, so every cycle strobes all 64
vrst   rst_n 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vtest  test  0 0
vvin   vin_s 0 0.9
rvin   vin_s vin 50

xdut vin refhi reflo clk rst_n test dout0 dout1 dout2 dout3 cal_done cal_flag sdo sdo_en vdd 0 venrank

.save v(clk) v(cal_done)

* The first four cycles carry the operating point and the reset release, so
* the cost is taken over the 20 cycles after them. The print step is 50 ps,
* because ngspice passes over some pauses with 20 ps.
.control
stop when time = 20n
tran 50p 120n 0 50p
rusage trantime tranpoints
resume
rusage trantime tranpoints
.endc
.end
