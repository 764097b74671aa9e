cmp_offset: comparator offsets of the array, 64 inputs bisected in parallel
* ------------------------------------------------------------------------------
* cmp_offset.sp  array offset sigma from parallel bisection
* ------------------------------------------------------------------------------
.include venrank_array_split.sp

* ==============================================================================
* array
* ==============================================================================
* The array comes first so that its mismatch draws match those of the other decks.
* The supply net is vpwr because ngspice replaces a net named like the parameter
* vdd with the parameter's text on an instance line this long.
xarray
+ inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11
+ inp12 inp13 inp14 inp15 inp16 inp17 inp18 inp19 inp20 inp21 inp22 inp23
+ inp24 inp25 inp26 inp27 inp28 inp29 inp30 inp31 inp32 inp33 inp34 inp35
+ inp36 inp37 inp38 inp39 inp40 inp41 inp42 inp43 inp44 inp45 inp46 inp47
+ inp48 inp49 inp50 inp51 inp52 inp53 inp54 inp55 inp56 inp57 inp58 inp59
+ inp60 inp61 inp62 inp63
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
+ vpwr 0 venrank_array_split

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
vrefhi refhi_s 0 {vrefhi}
rrefhi refhi_s refhi 5
vreflo reflo_s 0 {vreflo}
rreflo reflo_s reflo 5

xclkbuf clk stb clks clkc vpwr 0 venrank_clkbuf
cwclkc  clkc 0 8f
vclk    clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
rclk    clk_s clk 50
vstb    stb 0 {vdd}
vpwr    vpwr 0 {vdd}

* sampler clock input
xsampn  clksb clks 0   0   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsampp  clksb clks vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwclks  clks 0 10f

