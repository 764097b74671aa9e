sampler_timing: switch turn-off, strobe and held level in calibration and conversion
* ------------------------------------------------------------------------------
* sampler_timing.sp  hold timing and mode shift of the sampler
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp

* ==============================================================================
* array
* ==============================================================================
* The supply net is vpwr because ngspice replaces a net named like the parameter
* vdd with the parameter's text on an instance line this long. The nominal
* comparators (c = 4k) are enabled from ennom and the other 49 from enrest.
xarray vs
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67
+ t68 t69 t70 t71
+ clkc
+ enrest enrest enrest enrest ennom enrest enrest enrest ennom enrest enrest enrest
+ ennom enrest enrest enrest ennom enrest enrest enrest ennom enrest enrest enrest
+ ennom enrest enrest enrest ennom enrest enrest enrest ennom enrest enrest enrest
+ ennom enrest enrest enrest ennom enrest enrest enrest ennom enrest enrest enrest
+ ennom enrest enrest enrest ennom enrest enrest enrest ennom enrest enrest enrest
+ ennom enrest enrest enrest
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
* sampler, ladder and decoder
* ==============================================================================
xsampler vin vdac vs cal clks vpwr 0 venrank_sampler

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
+ selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 selc8
+ self0 self1 self2 self3 self4 self5 self6 self7 self8
+ vpwr 0 venrank_tapdec

xclkbuf clk stb clks clkc vpwr 0 venrank_clkbuf

* ==============================================================================
* sources
* ==============================================================================
vpwr    vpwr     0 {vdd}
vrefhi  refhi_s  0 {vrefhi}
rrefhi  refhi_s  refhi 5
vreflo  reflo_s  0 {vreflo}
rreflo  reflo_s  reflo 5
vclk    clk_s    0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk    clk_s    clk 50
vin     vin_s    0 dc 0.9
rin     vin_s    vin 50

* static controls, set by the control block for each run
vstb    stb      0 {vdd}
vcal    cal      0 dc 0
vennom  ennom    0 dc 0
venrest enrest   0 dc 0
vselc0 selc0 0 dc 0
vselc1 selc1 0 dc 0
vselc2 selc2 0 dc 0
vselc3 selc3 0 dc 0
vselc4 selc4 0 dc 0
vselc5 selc5 0 dc 0
vselc6 selc6 0 dc 0
vselc7 selc7 0 dc 0
vselc8 selc8 0 dc 0
vself0 self0 0 dc 0
vself1 self1 0 dc 0
vself2 self2 0 dc 0
vself3 self3 0 dc 0
vself4 self4 0 dc 0
vself5 self5 0 dc 0
vself6 self6 0 dc 0
vself7 self7 0 dc 0
vself8 self8 0 dc 0

* ==============================================================================
* runs
* ==============================================================================
* Codes 12, 40 and 68 put the level on V_1, V_8 and V_15, where comparators 4, 32
* and 60 sit on their own taps. Each level runs in calibration (CAL high, 64
* enabled) and in conversion (CAL low, 15 enabled), each once strobed and once
* with every comparator disabled as the settling reference. In calibration VIN
* sits at 1.8 V less the level, so isolation of the idle input counts too. The
* figures come from the second hold phase of each run (meas.sampler_timing).
.control
set wr_singlescale
set wr_vecnames
let supply = @vpwr[dc]
let run = 0

foreach code 12 40 68
  if $code = 12
    set group = 1
    set fine = 5
  end
  if $code = 40
    set group = 4
    set fine = 4
  end
  if $code = 68
    set group = 7
    set fine = 3
  end
  let level = 0.7 + 0.005 * $code
  alter vselc$group dc = $&supply
  alter vself$fine dc = $&supply

  foreach calibrating 1 0
    foreach strobed 1 0
      if $calibrating = 1
        alter vcal dc = $&supply
        let vin_level = 1.8 - level
        alter vin dc = $&vin_level
        alter venrest dc = $&supply
      else
        alter vcal dc = 0
        alter vin dc = $&level
        alter venrest dc = 0
      end
      alter vennom dc = $&supply
      if $strobed = 0
        alter vennom dc = 0
        alter venrest dc = 0
      end

      save v(clk) v(clks) v(clkc) v(xsampler.on) v(xsampler.onb) v(vs) v(vin_s) v(vdac) v(t12) v(t40) v(t68) v(xarray.xc4.clk) v(xarray.xc32.clk) v(xarray.xc60.clk)
      tran 5p 10.2n 0 10p
      set file = hold_{$code}_{$calibrating}{$strobed}.dat
      wrdata $file v(clk) v(clks) v(clkc) v(xsampler.on) v(xsampler.onb) v(vs) v(vin_s) v(vdac) v(t12) v(t40) v(t68) v(xarray.xc4.clk) v(xarray.xc32.clk) v(xarray.xc60.clk)
      destroy all
    end
  end

  alter vselc$group dc = 0
  alter vself$fine dc = 0
end
rusage totcputime
.endc

.end
