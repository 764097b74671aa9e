venrank strobe timing: sampler opening against the comparator strobe
* ------------------------------------------------------------------------------
* strobe.sp  switch opening and strobe arrival after the CLK rise
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp
vvpwr vpwr 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_s clk 50
vstb stb 0 {vdd}
vcal cal 0 0
vin vin_s 0 0.9
rvin vin_s vin 50
vdac vdac 0 0.9
vt8 t8 0 0.7400
vt9 t9 0 0.7450
vt10 t10 0 0.7500
vt11 t11 0 0.7550
vt12 t12 0 0.7600
vt13 t13 0 0.7650
vt14 t14 0 0.7700
vt15 t15 0 0.7750
vt16 t16 0 0.7800
vt17 t17 0 0.7850
vt18 t18 0 0.7900
vt19 t19 0 0.7950
vt20 t20 0 0.8000
vt21 t21 0 0.8050
vt22 t22 0 0.8100
vt23 t23 0 0.8150
vt24 t24 0 0.8200
vt25 t25 0 0.8250
vt26 t26 0 0.8300
vt27 t27 0 0.8350
vt28 t28 0 0.8400
vt29 t29 0 0.8450
vt30 t30 0 0.8500
vt31 t31 0 0.8550
vt32 t32 0 0.8600
vt33 t33 0 0.8650
vt34 t34 0 0.8700
vt35 t35 0 0.8750
vt36 t36 0 0.8800
vt37 t37 0 0.8850
vt38 t38 0 0.8900
vt39 t39 0 0.8950
vt40 t40 0 0.9000
vt41 t41 0 0.9050
vt42 t42 0 0.9100
vt43 t43 0 0.9150
vt44 t44 0 0.9200
vt45 t45 0 0.9250
vt46 t46 0 0.9300
vt47 t47 0 0.9350
vt48 t48 0 0.9400
vt49 t49 0 0.9450
vt50 t50 0 0.9500
vt51 t51 0 0.9550
vt52 t52 0 0.9600
vt53 t53 0 0.9650
vt54 t54 0 0.9700
vt55 t55 0 0.9750
vt56 t56 0 0.9800
vt57 t57 0 0.9850
vt58 t58 0 0.9900
vt59 t59 0 0.9950
vt60 t60 0 1.0000
vt61 t61 0 1.0050
vt62 t62 0 1.0100
vt63 t63 0 1.0150
vt64 t64 0 1.0200
vt65 t65 0 1.0250
vt66 t66 0 1.0300
vt67 t67 0 1.0350
vt68 t68 0 1.0400
vt69 t69 0 1.0450
vt70 t70 0 1.0500
vt71 t71 0 1.0550
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
ven4 en4 0 {vdd}
ven5 en5 0 {vdd}
ven6 en6 0 {vdd}
ven7 en7 0 {vdd}
ven8 en8 0 {vdd}
ven9 en9 0 {vdd}
ven10 en10 0 {vdd}
ven11 en11 0 {vdd}
ven12 en12 0 {vdd}
ven13 en13 0 {vdd}
ven14 en14 0 {vdd}
ven15 en15 0 {vdd}
ven16 en16 0 {vdd}
ven17 en17 0 {vdd}
ven18 en18 0 {vdd}
ven19 en19 0 {vdd}
ven20 en20 0 {vdd}
ven21 en21 0 {vdd}
ven22 en22 0 {vdd}
ven23 en23 0 {vdd}
ven24 en24 0 {vdd}
ven25 en25 0 {vdd}
ven26 en26 0 {vdd}
ven27 en27 0 {vdd}
ven28 en28 0 {vdd}
ven29 en29 0 {vdd}
ven30 en30 0 {vdd}
ven31 en31 0 {vdd}
ven32 en32 0 {vdd}
ven33 en33 0 {vdd}
ven34 en34 0 {vdd}
ven35 en35 0 {vdd}
ven36 en36 0 {vdd}
ven37 en37 0 {vdd}
ven38 en38 0 {vdd}
ven39 en39 0 {vdd}
ven40 en40 0 {vdd}
ven41 en41 0 {vdd}
ven42 en42 0 {vdd}
ven43 en43 0 {vdd}
ven44 en44 0 {vdd}
ven45 en45 0 {vdd}
ven46 en46 0 {vdd}
ven47 en47 0 {vdd}
ven48 en48 0 {vdd}
ven49 en49 0 {vdd}
ven50 en50 0 {vdd}
ven51 en51 0 {vdd}
ven52 en52 0 {vdd}
ven53 en53 0 {vdd}
ven54 en54 0 {vdd}
ven55 en55 0 {vdd}
ven56 en56 0 {vdd}
ven57 en57 0 {vdd}
ven58 en58 0 {vdd}
ven59 en59 0 {vdd}
ven60 en60 0 {vdd}
ven61 en61 0 {vdd}
ven62 en62 0 {vdd}
ven63 en63 0 {vdd}
xclk clk stb clks clkc vpwr 0 venrank_clkbuf
xs vin vdac vs cal clks vpwr 0 venrank_sampler
xa vs t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 clkc en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 vpwr 0 venrank_array
.tran 10p 12n
.meas tran t_open trig v(clk) val={vdd/2} rise=2 targ v(xs.vin_on) val={vdd/2} fall=2
.meas tran t_clkc trig v(clk) val={vdd/2} rise=2 targ v(clkc) val={vdd/2} rise=2
.meas tran t_stb0 trig v(clk) val={vdd/2} rise=2 targ v(xa.xc0.clk) val={vdd/2} rise=2
.meas tran t_stb63 trig v(clk) val={vdd/2} rise=2 targ v(xa.xc63.clk) val={vdd/2} rise=2
.end
