cmp_kick: kickback of the array onto a held input
* ------------------------------------------------------------------------------
* cmp_kick.sp  array kickback charge and held-input shift
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp

* ==============================================================================
* arrays
* ==============================================================================
* Arrays b and c float their input on a 3 pF hold capacitor, with all 64 and with
* the 15 nominal comparators (c = 4k) enabled. Each has its own ladder and clock
* buffer. The supply net is vpwr because ngspice replaces a net named like the
* parameter vdd with the parameter's text on an instance line this long. Q lines
* carry the array's own wire estimate only, since their load does not change
* the kickback.
xarrayb inpb
+ t8b t9b t10b t11b t12b t13b t14b t15b t16b t17b t18b t19b
+ t20b t21b t22b t23b t24b t25b t26b t27b t28b t29b t30b t31b
+ t32b t33b t34b t35b t36b t37b t38b t39b t40b t41b t42b t43b
+ t44b t45b t46b t47b t48b t49b t50b t51b t52b t53b t54b t55b
+ t56b t57b t58b t59b t60b t61b t62b t63b t64b t65b t66b t67b
+ t68b t69b t70b t71b
+ clkcb
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr
+ q0b q1b q2b q3b q4b q5b q6b q7b q8b q9b q10b q11b
+ q12b q13b q14b q15b q16b q17b q18b q19b q20b q21b q22b q23b
+ q24b q25b q26b q27b q28b q29b q30b q31b q32b q33b q34b q35b
+ q36b q37b q38b q39b q40b q41b q42b q43b q44b q45b q46b q47b
+ q48b q49b q50b q51b q52b q53b q54b q55b q56b q57b q58b q59b
+ q60b q61b q62b q63b
+ vpwr 0 venrank_array

xarrayc inpc
+ t8c t9c t10c t11c t12c t13c t14c t15c t16c t17c t18c t19c
+ t20c t21c t22c t23c t24c t25c t26c t27c t28c t29c t30c t31c
+ t32c t33c t34c t35c t36c t37c t38c t39c t40c t41c t42c t43c
+ t44c t45c t46c t47c t48c t49c t50c t51c t52c t53c t54c t55c
+ t56c t57c t58c t59c t60c t61c t62c t63c t64c t65c t66c t67c
+ t68c t69c t70c t71c
+ clkcc
+ 0 0 0 0 vpwr 0 0 0 vpwr 0 0 0
+ vpwr 0 0 0 vpwr 0 0 0 vpwr 0 0 0
+ vpwr 0 0 0 vpwr 0 0 0 vpwr 0 0 0
+ vpwr 0 0 0 vpwr 0 0 0 vpwr 0 0 0
+ vpwr 0 0 0 vpwr 0 0 0 vpwr 0 0 0
+ vpwr 0 0 0
+ q0c q1c q2c q3c q4c q5c q6c q7c q8c q9c q10c q11c
+ q12c q13c q14c q15c q16c q17c q18c q19c q20c q21c q22c q23c
+ q24c q25c q26c q27c q28c q29c q30c q31c q32c q33c q34c q35c
+ q36c q37c q38c q39c q40c q41c q42c q43c q44c q45c q46c q47c
+ q48c q49c q50c q51c q52c q53c q54c q55c q56c q57c q58c q59c
+ q60c q61c q62c q63c
+ vpwr 0 venrank_array

* ==============================================================================
* held inputs
* ==============================================================================
xholdb inpb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=49.6
xholdc inpc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=49.6
* 1 Gohm sets each floating input at the operating point and moves under
* 0.1 aC in the held phase.
vlevel level 0 dc 0.9
rlevelb level inpb 1e9
rlevelc level inpc 1e9
* 20 fC calibration charge before the first strobe gives the capacitance of the
* held node b, so the kickback charge follows from its voltage step. The
* current of an ideal source holding the input proved too spiky to integrate.
ical    0 inpb pulse(0 100u 0.1n 10p 10p 190p 1)

