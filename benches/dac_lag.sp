dac_lag: held VS against the tap in an ascending calibration sweep
* ------------------------------------------------------------------------------
* dac_lag.sp  DAC path lag in a calibration sweep
* ------------------------------------------------------------------------------

* ==============================================================================
* supplies, references and clock
* ==============================================================================
* The supply net is not called vdd: ngspice turns a node named like a parameter into
* that parameter on an instance line of more than 100 nodes.
vsupply avdd 0 {vdd}
vhi refhi_source 0 {vrefhi}
vlo reflo_source 0 {vreflo}
rhi refhi_source refhi 5
rlo reflo_source reflo 5
vclk clk_source 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
rclk clk_source clk 50
vin vin_source 0 0.9
rin vin_source vin 50

* ==============================================================================
* DAC path
* ==============================================================================
xladder refhi reflo
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80
+ 0 venrank_ladder

xtapdec
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80
+ vdac
+ selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 selc8
+ self0 self1 self2 self3 self4 self5 self6 self7 self8
+ avdd 0 venrank_tapdec

xsampler vin vdac vs avdd clks avdd 0 venrank_sampler

* The comparators are disabled, so the array is a load that takes no strobe and its
* kickback is left out of this figure.
xclkbuf clk avdd clks clkc avdd 0 venrank_clkbuf

* ==============================================================================
* comparator array as the load on VS and on the taps
* ==============================================================================
.include ../spice/venrank_array.sp
xarray vs
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71
+ clkc
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ avdd 0 venrank_array

* ==============================================================================
* code sequence
* ==============================================================================
* Code 30 for 3 cycles, then one code a cycle up to 40, across the boundary of
* groups 3 and 4, where the fine select turns from running down to running up
* and only the coarse select moves. Each change comes
* sel_delay after a CLK rise with 60 ps edges, as from the calibration flops. The
* default of 2.85 ns is the engine's select, which moves at the CLK fall; 0.35 ns
* models flops on the rise.
.param sel_delay=2.85n
vselc0 selc0 0 pwl(0 0)
vselc1 selc1 0 pwl(0 0)
vselc2 selc2 0 pwl(0 0)
vselc3 selc3 0 pwl(0 {vdd} {42.5n+sel_delay} {vdd} {42.56n+sel_delay} 0)
vselc4 selc4 0 pwl(0 0 {42.5n+sel_delay} 0 {42.56n+sel_delay} {vdd})
vselc5 selc5 0 pwl(0 0)
vselc6 selc6 0 pwl(0 0)
vselc7 selc7 0 pwl(0 0)
vselc8 selc8 0 pwl(0 0)
vself0 self0 0 pwl(0 0 {37.5n+sel_delay} 0 {37.56n+sel_delay} {vdd} {47.5n+sel_delay} {vdd} {47.56n+sel_delay} 0)
vself1 self1 0 pwl(0 0 {32.5n+sel_delay} 0 {32.56n+sel_delay} {vdd} {37.5n+sel_delay} {vdd} {37.56n+sel_delay} 0 {47.5n+sel_delay} 0 {47.56n+sel_delay} {vdd} {52.5n+sel_delay} {vdd} {52.56n+sel_delay} 0)
vself2 self2 0 pwl(0 0 {27.5n+sel_delay} 0 {27.56n+sel_delay} {vdd} {32.5n+sel_delay} {vdd} {32.56n+sel_delay} 0 {52.5n+sel_delay} 0 {52.56n+sel_delay} {vdd} {57.5n+sel_delay} {vdd} {57.56n+sel_delay} 0)
vself3 self3 0 pwl(0 0 {22.5n+sel_delay} 0 {22.56n+sel_delay} {vdd} {27.5n+sel_delay} {vdd} {27.56n+sel_delay} 0 {57.5n+sel_delay} 0 {57.56n+sel_delay} {vdd} {62.5n+sel_delay} {vdd} {62.56n+sel_delay} 0)
vself4 self4 0 pwl(0 0 {17.5n+sel_delay} 0 {17.56n+sel_delay} {vdd} {22.5n+sel_delay} {vdd} {22.56n+sel_delay} 0 {62.5n+sel_delay} 0 {62.56n+sel_delay} {vdd})
vself5 self5 0 pwl(0 {vdd} {17.5n+sel_delay} {vdd} {17.56n+sel_delay} 0)
vself6 self6 0 pwl(0 0)
vself7 self7 0 pwl(0 0)
vself8 self8 0 pwl(0 0)

.control
save v(vs) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41)
tran 20p 73.1n

linearize v(vs) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41)

* tap levels at the operating point
let tap = vector(11)
let tap[0] = v(t30)[0]
let tap[1] = v(t31)[0]
let tap[2] = v(t32)[0]
let tap[3] = v(t33)[0]
let tap[4] = v(t34)[0]
let tap[5] = v(t35)[0]
let tap[6] = v(t36)[0]
let tap[7] = v(t37)[0]
let tap[8] = v(t38)[0]
let tap[9] = v(t39)[0]
let tap[10] = v(t40)[0]

* code n is held at the CLK rise 2.5 + 5 (n - 27) ns, on a 20 ps grid, and read
* 0.8 ns later, once the switch is open and VS has settled
let lag = vector(10)
let pedestal = vector(10)
let early = vector(10)
let late = vector(10)
let k = 0
while k < 10
  let n = 31 + k
  let opened = (2.5n + 5n * (n - 27)) / 20p
  let held = v(vs)[opened + 40]
  let lag[k] = (tap[n - 30] - held) * 1000
  let pedestal[k] = (held - v(vs)[opened]) * 1000
  let early[k] = tap[n - 30] - v(vs)[opened - 110]
  let late[k] = tap[n - 30] - v(vs)[opened - 60]
  let k = k + 1
end

* steady state from code 33
let lag_mv = mean(lag[2,9])
let lag_max_mv = vecmax(abs(lag))
let pedestal_mv = mean(pedestal[2,9])

* settling time constant from the mean error 0.3 ns and 1.3 ns into the track
* It holds only for a code presented before the CLK fall (sel_delay under 2.5 ns),
* since with a later code the first point falls before the step.
let tau_ns = 1 / ln(mean(early[2,9]) / mean(late[2,9]))
echo "lag_mv = $&lag_mv"
echo "lag_max_mv = $&lag_max_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "tau_ns = $&tau_ns"

* largest tap excursion while the comparators decide, 0.15 to 1.2 ns after each rise
let glitch = 0
let r = 0
while r < 14
  let a = (2.5n + 5n * r + 0.15n) / 20p
  let b = (2.5n + 5n * r + 1.2n) / 20p
  let d = vecmax(abs(v(t30)[a,b] - v(t30)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t31)[a,b] - v(t31)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t32)[a,b] - v(t32)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t33)[a,b] - v(t33)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t34)[a,b] - v(t34)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t35)[a,b] - v(t35)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t36)[a,b] - v(t36)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t37)[a,b] - v(t37)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t38)[a,b] - v(t38)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t39)[a,b] - v(t39)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t40)[a,b] - v(t40)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let d = vecmax(abs(v(t41)[a,b] - v(t41)[0]))
  let glitch = glitch + (d - glitch) * (d gt glitch)
  let r = r + 1
end
let tap_glitch_mv = glitch * 1000
echo "tap_glitch_mv = $&tap_glitch_mv"
.endc

.end