* ==============================================================================
* inputs
* ==============================================================================
* Each input is its 1/64 share of the held node: 3.2 kohm (64 x 50 ohm) and a
* 47 fF kit capacitor (3 pF / 64). A stiffer input would leave the tap side
* alone to absorb the kickback during the decision and bias the offsets.
vin0  inps0  0 dc 0.9
vin1  inps1  0 dc 0.9
vin2  inps2  0 dc 0.9
vin3  inps3  0 dc 0.9
vin4  inps4  0 dc 0.9
vin5  inps5  0 dc 0.9
vin6  inps6  0 dc 0.9
vin7  inps7  0 dc 0.9
vin8  inps8  0 dc 0.9
vin9  inps9  0 dc 0.9
vin10 inps10 0 dc 0.9
vin11 inps11 0 dc 0.9
vin12 inps12 0 dc 0.9
vin13 inps13 0 dc 0.9
vin14 inps14 0 dc 0.9
vin15 inps15 0 dc 0.9
vin16 inps16 0 dc 0.9
vin17 inps17 0 dc 0.9
vin18 inps18 0 dc 0.9
vin19 inps19 0 dc 0.9
vin20 inps20 0 dc 0.9
vin21 inps21 0 dc 0.9
vin22 inps22 0 dc 0.9
vin23 inps23 0 dc 0.9
vin24 inps24 0 dc 0.9
vin25 inps25 0 dc 0.9
vin26 inps26 0 dc 0.9
vin27 inps27 0 dc 0.9
vin28 inps28 0 dc 0.9
vin29 inps29 0 dc 0.9
vin30 inps30 0 dc 0.9
vin31 inps31 0 dc 0.9
vin32 inps32 0 dc 0.9
vin33 inps33 0 dc 0.9
vin34 inps34 0 dc 0.9
vin35 inps35 0 dc 0.9
vin36 inps36 0 dc 0.9
vin37 inps37 0 dc 0.9
vin38 inps38 0 dc 0.9
vin39 inps39 0 dc 0.9
vin40 inps40 0 dc 0.9
vin41 inps41 0 dc 0.9
vin42 inps42 0 dc 0.9
vin43 inps43 0 dc 0.9
vin44 inps44 0 dc 0.9
vin45 inps45 0 dc 0.9
vin46 inps46 0 dc 0.9
vin47 inps47 0 dc 0.9
vin48 inps48 0 dc 0.9
vin49 inps49 0 dc 0.9
vin50 inps50 0 dc 0.9
vin51 inps51 0 dc 0.9
vin52 inps52 0 dc 0.9
vin53 inps53 0 dc 0.9
vin54 inps54 0 dc 0.9
vin55 inps55 0 dc 0.9
vin56 inps56 0 dc 0.9
vin57 inps57 0 dc 0.9
vin58 inps58 0 dc 0.9
vin59 inps59 0 dc 0.9
vin60 inps60 0 dc 0.9
vin61 inps61 0 dc 0.9
vin62 inps62 0 dc 0.9
vin63 inps63 0 dc 0.9
rin0  inps0  inp0  3.2k
rin1  inps1  inp1  3.2k
rin2  inps2  inp2  3.2k
rin3  inps3  inp3  3.2k
rin4  inps4  inp4  3.2k
rin5  inps5  inp5  3.2k
rin6  inps6  inp6  3.2k
rin7  inps7  inp7  3.2k
rin8  inps8  inp8  3.2k
rin9  inps9  inp9  3.2k
rin10 inps10 inp10 3.2k
rin11 inps11 inp11 3.2k
rin12 inps12 inp12 3.2k
rin13 inps13 inp13 3.2k
rin14 inps14 inp14 3.2k
rin15 inps15 inp15 3.2k
rin16 inps16 inp16 3.2k
rin17 inps17 inp17 3.2k
rin18 inps18 inp18 3.2k
rin19 inps19 inp19 3.2k
rin20 inps20 inp20 3.2k
rin21 inps21 inp21 3.2k
rin22 inps22 inp22 3.2k
rin23 inps23 inp23 3.2k
rin24 inps24 inp24 3.2k
rin25 inps25 inp25 3.2k
rin26 inps26 inp26 3.2k
rin27 inps27 inp27 3.2k
rin28 inps28 inp28 3.2k
rin29 inps29 inp29 3.2k
rin30 inps30 inp30 3.2k
rin31 inps31 inp31 3.2k
rin32 inps32 inp32 3.2k
rin33 inps33 inp33 3.2k
rin34 inps34 inp34 3.2k
rin35 inps35 inp35 3.2k
rin36 inps36 inp36 3.2k
rin37 inps37 inp37 3.2k
rin38 inps38 inp38 3.2k
rin39 inps39 inp39 3.2k
rin40 inps40 inp40 3.2k
rin41 inps41 inp41 3.2k
rin42 inps42 inp42 3.2k
rin43 inps43 inp43 3.2k
rin44 inps44 inp44 3.2k
rin45 inps45 inp45 3.2k
rin46 inps46 inp46 3.2k
rin47 inps47 inp47 3.2k
rin48 inps48 inp48 3.2k
rin49 inps49 inp49 3.2k
rin50 inps50 inp50 3.2k
rin51 inps51 inp51 3.2k
rin52 inps52 inp52 3.2k
rin53 inps53 inp53 3.2k
rin54 inps54 inp54 3.2k
rin55 inps55 inp55 3.2k
rin56 inps56 inp56 3.2k
rin57 inps57 inp57 3.2k
rin58 inps58 inp58 3.2k
rin59 inps59 inp59 3.2k
rin60 inps60 inp60 3.2k
rin61 inps61 inp61 3.2k
rin62 inps62 inp62 3.2k
rin63 inps63 inp63 3.2k
xhold0  inp0  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold1  inp1  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold2  inp2  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold3  inp3  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold4  inp4  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold5  inp5  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold6  inp6  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold7  inp7  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold8  inp8  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold9  inp9  0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold10 inp10 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold11 inp11 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold12 inp12 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold13 inp13 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold14 inp14 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold15 inp15 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold16 inp16 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold17 inp17 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold18 inp18 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold19 inp19 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold20 inp20 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold21 inp21 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold22 inp22 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold23 inp23 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold24 inp24 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold25 inp25 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold26 inp26 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold27 inp27 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold28 inp28 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold29 inp29 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold30 inp30 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold31 inp31 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold32 inp32 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold33 inp33 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold34 inp34 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold35 inp35 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold36 inp36 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold37 inp37 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold38 inp38 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold39 inp39 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold40 inp40 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold41 inp41 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold42 inp42 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold43 inp43 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold44 inp44 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold45 inp45 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold46 inp46 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold47 inp47 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold48 inp48 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold49 inp49 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold50 inp50 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold51 inp51 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold52 inp52 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold53 inp53 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold54 inp54 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold55 inp55 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold56 inp56 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold57 inp57 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold58 inp58 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold59 inp59 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold60 inp60 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold61 inp61 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold62 inp62 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xhold63 inp63 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* capture flop inputs
cq0  q0  0 2f
cq1  q1  0 2f
cq2  q2  0 2f
cq3  q3  0 2f
cq4  q4  0 2f
cq5  q5  0 2f
cq6  q6  0 2f
cq7  q7  0 2f
cq8  q8  0 2f
cq9  q9  0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f
cq16 q16 0 2f
cq17 q17 0 2f
cq18 q18 0 2f
cq19 q19 0 2f
cq20 q20 0 2f
cq21 q21 0 2f
cq22 q22 0 2f
cq23 q23 0 2f
cq24 q24 0 2f
cq25 q25 0 2f
cq26 q26 0 2f
cq27 q27 0 2f
cq28 q28 0 2f
cq29 q29 0 2f
cq30 q30 0 2f
cq31 q31 0 2f
cq32 q32 0 2f
cq33 q33 0 2f
cq34 q34 0 2f
cq35 q35 0 2f
cq36 q36 0 2f
cq37 q37 0 2f
cq38 q38 0 2f
cq39 q39 0 2f
cq40 q40 0 2f
cq41 q41 0 2f
cq42 q42 0 2f
cq43 q43 0 2f
cq44 q44 0 2f
cq45 q45 0 2f
cq46 q46 0 2f
cq47 q47 0 2f
cq48 q48 0 2f
cq49 q49 0 2f
cq50 q50 0 2f
cq51 q51 0 2f
cq52 q52 0 2f
cq53 q53 0 2f
cq54 q54 0 2f
cq55 q55 0 2f
cq56 q56 0 2f
cq57 q57 0 2f
cq58 q58 0 2f
cq59 q59 0 2f
cq60 q60 0 2f
cq61 q61 0 2f
cq62 q62 0 2f
cq63 q63 0 2f

