cmp_memory: array trip shift after a whole-array decision of either sign
* ------------------------------------------------------------------------------
* cmp_memory.sp  comparator trip shift from the previous decision
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp

* ==============================================================================
* array
* ==============================================================================
* The array comes first so that its mismatch draws match those of the other decks.
* The supply net is vpwr because ngspice replaces a net named like the parameter
* vdd with the parameter's text on an instance line this long. All 64 are
* enabled, as in the calibration sweep.
xarray inp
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
cq0  q0   0 2f
cq1  q1   0 2f
cq2  q2   0 2f
cq3  q3   0 2f
cq4  q4   0 2f
cq5  q5   0 2f
cq6  q6   0 2f
cq7  q7   0 2f
cq8  q8   0 2f
cq9  q9   0 2f
cq10 q10  0 2f
cq11 q11  0 2f
cq12 q12  0 2f
cq13 q13  0 2f
cq14 q14  0 2f
cq15 q15  0 2f
cq16 q16  0 2f
cq17 q17  0 2f
cq18 q18  0 2f
cq19 q19  0 2f
cq20 q20  0 2f
cq21 q21  0 2f
cq22 q22  0 2f
cq23 q23  0 2f
cq24 q24  0 2f
cq25 q25  0 2f
cq26 q26  0 2f
cq27 q27  0 2f
cq28 q28  0 2f
cq29 q29  0 2f
cq30 q30  0 2f
cq31 q31  0 2f
cq32 q32  0 2f
cq33 q33  0 2f
cq34 q34  0 2f
cq35 q35  0 2f
cq36 q36  0 2f
cq37 q37  0 2f
cq38 q38  0 2f
cq39 q39  0 2f
cq40 q40  0 2f
cq41 q41  0 2f
cq42 q42  0 2f
cq43 q43  0 2f
cq44 q44  0 2f
cq45 q45  0 2f
cq46 q46  0 2f
cq47 q47  0 2f
cq48 q48  0 2f
cq49 q49  0 2f
cq50 q50  0 2f
cq51 q51  0 2f
cq52 q52  0 2f
cq53 q53  0 2f
cq54 q54  0 2f
cq55 q55  0 2f
cq56 q56  0 2f
cq57 q57  0 2f
cq58 q58  0 2f
cq59 q59  0 2f
cq60 q60  0 2f
cq61 q61  0 2f
cq62 q62  0 2f
cq63 q63  0 2f

* ==============================================================================
* ladder, clock and supplies
* ==============================================================================
xladder refhi reflo
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71
+ t72 t73 t74 t75 t76 t77 t78 t79 t80
+ 0 venrank_ladder
vrefhi  refhi_s 0 {vrefhi}
rrefhi  refhi_s refhi 5
vreflo  reflo_s 0 {vreflo}
rreflo  reflo_s reflo 5

xclkbuf clk stb clks clkc vpwr 0 venrank_clkbuf
cwclkc  clkc 0 8f
vclk    clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
rclk    clk_s clk 50
vstb    stb 0 {vdd}
vpwr    vpwr 0 {vdd}

* sampler clock input
xsampn  clksb clks 0    0    sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsampp  clksb clks vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwclks  clks 0 10f

* ==============================================================================
* input
* ==============================================================================
* Even cycles hold a strong level and odd cycles the test level. The strong
* level is 100 mV above the highest comparator tap (1.153 V) in cycles 0 and 4
* of each 8-cycle step and 100 mV below the lowest (0.642 V) in cycles 2 and 6,
* so the whole array decides one way before every test. Levels switch 1 ns
* after a CLK fall, while the array resets.
vstronghi strong_hi 0 dc 1.153
vstronglo strong_lo 0 dc 0.642
vtest     test      0 dc 0.742
vselect   select    0 pulse(0 1 4n 50p 50p 4.95n 10n)
vside     side      0 pulse(0 1 6.5n 50p 50p 9.95n 20n)
binput    inps      0 v = (v(strong_hi) + (v(strong_lo) - v(strong_hi))*v(side))*(1 - v(select)) + v(test)*v(select)
rinput    inps      inp 50
* hold capacitor, 3 pF
xhold     inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=49.6

