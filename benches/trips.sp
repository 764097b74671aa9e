venrank trips bench: bisected trips, TEST dump, calibrated transition levels and ramp
* ------------------------------------------------------------------------------
* trips.sp  one transient, one mismatch draw, four phases
* ------------------------------------------------------------------------------
.include ../spice/venrank_array.sp
.include ../spice/venrank_logic.sp
.include ../spice/venrank.sp

.param period   = 5n
.param edge     = 50p
* The deck as it stands runs the probes in reset and then the rest. The trips
* command runs it as two parts side by side on the same netlist and draw: the
* probes alone (probes_only 1, reset never released), and the rest with no
* probes and reset released at CLK phase 8.25 (release_phase).
.param release_phase = 64.25
.param release  = {release_phase*period}

* fast clock through the dump
* With STB low nothing analog switches in the dump, and the engine's RTL has no
* timing, so the clock runs at 0.5 ns from 90 to 530 CLK phases after reset
* release (154.25 to 594.25 as the deck stands). The
* engine raises SDO_EN 89.3 cycles after reset release, at the end of its 90
* calibration cycles, and shifts 448 bits, so the fast clock starts just after
* the first bit's CLK fall and leaves the last seven bits to the 5 ns clock.
* The SDO_EN checks at the CLK falls on either side stop a run whose dump lies
* elsewhere. The 50 ps step
* limit gives a 5 ns dump cycle about 100 time points, two thirds of a strobed
* one, and a 0.5 ns cycle about 10. The period changes where the clock is low,
* and the edges stay under 50 ps. SDO settles 260 ps after the rise and holds
* until 200 ps after the next rise, so it is read at the rise after each fall,
* which at 0.5 ns comes before it settles. No pause falls inside the fast
* clock, and every pause falls on a whole nanosecond, because a run with pauses
* on a 50 ps grid (a 0.8 ns dump clock) passed over one of them.
.param fast_period = 0.5n
.param fast_from   = {release_phase + 90}
.param fast_to     = {release_phase + 530}
.param fast_start  = {fast_from*period}
.param fast_stop   = {fast_start + (fast_to - fast_from)*fast_period}
.func phase(t) {t/period + (1/fast_period - 1/period)*min(max(t - fast_start, 0), fast_stop - fast_start)}
.func sharpness(t) {t > fast_start && t < fast_stop ? 7 : 35}
.param test_off = {fast_start + (release/period + 250 - fast_from)*fast_period}

* supplies and references, the references as from a buffer
vvdd   vdd     0 {vdd}
vrefhi refhi_s 0 {vrefhi}
rrefhi refhi_s refhi 5
vreflo reflo_s 0 {vreflo}
rreflo reflo_s reflo 5

* clock, rising at half phases
* A smooth clock sets no breakpoints, each of which costs the simulator a run of
* short steps.
bclk   clk_s 0 v = {vdd}*0.5*(1 + tanh(sharpness(time)*sin(2*pi*(phase(time) - 0.5))))
rclk   clk_s clk 50

* TEST is latched at reset release and may fall at any point of the dump, so
* both edges are fixed in time
vrst   rst_n 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vtest  test  0 pwl(0 {vdd} {test_off} {vdd} {test_off+edge} 0)

* input, moved by the control loop at each CLK fall with a 50 ps edge
vfrom  from  0 dc 0.9
vto    to    0 dc 0.9
vat    at_ns 0 dc 0
bvin   vin_s 0 v = v(from) + (v(to) - v(from))*min(1, max(0, (time - 1e-9*v(at_ns))/{edge}))
rvin   vin_s vin 50

xdut vin refhi reflo clk rst_n test dout0 dout1 dout2 dout3 cal_done cal_flag sdo sdo_en vdd 0 venrank

* ==============================================================================
* search control loop
* ==============================================================================
* The engine holds the one d_cosim instance that a deck can carry, so the
* searches run here. The transient pauses at every CLK fall outside the fast
* dump clock, where Q of the last strobe and DOUT of the strobe three rises
* earlier are valid, reads them and sets the next input. Probes p = 0 to 7
* (comparator 9p) are bisected in reset over 64 mV either side of their tap,
* seven rounds, to 1 mV. After the dump a 2.5 mV ramp runs across the span, and
* each of the 15 transition levels is then bisected on DOUT for two rounds
* inside the 2.5 mV step where the ramp first read above it, to 0.625 mV. A
* level that the ramp never crossed is bisected over 60 mV either side of V_k
* instead. Every test is logged to tests.txt as the time its input was set, its
* phase (1 probe, 5 level, 6 ramp), its index and its level.
.control
set wr_singlescale
set wr_vecnames
save vdd clk clk_s xdut.clkc xdut.vs rst_n sdo sdo_en refhi reflo dout0 dout1 dout2 dout3 xdut.q0 xdut.q9 xdut.q18 xdut.q27 xdut.q36 xdut.q45 xdut.q54 xdut.q63
shell rm -f tests.txt

