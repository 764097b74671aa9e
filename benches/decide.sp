decide: decision time of comparators 0 and 63 at 5 mV either side of their trips
* ------------------------------------------------------------------------------
* decide.sp  array decision time, energy and trip bisection
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp

* The truncation tolerance is 1, not the default of 7. With 7, steps of 50 ps or
* more through a decision let a comparator 5 mV from its trip resolve the wrong
* way with ff devices at -40 C, and a fixed 20 ps limit cost half as much again.
.options trtol=1

* ==============================================================================
* array
* ==============================================================================
* The array comes first so that its mismatch draws match those of the other decks.
* The supply net is vpwr because ngspice replaces a net named like the parameter
* vdd with the parameter's text on an instance line this long. The nominal
* comparators (c = 4k) are enabled from vpwr and the other 49 from enrest.
xarray inp
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67
+ t68 t69 t70 t71
+ clkc
+ enrest enrest enrest enrest vpwr enrest enrest enrest vpwr enrest enrest enrest
+ vpwr enrest enrest enrest vpwr enrest enrest enrest vpwr enrest enrest enrest
+ vpwr enrest enrest enrest vpwr enrest enrest enrest vpwr enrest enrest enrest
+ vpwr enrest enrest enrest vpwr enrest enrest enrest vpwr enrest enrest enrest
+ vpwr enrest enrest enrest vpwr enrest enrest enrest vpwr enrest enrest enrest
+ vpwr enrest enrest enrest
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35
+ q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59
+ q60 q61 q62 q63
+ varr 0 venrank_array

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
varr    varr 0 {vdd}
venrest enrest 0 {vdd}

* sampler clock input
xsampn  clksb clks 0    0    sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsampp  clksb clks vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwclks  clks 0 10f

* ==============================================================================
* input
* ==============================================================================
* The input takes level0 in cycle 0 and level63 in cycle 1 of every step. Levels
* are set at the CLK falls, and the input switches 1 ns later, while the array
* resets.
vlevel0  level0  0 dc 0.74
vlevel63 level63 0 dc 1.055
vselect  select  0 pulse(0 1 4n 50p 50p 4.95n 10n)
binput   inps    0 v = v(level0) + (v(level63) - v(level0))*v(select)
rinput   inps    inp 50
* hold capacitor, 3 pF
xhold    inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=49.6

* ==============================================================================
* bisection, timing and energy in one transient
* ==============================================================================
* Every step is two cycles (10 ns): cycle 0 tests comparator 0 at level0 and
* cycle 1 tests comparator 63 at level63. The transient pauses at each capture
* (the CLK falls at 3 and 8 ns into the step), reads Q, sets the next levels
* and resumes, so a single operating point serves the whole run and every
* comparator sees the cycle history of normal operation. Eight steps bisect
* the 300 mV brackets to 1.2 mV, an error of at most 0.6 mV against the 5 mV
* overdrive. Steps 8 and 9 time both signs of both comparators 5 mV from their
* trips, and the steady cycles after them give the energy of a cycle with 64
* and with 15 enabled.
* Measures print to /dev/null so that only the figures at the end are printed.
.control
save clk clks clkc q0 q1 q63 vpwr xarray.op0 xarray.on0 xarray.op63 xarray.on63
save xarray.xc0.clk xarray.xc1.clk xarray.xc31.clk xarray.xc63.clk varr#branch

let steps    = 8
let lo       = vector(2)
let hi       = vector(2)
let lo[0]    = 0.59
let hi[0]    = 0.89
let lo[1]    = 0.905
let hi[1]    = 1.205
let lo_start = lo
let hi_start = hi
let reads    = vector(2)
let unresolved = 0

* figures
let trip0_mv        = 0
let trip63_mv       = 0
let t_low_ns        = 0
let t_high_ns       = 0
let t_low_above_ns   = 0
let t_low_below_ns   = 0
let t_high_above_ns  = 0
let t_high_below_ns  = 0
let tq_low_ns       = 0
let tq_high_ns      = 0
let skew_ps         = 0
let clkc_delay_ps   = 0
let clks_delay_ps   = 0
let energy_fj       = 0
let energy_15_fj    = 0

* pauses
* ngspice passes over some pauses when the print step is 20 ps, so each pause
* is checked against the time it was set for. With a 20 ps step limit it also
* passed over a pause that fell on a CLK edge, so every pause is set 10 ps ahead
* of the CLK fall that it stands for.
let pauses = vector(2*steps + 5)
let step = 0
while step < steps
  let k = 2*step
  let pauses[k] = (10*step + 3)*1e-9
  let k = 2*step + 1
  let pauses[k] = (10*step + 8)*1e-9
  let step = step + 1