* ==============================================================================
* bisection
* ==============================================================================
* Four trips are bisected together: comparator 0 after a high and after a low
* decision of the whole array, then comparator 63 the same way, one test in
* every odd cycle. The transient pauses at each test capture (the CLK fall,
* 3 ns into the cycle), reads Q, sets the next test level and resumes, so one
* operating point serves the run. The transient is noiseless, so 12 steps over
* a 120 mV bracket leave each trip within 0.015 mV.
* Measures print to /dev/null so that only the figures at the end are printed.
.control
save q0 q63 vpwr t8 t71

let steps      = 12
let lo         = vector(4)
let hi         = vector(4)
let lo[0]      = 0.682
let lo[1]      = 0.682
let lo[2]      = 0.993
let lo[3]      = 0.993
let hi         = lo + 0.12
let lo_start   = lo
let hi_start   = hi
let unresolved = 0

* figures
let memory_low_mv  = 0
let memory_high_mv = 0
let memory_mv      = 0
let trip_low_mv    = 0
let trip_high_mv   = 0

* pauses
let step = 0
while step < steps
  let test = 0
  while test < 4
    let pause = (40*step + 10*test + 8)*1e-9
    stop when time = $&pause
    let test = test + 1
  end
  let step = step + 1
end

let mid = (lo + hi)/2
let level = mid[0]
alter vtest dc = level
let stop_time = 40*steps*1e-9
tran 50p $&stop_time

* ngspice passes over some pauses when the print step is 20 ps, so every
* pause is checked and a missed one stops the run.
let step = 0
while step < steps
  let test = 0
  while test < 4
    let last = length(time) - 1
    let pause = (40*step + 10*test + 8)*1e-9
    if abs(time[last] - pause) > 1e-12
      echo "error: the transient passed over the pause at $&pause s"
      quit 1
    end
    let rail = v(vpwr)[last]
    if test < 2
      let q = v(q0)[last]
    else
      let q = v(q63)[last]
    end
    if q > 0.8*rail
      let hi[test] = mid[test]
    else
      if q < 0.2*rail
        let lo[test] = mid[test]
      else
        let lo[test] = mid[test]
        let hi[test] = mid[test]
        let unresolved[0] = unresolved + 1
      end
    end
    let mid = (lo + hi)/2
    let next = test + 1
    if next = 4
      let next = 0
    end
    let level = mid[next]
    alter vtest dc = level
    resume
    let test = test + 1
  end
  let step = step + 1
end

let stuck = 4*mean((hi ge hi_start) + (lo le lo_start))
if stuck > 0
  echo "error: a bisection bound never moved, so a trip lies outside its bracket"
  quit 1
end

* the strong cycles of the last step must have decided as intended
let high_capture = (40*steps - 37)*1e-9
let low_capture  = (40*steps - 27)*1e-9
meas tran high_q0  find v(q0)  at=$&high_capture > /dev/null
meas tran high_q63 find v(q63) at=$&high_capture > /dev/null
meas tran low_q0   find v(q0)  at=$&low_capture > /dev/null
meas tran low_q63  find v(q63) at=$&low_capture > /dev/null
let rail = v(vpwr)[0]
if (high_q0 < 0.8*rail) | (high_q63 < 0.8*rail) | (low_q0 > 0.2*rail) | (low_q63 > 0.2*rail)
  echo "error: a strong cycle did not decide the way it was driven"
  quit 1
end

let trip = (lo + hi)/2
let tap_low  = v(t8)[0]
let tap_high = v(t71)[0]
let memory_low_mv[0]  = 1000*(trip[0] - trip[1])
let memory_high_mv[0] = 1000*(trip[2] - trip[3])
let both = vector(2)
let both[0] = abs(memory_low_mv)
let both[1] = abs(memory_high_mv)
let memory_mv[0]      = vecmax(both)
let trip_low_mv[0]    = 1000*((trip[0] + trip[1])/2 - tap_low)
let trip_high_mv[0]   = 1000*((trip[2] + trip[3])/2 - tap_high)
echo "unresolved test decisions: $&unresolved"
echo "memory_low_mv = $&memory_low_mv"
echo "memory_high_mv = $&memory_high_mv"
echo "memory_mv = $&memory_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_mv = $&trip_high_mv"
rusage
.endc
.end