* A let ahead of the first analysis crashes ngspice in its HSPICE compatibility
* mode (ngbehavior=hsa) with this circuit, so every variable is made at a pause
* just before the first CLK fall. With a print step of 20 ps ngspice passes over
* some pauses, so the step is 50 ps and every pause is checked. Time steps
* longer than 50 ps through a decision can turn the outcome of a comparator
* near its trip, so 50 ps is also the longest step. The stop time is the
* last CLK fall below, and the run ends earlier, once the ramp is read.
stop when time = 4n
tran 50p 2850n 0 50p

* CLK schedule, as the clock source's parameters
let cycle        = 5e-9
let fast_cycle   = 0.5e-9
let release_phase = 64.25
let fast_from    = release_phase + 90
let fast_to      = release_phase + 530
let fast_start   = fast_from*cycle
let fast_stop    = fast_start + (fast_to - fast_from)*fast_cycle
let before_fast  = floor(fast_from)
let after_fast   = floor(fast_to) + 1
let falls        = 915

let probe_first  = 7
let probe_tests  = 56
let probes_only  = 0
let level_tests  = 30
let level_slots  = 32
let ramp_tests   = 135
let latency      = 4

let plo = vector(8)
let phi = vector(8)
let p = 0
while p lt 8
  let plo[p] = 0.676 + 0.045*p
  let phi[p] = 0.804 + 0.045*p
  let p = p + 1
end
* An open bracket has its top at 9 V, above any input.
let llo = vector(15)*0
let lhi = vector(15)*0 + 9
let lhist = vector(level_tests)
let qs = vector(8)

* pauses at every CLK fall outside the fast dump clock, where nothing is read
* or set
let fall_at = vector(falls)
let k = 1
while k lt falls
  let fall_at[k] = k*cycle
  if k gt fast_from
    let fall_at[k] = fast_start + (k - fast_from)*fast_cycle
  end
  if k gt fast_to
    let fall_at[k] = fast_stop + (k - fast_to)*cycle
  end
  let pause = fall_at[k]
  let paused = 1 - (k gt before_fast)*(k lt after_fast)
  if paused eq 1
    stop when time = $&pause
  end
  let k = k + 1
end

let target     = 0.9
let probe_set  = -1
let dump_seen  = 0
let level_first = 0
let last_fall  = 0

resume