* ==============================================================================
* ladders, clock and supply
* ==============================================================================
xladderb refhib reflob
+ t0b t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b
+ t12b t13b t14b t15b t16b t17b t18b t19b t20b t21b t22b t23b
+ t24b t25b t26b t27b t28b t29b t30b t31b t32b t33b t34b t35b
+ t36b t37b t38b t39b t40b t41b t42b t43b t44b t45b t46b t47b
+ t48b t49b t50b t51b t52b t53b t54b t55b t56b t57b t58b t59b
+ t60b t61b t62b t63b t64b t65b t66b t67b t68b t69b t70b t71b
+ t72b t73b t74b t75b t76b t77b t78b t79b t80b
+ 0 venrank_ladder
vrefhib  refhib_s 0 {vrefhi}
rrefhib  refhib_s refhib 5
vreflob  reflob_s 0 {vreflo}
rreflob  reflob_s reflob 5
xclkbufb clk stb clksb clkcb vpwr 0 venrank_clkbuf
cwclkcb  clkcb 0 8f
cwclksb  clksb 0 15f

xladderc refhic refloc
+ t0c t1c t2c t3c t4c t5c t6c t7c t8c t9c t10c t11c
+ t12c t13c t14c t15c t16c t17c t18c t19c t20c t21c t22c t23c
+ t24c t25c t26c t27c t28c t29c t30c t31c t32c t33c t34c t35c
+ t36c t37c t38c t39c t40c t41c t42c t43c t44c t45c t46c t47c
+ t48c t49c t50c t51c t52c t53c t54c t55c t56c t57c t58c t59c
+ t60c t61c t62c t63c t64c t65c t66c t67c t68c t69c t70c t71c
+ t72c t73c t74c t75c t76c t77c t78c t79c t80c
+ 0 venrank_ladder
vrefhic  refhic_s 0 {vrefhi}
rrefhic  refhic_s refhic 5
vrefloc  refloc_s 0 {vreflo}
rrefloc  refloc_s refloc 5
xclkbufc clk stb clksc clkcc vpwr 0 venrank_clkbuf
cwclkcc  clkcc 0 8f
cwclksc  clksc 0 15f

vclk  clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
rclk  clk_s clk 50
vstb  stb 0 {vdd}
vpwr  vpwr 0 {vdd}

* ==============================================================================
* one held phase at each input level
* ==============================================================================
* The input holds from the CLK rise (0.5 ns) to the CLK fall (3 ns). The charge
* and shifts are taken over that phase, the one the sampler leaves floating.
* Measures print to /dev/null so that only the figures below are printed.
.control
save inpb inpc

let kick_fc        = 0
let vs_shift_64_mv = 0
let vs_shift_15_mv = 0

foreach level 0.74 0.90 1.06
  alter vlevel dc = $level
  tran 50p 3.1n

  meas tran b_zero  find v(inpb) at=0.05n > /dev/null
  meas tran b_start find v(inpb) at=0.5n > /dev/null
  meas tran b_end   find v(inpb) at=3n > /dev/null
  meas tran c_start find v(inpc) at=0.5n > /dev/null
  meas tran c_end   find v(inpc) at=3n > /dev/null
  let hold_f  = 20e-15/(b_start - b_zero)
  let shift64 = 1000*(b_end - b_start)
  let shift15 = 1000*(c_end - c_start)
  let per_comparator = 1e15*hold_f*(b_end - b_start)/64
  let hold_pf = 1e12*hold_f
  echo "at $level V: hold node $&hold_pf pF, $&per_comparator fC a comparator, held input moves $&shift64 mV with 64 and $&shift15 mV with 15 enabled"

  if abs(per_comparator) > kick_fc
    let kick_fc[0] = abs(per_comparator)
  end
  if abs(shift64) > vs_shift_64_mv
    let vs_shift_64_mv[0] = abs(shift64)
  end
  if abs(shift15) > vs_shift_15_mv
    let vs_shift_15_mv[0] = abs(shift15)
  end
  destroy all
end

* largest magnitudes over the three levels (a negative charge lowers the input)
echo "kick_fc = $&kick_fc"
echo "vs_shift_64_mv = $&vs_shift_64_mv"
echo "vs_shift_15_mv = $&vs_shift_15_mv"
rusage
.endc
.end