end
let k = 2*steps
let pauses[k] = 83n
let k = k + 1
let pauses[k] = 88n
let k = k + 1
let pauses[k] = 93n
let k = k + 1
let pauses[k] = 98n
let k = k + 1
let pauses[k] = 113.5n
let pauses = pauses - 10p
let count = 0
while count < length(pauses)
  let pause = pauses[count]
  stop when time = $&pause
  let count = count + 1
end
let count = 0

let level = (lo[0] + hi[0])/2
alter vlevel0 dc = level
let level = (lo[1] + hi[1])/2
alter vlevel63 dc = level

tran 50p 121n 0 200p

* bisection
let step = 0
while step < steps
  let mid = (lo + hi)/2
  let last = length(time) - 1
  if abs(time[last] - pauses[count]) > 1e-12
    echo "error: the transient passed over a pause"
    quit 1
  end
  let count = count + 1
  let reads[0] = v(q0)[last]
  resume
  let last = length(time) - 1
  if abs(time[last] - pauses[count]) > 1e-12
    echo "error: the transient passed over a pause"
    quit 1
  end
  let count = count + 1
  let reads[1] = v(q63)[last]
  let rail = v(vpwr)[last]
  let c = 0
  while c < 2
    if reads[c] > 0.8*rail
      let hi[c] = mid[c]
    else
      if reads[c] < 0.2*rail
        let lo[c] = mid[c]
      else
        let lo[c] = mid[c]
        let hi[c] = mid[c]
        let unresolved[0] = unresolved + 1
      end
    end
    let c = c + 1
  end
  if step < steps - 1
    let next = (lo + hi)/2
    let level = next[0]
    alter vlevel0 dc = level
    let level = next[1]
    alter vlevel63 dc = level
  end
  if step = steps - 1
    let trip = (lo + hi)/2
    let level = trip[0] - 0.005
    alter vlevel0 dc = level
    let level = trip[0] + 0.005
    alter vlevel63 dc = level
  end
  resume
  let step = step + 1
end

let stuck = 2*mean((hi ge hi_start) + (lo le lo_start))
if stuck > 0
  echo "error: a bisection bound never moved, so a trip lies outside its bracket"
  quit 1
end
echo "unresolved test decisions: $&unresolved"

* timed decisions
* Each comparator is timed at 5 mV on either side of its trip, and every timed
* decision follows a decision of the other sign in the cycle before, the case
* in which a residue on dp and dn slows it most. The input sequence is:
*   step 8 cycle 0   trip0 - 5 mV    comparator 0 low after a high
*   step 8 cycle 1   trip0 + 5 mV    comparator 0 high after a low
*   step 9 cycle 0   trip63 + 5 mV   comparator 63 high after a low
*   step 9 cycle 1   trip63 - 5 mV   comparator 63 low after a high
* Each capture is checked, and Q0 and Q63 each rise from low in one of them.
let expected = vector(4)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let timed = 0
while timed < 4
  let last = length(time) - 1
  if abs(time[last] - pauses[count]) > 1e-12
    echo "error: the transient passed over a pause"
    quit 1
  end
  let count = count + 1
  let rail = v(vpwr)[last]
  if timed < 2
    let q = v(q0)[last]
  else
    let q = v(q63)[last]
  end
  let wrong = 0
  if expected[timed] = 1
    if q < 0.8*rail
      let wrong = 1
    end
  else
    if q > 0.2*rail
      let wrong = 1
    end
  end
  if wrong = 1
    echo "error: a comparator decided the wrong way 5 mV from its trip (timed decision $&timed)"
    quit 1
  end
  if timed = 1
    let level = trip[1] + 0.005
    alter vlevel0 dc = level
    let level = trip[1] - 0.005
    alter vlevel63 dc = level
  end
  if timed = 3
    alter vlevel0 dc = 0.90
    alter vlevel63 dc = 0.90
  end
  resume
  let timed = timed + 1
end

* a steady 0.90 V input from 98 ns: the second steady cycle (105.5 ns) gives
* the energy with 64 enabled, and the first cycle after the 49 are disabled in
* the reset phase at 113.5 ns gives it with 15 enabled
let last = length(time) - 1
if abs(time[last] - pauses[count]) > 1e-12
  echo "error: the transient passed over a pause"
  quit 1
end
alter venrest dc = 0
resume