* ==============================================================================
* parallel bisection
* ==============================================================================
* Each step is one 5 ns cycle. The transient pauses at every capture (the CLK
* fall, 3 ns into the cycle), reads all Q, sets the next input levels and
* resumes, so one operating point serves the run and each comparator sees the
* cycle history of normal operation. A comparator still between the rails at
* the capture has its trip within the noise of the test level, so both bounds
* close on that level.
.control
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
save q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
save q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
save q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
save t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
save t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
save t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
save t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71
save vpwr

let count      = 64
let steps      = 12
let lo         = 0.59 + 0.005*vector(count)
let hi         = lo + 0.30
let lo_start   = lo
let hi_start   = hi
let taps       = vector(count)*0
let unresolved = 0

let step = 0
while step < steps
  let pause = (5*step + 3)*1e-9
  stop when time = $&pause
  let step = step + 1
end

let mid = (lo + hi)/2
let c = 0
while c < count
  let level = mid[c]
  alter vin$&c dc = level
  let c = c + 1
end
* ngspice passes over some pauses when the print step is 20 ps, so the step is
* 50 ps and every pause is checked.
let stop_time = 5*steps*1e-9
tran 50p $&stop_time

let c = 0
while c < count
  let tap = 8 + c
  let taps[c] = v(t$&tap)[0]
  let c = c + 1
end

let step = 0
while step < steps
  let last = length(time) - 1
  let pause = (5*step + 3)*1e-9
  if abs(time[last] - pause) > 1e-12
    echo "error: the transient passed over the pause at $&pause s"
    quit 1
  end
  let rail = v(vpwr)[last]
  let c = 0
  while c < count
    let q = v(q$&c)[last]
    if q > 0.8*rail
      let hi[c] = mid[c]
    else
      if q < 0.2*rail
        let lo[c] = mid[c]
      else
        let lo[c] = mid[c]
        let hi[c] = mid[c]
        let unresolved[0] = unresolved + 1
      end
    end
    let c = c + 1
  end
  let mid = (lo + hi)/2
  let c = 0
  while c < count
    let level = mid[c]
    alter vin$&c dc = level
    let c = c + 1
  end
  resume
  let step = step + 1
end

* a bound that never moved means the trip lies outside the bracket
let stuck = count*mean((hi ge hi_start) + (lo le lo_start))
if stuck > 0
  echo "error: $&stuck comparator bounds never moved, a trip lies outside the bracket"
  quit 1
end

let offset   = (lo + hi)/2 - taps
let mean_v   = mean(offset)
let sigma_v  = sqrt(mean((offset - mean_v)^2)*count/(count - 1))
let sigma_mv = 1000*sigma_v
let mean_mv  = 1000*mean_v
echo "unresolved test decisions: $&unresolved"
echo "sigma_mv = $&sigma_mv"
echo "mean_mv = $&mean_mv"
rusage
.endc
.end