let k = 1
while k lt falls
  let last = length(time) - 1
  let half = 0.5*v(vdd)[last]
  let now = time[last]
  let fall_now = fall_at[k]
  if abs(now - fall_now) gt 1e-12
    echo "error: the pause at CLK fall $&k was passed over"
    quit 1
  end
  let clock_off = abs(v(clk_s)[last] - half)
  if clock_off gt 0.01*half
    echo "error: the clock source does not fall at CLK fall $&k of the pause schedule"
    quit 1
  end
  let level = target
  let test_phase = 0
  let test_index = 0

  * probe result of the last strobe
  if probe_set ge 0
    let qs[0] = v(xdut.q0)[last]
    let qs[1] = v(xdut.q9)[last]
    let qs[2] = v(xdut.q18)[last]
    let qs[3] = v(xdut.q27)[last]
    let qs[4] = v(xdut.q36)[last]
    let qs[5] = v(xdut.q45)[last]
    let qs[6] = v(xdut.q54)[last]
    let qs[7] = v(xdut.q63)[last]
    if qs[probe_set] gt half
      let phi[probe_set] = target
    else
      let plo[probe_set] = target
    end
    let probe_set = -1
  end

  * next probe test
  let j = k - probe_first
  if (j ge 0) & (j lt probe_tests)
    let p = j - 8*floor(j/8)
    let level = (plo[p] + phi[p])/2
    let probe_set = p
    let test_phase = 1
    let test_index = p
  end
  if j eq probe_tests
    let level = 0.9
  end

  * The probes-only part ends a cycle after the last probe is read, so that
  * the read lies inside the saved waveform.
  if (probes_only eq 1) & (j gt probe_tests)
    let last_fall = k
    break
  end

  * the dump ends when SDO_EN falls
  * A vector element inside a compound if condition reads as false, so the
  * level of SDO_EN is taken first.
  let sdo_high = v(sdo_en)[last] gt half
  if (level_first eq 0) & (sdo_high eq 1)
    let dump_seen = 1
  end
  if (level_first eq 0) & (dump_seen eq 1) & (sdo_high eq 0)
    let level_first = k + 6
  end

  * the fast clock must run inside the dump
  if (k eq before_fast) & (sdo_high eq 0)
    echo "error: SDO_EN was low at CLK fall $&k, just before the fast dump clock"
    quit 1
  end
  if (k eq after_fast) & (sdo_high eq 0)
    echo "error: SDO_EN was low at CLK fall $&k, just after the fast dump clock"
    quit 1
  end

  if level_first gt 0
    * ramp result of the step set latency falls ago: the first step read
    * above a level, after the ramp's first, closes that level's bracket
    let r = k - latency - level_first
    if (r ge 0) & (r lt ramp_tests)
      let dout_code = (v(dout0)[last] gt half) + 2*(v(dout1)[last] gt half) + 4*(v(dout2)[last] gt half) + 8*(v(dout3)[last] gt half)
      let ramp_level = 0.7325 + 0.0025*r
      let later = r gt 0
      let c = 0
      while c lt 15
        let open = lhi[c] gt 2
        let above = dout_code gt c
        if (open eq 1) & (above eq 1) & (later eq 1)
          let lhi[c] = ramp_level
          let llo[c] = ramp_level - 0.0025
        end
        let c = c + 1
      end
    end

    * level result of the test set latency falls ago
    let ks = k - latency - level_first - ramp_tests
    if (ks ge 0) & (ks lt level_slots)
      let slot = ks - 16*floor(ks/16)
      if slot gt 0
        let dout_code = (v(dout0)[last] gt half) + 2*(v(dout1)[last] gt half) + 4*(v(dout2)[last] gt half) + 8*(v(dout3)[last] gt half)
        let c = slot - 1
        let t = 15*floor(ks/16) + c
        if dout_code gt c
          let lhi[c] = lhist[t]
        else
          let llo[c] = lhist[t]
        end
      end
    end

    * next ramp step, then the level tests
    let j = k - level_first
    if (j ge 0) & (j lt ramp_tests)
      let level = 0.7325 + 0.0025*j
      let test_phase = 6
      let test_index = j
    end
    * A round of level tests starts 20 mV below level 1, as the ramp reaches
    * it, because a test of level 1 just after one of level 15 was held 0.6 mV
    * high.
    let ks = k - level_first - ramp_tests
    if (ks ge 0) & (ks lt level_slots)
      let slot = ks - 16*floor(ks/16)
      let level = 0.74
      if slot gt 0
        let c = slot - 1
        let t = 15*floor(ks/16) + c
        let open = lhi[c] gt 2
        if open eq 1
          let llo[c] = 0.700 + 0.020*c
          let lhi[c] = 0.820 + 0.020*c
        end
        let level = (llo[c] + lhi[c])/2
        let lhist[t] = level
        let test_phase = 5
        let test_index = c
      end
    end

    * stop a cycle after the last level test's DOUT
    if ks ge level_slots + latency
      let last_fall = k
      break
    end
  end

  if test_phase gt 0
    echo "$&now $&test_phase $&test_index $&level" >> tests.txt
  end
  let at_time = 1e9*now
  alter vfrom dc = target
  alter vto dc = level
  alter vat dc = at_time
  let target = level
  if k eq before_fast
    let k = after_fast - 1
  end
  resume
  let k = k + 1
end

if probes_only eq 0
  if level_first eq 0
    echo "error: SDO_EN never rose and fell, so the dump did not end"
    quit 1
  end
  if last_fall eq 0
    echo "error: the dump ended too late for the level searches and the ramp"
    quit 1
  end
end
wrdata trips.dat v(clk) v(xdut.clkc) v(xdut.vs) v(rst_n) v(sdo) v(sdo_en) v(refhi) v(reflo) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.q0) v(xdut.q9) v(xdut.q18) v(xdut.q27) v(xdut.q36) v(xdut.q45) v(xdut.q54) v(xdut.q63)
rusage trantime tranpoints
.endc
.end