* A failed measure keeps the value it had, so each starts negative and is
* checked below.
let tlowbelow   = -1
let tlowabove   = -1
let thighabove  = -1
let thighbelow  = -1
let tqlow      = -1
let tqhigh     = -1
let tclkc      = -1
let tclks      = -1
let strobe0    = -1
let strobe31   = -1
let strobe63   = -1
let rail = v(vpwr)[0]
let half = rail/2
meas tran tlowbelow  trig v(clkc) val=$&half td=80n rise=1 targ v(xarray.on0)  val=$&half td=80n rise=1 > /dev/null
meas tran tlowabove  trig v(clkc) val=$&half td=85n rise=1 targ v(xarray.op0)  val=$&half td=85n rise=1 > /dev/null
meas tran thighabove trig v(clkc) val=$&half td=90n rise=1 targ v(xarray.op63) val=$&half td=90n rise=1 > /dev/null
meas tran thighbelow trig v(clkc) val=$&half td=95n rise=1 targ v(xarray.on63) val=$&half td=95n rise=1 > /dev/null
meas tran tqlow  trig v(clkc) val=$&half td=85n rise=1 targ v(q0)  val=$&half td=85n rise=1 > /dev/null
meas tran tqhigh trig v(clkc) val=$&half td=90n rise=1 targ v(q63) val=$&half td=90n rise=1 > /dev/null
meas tran tclkc  trig v(clk) val=$&half td=80n rise=1 targ v(clkc) val=$&half td=80n rise=1 > /dev/null
meas tran tclks  trig v(clk) val=$&half td=80n rise=1 targ v(clks) val=$&half td=80n rise=1 > /dev/null
meas tran strobe0  when v(xarray.xc0.clk)=$&half td=80n rise=1 > /dev/null
meas tran strobe31 when v(xarray.xc31.clk)=$&half td=80n rise=1 > /dev/null
meas tran strobe63 when v(xarray.xc63.clk)=$&half td=80n rise=1 > /dev/null
meas tran charge64 integ i(varr) from=105.5n to=110.5n > /dev/null
meas tran charge15 integ i(varr) from=115.5n to=120.5n > /dev/null

let times = vector(11)
let times[0]  = tlowbelow
let times[1]  = tlowabove
let times[2]  = thighabove
let times[3]  = thighbelow
let times[4]  = tqlow
let times[5]  = tqhigh
let times[6]  = tclkc
let times[7]  = tclks
let times[8]  = strobe0
let times[9]  = strobe31
let times[10] = strobe63
if vecmin(times) < 0
  echo "error: a timing measure found no edge"
  quit 1
end
* every output edge must come within the cycle it was timed in
let edges = vector(6)
let edges[0] = tlowbelow
let edges[1] = tlowabove
let edges[2] = thighabove
let edges[3] = thighbelow
let edges[4] = tqlow
let edges[5] = tqhigh
if vecmax(edges) > 2.4e-9
  echo "error: a timed output edge came after the capture"
  quit 1
end

* a disabled comparator takes no strobe and its Q holds
meas tran disabled_strobe max v(xarray.xc1.clk) from=114n to=121n > /dev/null
meas tran disabled_q_max  max v(q1)             from=114n to=121n > /dev/null
meas tran disabled_q_min  min v(q1)             from=114n to=121n > /dev/null
if (disabled_strobe > 0.1*rail) | (disabled_q_max - disabled_q_min > 0.1*rail)
  echo "error: comparator 1 is disabled but its strobe rose or its Q moved"
  quit 1
end

let strobes = vector(3)
let strobes[0] = strobe0
let strobes[1] = strobe31
let strobes[2] = strobe63
let low_signs  = vector(2)
let low_signs[0]  = tlowabove
let low_signs[1]  = tlowbelow
let high_signs = vector(2)
let high_signs[0] = thighabove
let high_signs[1] = thighbelow
let trip0_mv[0]       = 1000*trip[0]
let trip63_mv[0]      = 1000*trip[1]
let t_low_above_ns[0]  = 1e9*tlowabove
let t_low_below_ns[0]  = 1e9*tlowbelow
let t_high_above_ns[0] = 1e9*thighabove
let t_high_below_ns[0] = 1e9*thighbelow
let t_low_ns[0]       = 1e9*vecmax(low_signs)
let t_high_ns[0]      = 1e9*vecmax(high_signs)
let tq_low_ns[0]      = 1e9*tqlow
let tq_high_ns[0]     = 1e9*tqhigh
let clkc_delay_ps[0]  = 1e12*tclkc
let clks_delay_ps[0]  = 1e12*tclks
let skew_ps[0]        = 1e12*(vecmax(strobes) - vecmin(strobes))
let energy_fj[0]      = -1e15*charge64*rail/64
let energy_15_fj[0]   = -1e15*charge15*rail/15
echo "trip0_mv = $&trip0_mv"
echo "trip63_mv = $&trip63_mv"
echo "t_low_ns = $&t_low_ns"
echo "t_high_ns = $&t_high_ns"
echo "t_low_above_ns = $&t_low_above_ns"
echo "t_low_below_ns = $&t_low_below_ns"
echo "t_high_above_ns = $&t_high_above_ns"
echo "t_high_below_ns = $&t_high_below_ns"
echo "tq_low_ns = $&tq_low_ns"
echo "tq_high_ns = $&tq_high_ns"
echo "skew_ps = $&skew_ps"
echo "clkc_delay_ps = $&clkc_delay_ps"
echo "clks_delay_ps = $&clks_delay_ps"
echo "energy_fj = $&energy_fj"
echo "energy_15_fj = $&energy_15_fj"
rusage
.endc
.end
