* clocked_check: clockgen, comparator and dff as wired in the channel

* SUPPLY
vsupply vdd 0 {vdd}
vperiod period 0 {1/fclk}

* BIAS
* The comparator's bias diode has its own supply so that supply_ua counts the cells alone.
vbias_supply bias_top 0 {vdd}
ibias bias_top vbn 1u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* CLOCK
vclock clock_source 0 pulse(0 {vdd} {0.5/fclk} 5n 5n {0.5/fclk - 5n} {1/fclk})
rclock clock_source clk 1k

* INPUTS
* inn - inp per clock, in volts. Each level is applied 0.3 clock periods before the decision edge.
.param vcm=0.95 tstep={0.2/fclk} tedge=10n
.param d0=1m d1=1m d2=-1m d3=-1m d4=3m d5=3m d6=-3m d7=-3m
.param d8=0.27 d9=-1m d10=1m d11=-0.1 d12=1m d13=-1m d14=2m d15=-2m
vthreshold threshold 0 {vcm}
rthreshold threshold inp 100k
cthreshold inp 0 1p
vintegrator integrator 0 pwl(
+ 0 {vcm+d0}
+ {1/fclk+tstep} {vcm+d0} {1/fclk+tstep+tedge} {vcm+d1}
+ {2/fclk+tstep} {vcm+d1} {2/fclk+tstep+tedge} {vcm+d2}
+ {3/fclk+tstep} {vcm+d2} {3/fclk+tstep+tedge} {vcm+d3}
+ {4/fclk+tstep} {vcm+d3} {4/fclk+tstep+tedge} {vcm+d4}
+ {5/fclk+tstep} {vcm+d4} {5/fclk+tstep+tedge} {vcm+d5}
+ {6/fclk+tstep} {vcm+d5} {6/fclk+tstep+tedge} {vcm+d6}
+ {7/fclk+tstep} {vcm+d6} {7/fclk+tstep+tedge} {vcm+d7}
+ {8/fclk+tstep} {vcm+d7} {8/fclk+tstep+tedge} {vcm+d8}
+ {9/fclk+tstep} {vcm+d8} {9/fclk+tstep+tedge} {vcm+d9}
+ {10/fclk+tstep} {vcm+d9} {10/fclk+tstep+tedge} {vcm+d10}
+ {11/fclk+tstep} {vcm+d10} {11/fclk+tstep+tedge} {vcm+d11}
+ {12/fclk+tstep} {vcm+d11} {12/fclk+tstep+tedge} {vcm+d12}
+ {13/fclk+tstep} {vcm+d12} {13/fclk+tstep+tedge} {vcm+d13}
+ {14/fclk+tstep} {vcm+d13} {14/fclk+tstep+tedge} {vcm+d14}
+ {15/fclk+tstep} {vcm+d14} {15/fclk+tstep+tedge} {vcm+d15})
rintegrator integrator inn 1k
cintegrator inn 0 20p

* CELLS
xclock vdd 0 clk phi1 phi1b phi2 phi2b clockgen
xcompare vdd 0 inp inn phi1 phi2 decision decisionb vbn comparator
xflop vdd 0 decision phi1b bit bitb dff

* LOADS
cbit bit 0 20f
cbitb bitb 0 5f

* The default charge tolerance (10 fC) is more than a logic node's whole swing, so the step
* control strides over clock edges, and trapezoidal integration rings on the latches. With
* the defaults the flip-flop ended some cycles in the wrong state. These options agree with
* a 0.5 ns maximum step.
.option method=gear chgtol=1e-16

.control
set num_threads=1

* OPERATING POINT
op
let supply = v(vdd)
let period = v(period)
let op_ok = 0
if abs(v(bit) - v(bitb)) > 0.9*supply
  if v(phi2) > 0.9*supply
    if v(phi1) < 0.1*supply
      let op_ok = 1
    end
  end
end
echo "op_ok = $&op_ok"
set supply_volts = "$&supply"
set period_seconds = "$&period"

* TRANSIENT
save v(clk) v(phi1) v(phi2) v(inp) v(inn) v(bit) v(bitb) v(integrator) v(threshold) i(vsupply)
let stop = 16.75*period
let maxstep = period/500
tran 1n $&stop 0 $&maxstep

