ladder: reference ladder levels, power and kickback recovery
* ------------------------------------------------------------------------------
* ladder.sp  ladder levels, power and kickback recovery
* ------------------------------------------------------------------------------

* ==============================================================================
* supplies and references
* ==============================================================================
* The supply net is not called vdd: ngspice turns a node named like a parameter into
* that parameter on an instance line of more than 100 nodes.
vsupply avdd 0 {vdd}
vhi refhi_source 0 {vrefhi}
vlo reflo_source 0 {vreflo}
rhi refhi_source refhi 5
rlo reflo_source reflo 5

* ==============================================================================
* ladder
* ==============================================================================
xladder refhi reflo
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80
+ 0 venrank_ladder

* ==============================================================================
* tap loads
* ==============================================================================
* decoder on code 40, sampler holding in calibration
xtapdec
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80
+ vdac
+ 0 0 0 0 avdd 0 0 0 0
+ 0 0 0 0 avdd 0 0 0 0
+ avdd 0 venrank_tapdec
xsampler vs vdac vs avdd avdd avdd 0 venrank_sampler

* comparator array between strobes, every comparator enabled
.include ../spice/venrank_array.sp
xarray vs
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71
+ 0
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ avdd 0 venrank_array

* ==============================================================================
* kickback
* ==============================================================================
* A bench current pulse of 0.3 fC (3 uA for 100 ps) on each reference tap T8 to T71
* stands in for the comparators' kickback at a strobe at 1 ns.
ikick8 t8 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick9 t9 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick10 t10 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick11 t11 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick12 t12 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick13 t13 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick14 t14 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick15 t15 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick16 t16 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick17 t17 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick18 t18 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick19 t19 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick20 t20 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick21 t21 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick22 t22 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick23 t23 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick24 t24 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick25 t25 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick26 t26 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick27 t27 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick28 t28 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick29 t29 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick30 t30 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick31 t31 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick32 t32 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick33 t33 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick34 t34 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick35 t35 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick36 t36 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick37 t37 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick38 t38 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick39 t39 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick40 t40 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick41 t41 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick42 t42 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick43 t43 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick44 t44 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick45 t45 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick46 t46 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick47 t47 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick48 t48 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick49 t49 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick50 t50 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick51 t51 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick52 t52 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick53 t53 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick54 t54 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick55 t55 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick56 t56 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick57 t57 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick58 t58 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick59 t59 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick60 t60 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick61 t61 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick62 t62 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick63 t63 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick64 t64 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick65 t65 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick66 t66 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick67 t67 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick68 t68 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick69 t69 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick70 t70 0 pulse(0 3u 1n 50p 50p 50p 100n)
ikick71 t71 0 pulse(0 3u 1n 50p 50p 50p 100n)

.control
save v(refhi) v(reflo) i(vhi) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63) v(t64) v(t65) v(t66) v(t67) v(t68) v(t69) v(t70) v(t71) v(t72) v(t73) v(t74) v(t75) v(t76) v(t77) v(t78) v(t79) v(t80)
tran 5p 6n

* levels and power, from the operating point
let t0_v = v(t0)[0]
let t80_v = v(t80)[0]
let step_mv = (t80_v - t0_v) / 80 * 1000
let ladder_mw = (v(refhi)[0] - v(reflo)[0]) * -i(vhi)[0] * 1000
let mid_tap_err_mv = (v(t40)[0] - (t0_v + t80_v) / 2) * 1000
echo "t0_v = $&t0_v"
echo "t80_v = $&t80_v"
echo "step_mv = $&step_mv"
echo "ladder_mw = $&ladder_mw"
echo "mid_tap_err_mv = $&mid_tap_err_mv"

* kickback on the middle tap, next strobe at 6 ns
let kick_mv = abs(v(t40) - v(t40)[0]) * 1000
let kick_peak_mv = vecmax(kick_mv)
let kick_residual_mv = kick_mv[length(kick_mv) - 1]
let kick_settle_ns = vecmax((kick_mv gt 0.1) * time) * 1e9 - 1
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_residual_mv = $&kick_residual_mv"
echo "kick_settle_ns = $&kick_settle_ns"
.endc

.end
