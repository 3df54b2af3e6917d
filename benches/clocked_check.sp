* clocked_check: clockgen, comparator and dff as wired in the channel

* SUPPLY
vsupply vdd 0 {vdd}
vperiod period 0 {1/fclk}

* BIAS
* The bias block has its own supply so that supply_ua counts the clocked cells alone.
vbias_supply bias_top 0 {vdd}
ibias_source bias_top ibias 2u
rbias_source bias_top ibias 1G
xbias bias_top 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias

* CLOCK
vclock clock_source 0 pulse(0 {vdd} {0.5/fclk} 5n 5n {0.5/fclk - 5n} {1/fclk})
rclock clock_source clk 1k

* INPUTS
* vint - vth per clock, in volts, each applied 0.3 clock periods before the decision edge. vth
* comes from the bias block. Steps 8 and 11 reach the ends of vint's modulating range.
.param tstep={0.2/fclk} tedge=10n
.param d0=-1m d1=-1m d2=1m d3=1m d4=-3m d5=-3m d6=3m d7=3m
.param d8=-0.3 d9=1m d10=-1m d11=0.32 d12=-1m d13=1m d14=-2m d15=2m
vsteps steps 0 pwl(
+ 0 {d0}
+ {1/fclk+tstep} {d0} {1/fclk+tstep+tedge} {d1}
+ {2/fclk+tstep} {d1} {2/fclk+tstep+tedge} {d2}
+ {3/fclk+tstep} {d2} {3/fclk+tstep+tedge} {d3}
+ {4/fclk+tstep} {d3} {4/fclk+tstep+tedge} {d4}
+ {5/fclk+tstep} {d4} {5/fclk+tstep+tedge} {d5}
+ {6/fclk+tstep} {d5} {6/fclk+tstep+tedge} {d6}
+ {7/fclk+tstep} {d6} {7/fclk+tstep+tedge} {d7}
+ {8/fclk+tstep} {d7} {8/fclk+tstep+tedge} {d8}
+ {9/fclk+tstep} {d8} {9/fclk+tstep+tedge} {d9}
+ {10/fclk+tstep} {d9} {10/fclk+tstep+tedge} {d10}
+ {11/fclk+tstep} {d10} {11/fclk+tstep+tedge} {d11}
+ {12/fclk+tstep} {d11} {12/fclk+tstep+tedge} {d12}
+ {13/fclk+tstep} {d12} {13/fclk+tstep+tedge} {d13}
+ {14/fclk+tstep} {d13} {14/fclk+tstep+tedge} {d14}
+ {15/fclk+tstep} {d14} {15/fclk+tstep+tedge} {d15})
bintegrator integrator 0 v=v(vth)+v(steps)
rintegrator integrator inn 1k
cintegrator inn 0 20p

* CELLS
xclock vdd 0 clk phi1 phi1b phi2 phi2b clockgen
xcompare vdd 0 vth inn phi1 phi2 decision decisionb vbn_cmp comparator
xflop vdd 0 decision phi1b bit bitb dff

* LOADS
* bit also reaches the pin, as in the channel bench
cbit bit 0 20f
cbit_pin bit 0 2p
cbitb bitb 0 10f

* Solver settings of the channel transient, with its 250 ns maximum step. Without XSPICE
* devices ngspice keeps trtol at 7 here, which is harsher than the channel.
.option method=gear klu

.control
set num_threads=1

* OPERATING POINT
op
let supply = v(vdd)
let period = v(period)
let threshold_op = v(vth)
let op_ok = 0
if abs(v(bit) - v(bitb)) > 0.9*supply
  if v(phi2) > 0.9*supply
    if v(phi1) < 0.1*supply
      let op_ok = 1
    end
  end
end
echo "op_ok = $&op_ok"
echo "vth_v = $&threshold_op"
set supply_volts = "$&supply"
set period_seconds = "$&period"

* TRANSIENT
save v(clk) v(phi1) v(phi2) v(vth) v(inn) v(bit) v(bitb) v(integrator) v(decision) i(vsupply)
let stop = 16.75*period
let maxstep = period/40
tran 1n $&stop 0 $&maxstep

* Vectors do not carry over from the operating point's plot.
let supply = $supply_volts
let period = $period_seconds
let cycles = 16
let input_difference = v(vth) - v(inn)
let kick_inn = abs(v(inn) - v(integrator))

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

  * bit must hold from 1 us after this capture to 1 us before the next one. A change
  * in between is a decision lost, wherever it ends.
  let tquiet = tfall + 1u
  let tnext = tfall + 0.9*period
  let bit_top = -1
  let bit_bottom = -1
  meas tran bit_top max v(bit) from=$&tquiet to=$&tnext
  meas tran bit_bottom min v(bit) from=$&tquiet to=$&tnext
  if bit_top = -1
    let measure_failures = measure_failures + 1
  end
  if bit_top - bit_bottom > 0.1*supply
    let errors = errors + 1
  end
  let previous = received
  let k = k + 1
end

* KICKBACK AND SUPPLY
let tfirst = 0.5*period
let tlast = (cycles + 0.5)*period
* Each window opens at a decision and closes before the next input step, so the
* settling of the input networks themselves is not counted. Kickback on vth is its
* swing within the window, because the bias block sets its level.
let kickback = 0
let k = 0
while k < cycles
  let topen = (k + 0.5)*period
  let tclose = (k + 1.15)*period
  let peak_inn = -1
  meas tran peak_inn max kick_inn from=$&topen to=$&tclose
  let vth_top = -1
  let vth_bottom = -1
  meas tran vth_top max v(vth) from=$&topen to=$&tclose
  meas tran vth_bottom min v(vth) from=$&topen to=$&tclose
  if peak_inn = -1
    let measure_failures = measure_failures + 1
  end
  if vth_top = -1
    let measure_failures = measure_failures + 1
  end
  if peak_inn > kickback
    let kickback = peak_inn
  end
  if vth_top - vth_bottom > kickback
    let kickback = vth_top - vth_bottom
  end
  let k = k + 1
end
let supply_current = 1
meas tran supply_current avg i(vsupply) from=$&tfirst to=$&tlast
if supply_current = 1
  let measure_failures = measure_failures + 1
end

* FIGURES
* A measurement that did not complete counts as a wrong decision, so the row cannot pass on it.
let errors = errors + measure_failures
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