* Vectors do not carry over from the operating point's plot.
let supply = $supply_volts
let period = $period_seconds
let cycles = 16
let input_difference = v(inp) - v(inn)
let kick_inn = abs(v(inn) - v(integrator))
let kick_inp = abs(v(inp) - v(threshold))

let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
let measure_failures = 0

* NON-OVERLAP
let nonoverlap = 1
let k = 1
while k <= cycles
  let gap_a = -1
  meas tran gap_a trig v(phi1) val=$&low fall=$&k targ v(phi2) val=$&low rise=$&k
  let gap_b = -1
  meas tran gap_b trig v(phi2) val=$&low fall=$&k targ v(phi1) val=$&low rise=$&k
  if gap_a <= 0
    let measure_failures = measure_failures + 1
  end
  if gap_b <= 0
    let measure_failures = measure_failures + 1
  end
  if gap_a < nonoverlap
    let nonoverlap = gap_a
  end
  if gap_b < nonoverlap
    let nonoverlap = gap_b
  end
  let k = k + 1
end

* DECISIONS AND BIT DELAY
* The expected bit comes from the simulated inputs 10 ns before each decision edge.
* The bit before the first capture is whatever the operating point left, so the
* first delay is timed only if the first capture changes it.
let errors = 0
let delay = 0
let tstart = 0.75*period
let level = -1
meas tran level find v(bit) at=$&tstart
if level = -1
  let measure_failures = measure_failures + 1
end
let previous = level gt half
let k = 0
while k < cycles
  let tdecide = (k + 0.5)*period - 10n
  let tsample = (k + 1.25)*period
  let difference = -10
  meas tran difference find input_difference at=$&tdecide
  let level = -1
  meas tran level find v(bit) at=$&tsample
  if difference = -10
    let measure_failures = measure_failures + 1
  end
  if level = -1
    let measure_failures = measure_failures + 1
  end
  * In a let line, > is an output redirection, so the comparisons are written gt.
  let expected = difference gt 0
  let received = level gt half
  if abs(level - expected*supply) > 0.1*supply
    let errors = errors + 1
  end

  let kfall = k + 1
  let tfall = -1
  meas tran tfall when v(phi1)=$&half fall=$&kfall
  if tfall = -1
    let measure_failures = measure_failures + 1
  end
  * Start the search a little before the edge. A search from tfall itself can begin
  * on the first time point past an edge that is already under way and miss it.
  if received ne previous
    let tsettle = -1
    let tsearch = tfall - 0.1*period
    if received
      meas tran tsettle when v(bit)=$&high rise=1 td=$&tsearch
    else
      meas tran tsettle when v(bit)=$&low fall=1 td=$&tsearch
    end
    if tsettle = -1
      let measure_failures = measure_failures + 1
    end
    if tsettle - tfall > delay
      let delay = tsettle - tfall
    end
  end
  let previous = received
  let k = k + 1
end

* KICKBACK AND SUPPLY
let tfirst = 0.5*period
let tlast = (cycles + 0.5)*period
* Each window opens at a decision and closes before the next input step, so the
* settling of the input networks themselves is not counted.
let kickback = 0
let k = 0
while k < cycles
  let topen = (k + 0.5)*period
  let tclose = (k + 1.15)*period
  let peak_inn = -1
  meas tran peak_inn max kick_inn from=$&topen to=$&tclose
  let peak_inp = -1
  meas tran peak_inp max kick_inp from=$&topen to=$&tclose
  if peak_inn = -1
    let measure_failures = measure_failures + 1
  end
  if peak_inp = -1
    let measure_failures = measure_failures + 1
  end
  if peak_inn > kickback
    let kickback = peak_inn
  end
  if peak_inp > kickback
    let kickback = peak_inp
  end
  let k = k + 1
end
let supply_current = 1
meas tran supply_current avg i(vsupply) from=$&tfirst to=$&tlast
if supply_current = 1
  let measure_failures = measure_failures + 1
end

* FIGURES
let nonoverlap_ns = nonoverlap*1e9
let bit_delay_ns = delay*1e9
let kickback_uv = kickback*1e6
let supply_ua = -supply_current*1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "decision_errors = $&errors"
echo "bit_delay_ns = $&bit_delay_ns"
echo "kickback_uv = $&kickback_uv"
echo "supply_ua = $&supply_ua"
echo "measure_failures = $&measure_failures"
.endc

.end
