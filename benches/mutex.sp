LIRAS MUTEX, requests 1 ps apart through the mask gates
.param sense_lag=0

.include spice/inv.sp
.include spice/nor2.sp
.include spice/mask.sp
.include spice/sr_latch.sp
.include spice/mutex.sp
.include spice/clk_gate.sp

.options method=gear reltol=1e-4

* supply
vcore vdd 0 pwl(0 0 0.5n {vdd})

* stand-ins for the shifters' dynamic nodes
* xa and xb stand precharged high and fall when their chain's edge arrives,
* then rise together as the reset precharges them
vsense_edge sense_source 0 pwl(0 0 {2n+sense_lag} 0 {2.05n+sense_lag} {vdd} 4.2n {vdd} 4.25n 0)
rsense_edge sense_source sense_edge 100
vref_edge ref_source 0 pwl(0 0 2n 0 2.05n {vdd} 4.2n {vdd} 4.25n 0)
rref_edge ref_source ref_edge 100
xsense_node sense_edge xa vdd 0 inv
xref_node ref_edge xb vdd 0 inv
cwire_xa xa 0 4.1f
cwire_xb xb 0 4.1f

* request mask and arbiter
xmask1 gb xa r1 vdd 0 mask
xmask2 ga xb r2 vdd 0 mask
xmutex r1 r2 ga gb n1 n2 vdd 0 mutex
cwire_r1 r1 0 3.6f
cwire_r2 r2 0 3.6f

* grant and latch node loads as in the core, wires as extracted from the
* drawn front end
* each grant drives the other mask gate, an inverter into the clk gate and the
* won buffer or the done latch; each latch node drives the clk gate's stacks
xclk_ga ga ga_b vdd 0 inv
xclk_gb gb gb_b vdd 0 inv
xwon_buffer ga won_b vdd 0 inv
xdone gb start_b done_set done_b vdd 0 sr_latch
xgo done_set start_b go vdd 0 nor2
xclk xa xb ga_b gb_b n1 n2 go start clk vdd 0 clk_gate
cwon_b won_b 0 2f
cwire_ga ga 0 3.6f
cwire_gb gb 0 3.6f
cwire_n1 n1 0 10.1f
cwire_n2 n2 0 10.1f
cclk clk 0 5f

* start rises before the requests and releases the done latch
vstart start_source 0 pwl(0 0 1.0n 0 1.05n {vdd})
rstart start_source start 1k
xstart_inverter start start_b vdd 0 inv

.save v(vdd) v(r1) v(r2) v(ga) v(gb) v(n1) v(n2)
.tran 0.1p 5.5n 0 1p

.control
set num_threads=1

set worst_delay = 0
set worst_glitch = 0
set worst_release = 0
set worst_skew_error = 0
set failures = 0

* both orders, r2 after r1 by +1 ps and by -1 ps at the mutex inputs
* kickback from the latch makes the two paths differ slightly, so each order
* is rerun with its source lag corrected by the measured error, six runs at
* most, until its skew is within 0.1 ps of the target
* the grant grows by about tau ln 2 each time the skew halves, so an order
* left at 2 ps would read tens of ps fast
foreach target 1e-12 -1e-12
  let aim = $target
  let lag = -aim
  let skew_error = 1
  let passes = 0
  while passes < 6
    alterparam sense_lag = $&lag
    reset
    run
    let passes = passes + 1
    meas tran vcore find v(vdd) at=1.9n
    let high = vcore
    let half = high/2
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(r1)=$&half rise=1 td=1.9n
    meas tran t2 when v(r2)=$&half rise=1 td=1.9n
    if t1 < 0 or t2 < 0
      let skew_error = 1
      break
    end
    let skew_error = abs(t2 - t1 - aim)
    if skew_error <= 0.1e-12
      break
    end
    let lag = lag + (t2 - t1) - aim
  end

  let settled = 0.97*high
  let tg1 = -1
  let tg2 = -1
  let loser_peak = high
  let winner_low = 0
  let release = 1
  meas tran tg1 when v(ga)=$&half rise=1 td=1.9n
  meas tran tg2 when v(gb)=$&half rise=1 td=1.9n
  let later = t1
  if t2 > t1
    let later = t2
  end
  let delay = 1
  if tg1 > 0 and tg2 < 0
    let delay = tg1 - later
    meas tran loser_peak max v(gb) from=1.9n to=5.5n
    meas tran tw when v(ga)=$&settled rise=1 td=1.9n
    meas tran winner_low min v(ga) from=$&tw to=4.2n
    meas tran tr when v(r1)=$&half fall=1 td=4.2n
    meas tran tf when v(ga)=$&half fall=1 td=4.2n
    let release = tf - tr
  end
  if tg2 > 0 and tg1 < 0
    let delay = tg2 - later
    meas tran loser_peak max v(ga) from=1.9n to=5.5n
    meas tran tw when v(gb)=$&settled rise=1 td=1.9n
    meas tran winner_low min v(gb) from=$&tw to=4.2n
    meas tran tr when v(r2)=$&half fall=1 td=4.2n
    meas tran tf when v(gb)=$&half fall=1 td=4.2n
    let release = tf - tr
  end
  let glitch = loser_peak
  if high - winner_low > glitch
    let glitch = high - winner_low
  end
  if t1 < 0 or t2 < 0 or delay > 0.5
    echo "no request or no single grant"
    let failed = $failures + 1
    set failures = "$&failed"
    let delay = 1
  end

  let skew_ps = (t2 - t1)*1e12
  let delay_ps = delay*1e12
  let release_ps = release*1e12
  echo "r2 after r1 by $&skew_ps ps after $&passes runs: grant after $&delay_ps ps, glitch $&glitch V, release after $&release_ps ps"
  if delay > $worst_delay
    set worst_delay = "$&delay"
  end
  if glitch > $worst_glitch
    set worst_glitch = "$&glitch"
  end
  if release > $worst_release
    set worst_release = "$&release"
  end
  if skew_error > $worst_skew_error
    set worst_skew_error = "$&skew_error"
  end
end

let grant_delay_ps = $worst_delay*1e12
let request_skew_error_ps = $worst_skew_error*1e12
let glitch_v = $worst_glitch
let grant_release_ps = $worst_release*1e12
echo "request_skew_error_ps = $&request_skew_error_ps"
echo "grant_delay_ps = $&grant_delay_ps"
echo "glitch_v = $&glitch_v"
echo "grant_release_ps = $&grant_release_ps"
echo "mutex_failures = $failures"
.endc
.end
