strobe: sampler opening and comparator strobe after the CLK rise
* ------------------------------------------------------------------------------
* strobe.sp  switch opening against the strobe, and the STB-low hold
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp

* ==============================================================================
* array, all 64 enabled
* ==============================================================================
* The supply net is vpwr because ngspice replaces a net named like the parameter
* vdd with the parameter's text on an instance line this long.
xarray vs
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67
+ t68 t69 t70 t71
+ clkc
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35
+ q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59
+ q60 q61 q62 q63
+ vpwr 0 venrank_array

* capture flop inputs
cq0   q0   0 2f
cq1   q1   0 2f
cq2   q2   0 2f
cq3   q3   0 2f
cq4   q4   0 2f
cq5   q5   0 2f
cq6   q6   0 2f
cq7   q7   0 2f
cq8   q8   0 2f
cq9   q9   0 2f
cq10  q10  0 2f
cq11  q11  0 2f
cq12  q12  0 2f
cq13  q13  0 2f
cq14  q14  0 2f
cq15  q15  0 2f
cq16  q16  0 2f
cq17  q17  0 2f
cq18  q18  0 2f
cq19  q19  0 2f
cq20  q20  0 2f
cq21  q21  0 2f
cq22  q22  0 2f
cq23  q23  0 2f
cq24  q24  0 2f
cq25  q25  0 2f
cq26  q26  0 2f
cq27  q27  0 2f
cq28  q28  0 2f
cq29  q29  0 2f
cq30  q30  0 2f
cq31  q31  0 2f
cq32  q32  0 2f
cq33  q33  0 2f
cq34  q34  0 2f
cq35  q35  0 2f
cq36  q36  0 2f
cq37  q37  0 2f
cq38  q38  0 2f
cq39  q39  0 2f
cq40  q40  0 2f
cq41  q41  0 2f
cq42  q42  0 2f
cq43  q43  0 2f
cq44  q44  0 2f
cq45  q45  0 2f
cq46  q46  0 2f
cq47  q47  0 2f
cq48  q48  0 2f
cq49  q49  0 2f
cq50  q50  0 2f
cq51  q51  0 2f
cq52  q52  0 2f
cq53  q53  0 2f
cq54  q54  0 2f
cq55  q55  0 2f
cq56  q56  0 2f
cq57  q57  0 2f
cq58  q58  0 2f
cq59  q59  0 2f
cq60  q60  0 2f
cq61  q61  0 2f
cq62  q62  0 2f
cq63  q63  0 2f

* ==============================================================================
* sampler on VIN, ladder and decoder at code 40
* ==============================================================================
xsampler vin vdac vs 0 clks vpwr 0 venrank_sampler

xladder refhi reflo
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71
+ t72 t73 t74 t75 t76 t77 t78 t79 t80
+ 0 venrank_ladder

xtapdec
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71
+ t72 t73 t74 t75 t76 t77 t78 t79 t80
+ vdac
+ 0 0 0 0 vpwr 0 0 0 0
+ 0 0 0 0 vpwr 0 0 0 0
+ vpwr 0 venrank_tapdec

xclkbuf clk stb clks clkc vpwr 0 venrank_clkbuf

* ==============================================================================
* sources
* ==============================================================================
* STB falls in the low phase after the second rise, as from a flop on the CLK
* fall, and the last two rises must then move neither clock.
vpwr    vpwr     0 {vdd}
vrefhi  refhi_s  0 {vrefhi}
rrefhi  refhi_s  refhi 5
vreflo  reflo_s  0 {vreflo}
rreflo  reflo_s  reflo 5
vclk    clk_s    0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk    clk_s    clk 50
vstb    stb      0 pwl(0 {vdd} 10.35n {vdd} 10.41n 0)
vin     vin_s    0 dc 0.9
rin     vin_s    vin 50

* ==============================================================================
* timing at the second rise
* ==============================================================================
.tran 5p 20n 0 10p
.meas tran t_clks    trig v(clk) val={vdd/2} td=5n rise=1 targ v(clks)              val={vdd/2} td=5n rise=1
.meas tran t_on      trig v(clk) val={vdd/2} td=5n rise=1 targ v(xsampler.on)       val={vdd/2} td=5n fall=1
.meas tran t_onb     trig v(clk) val={vdd/2} td=5n rise=1 targ v(xsampler.onb)      val={vdd/2} td=5n rise=1
.meas tran t_clkc    trig v(clk) val={vdd/2} td=5n rise=1 targ v(clkc)              val={vdd/2} td=5n rise=1
.meas tran t_tail0   trig v(clk) val={vdd/2} td=5n rise=1 targ v(xarray.xc0.clk)    val={vdd/2} td=5n rise=1
.meas tran t_tail63  trig v(clk) val={vdd/2} td=5n rise=1 targ v(xarray.xc63.clk)   val={vdd/2} td=5n rise=1
.meas tran open_to_tail_ps param='1e12*(min(t_tail0, t_tail63) - max(t_on, t_onb))'
.meas tran skew_ps    param='1e12*abs(t_tail63 - t_tail0)'

* both clocks idle with STB low
.meas tran clks_idle_v max v(clks) from=12n to=20n
.meas tran clkc_idle_v max v(clkc) from=12n to=20n
.end
