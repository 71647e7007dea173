LIRAS MUTEX, requests 1 ps apart through the level shifters
.param sense_lag=0

.include spice/inv.sp
.include spice/nor2.sp
.include spice/sr_latch.sp
.include spice/c_element.sp
.include spice/mutex.sp
.include spice/shifter_pair.sp
.include spice/handshake.sp

.options method=gear reltol=1e-4

* supplies
* vdd ramps from zero with start low, so the latches come up at random
vcore vdd 0 pwl(0 0 0.5n {vdd})
vchain chain 0 0.7

* chain-domain edges
* a falling 0.7 v edge stands in for the launch net, and two inverters on the
* chain supply give so and so_b in the same order as the chains do
vsense_edge sense_source 0 pwl(0 0.7 {2n+sense_lag} 0.7 {2.05n+sense_lag} 0 4.2n 0 4.25n 0.7)
rsense_edge sense_source sense_edge 100
vref_edge ref_source 0 pwl(0 0.7 2n 0.7 2.05n 0 4.2n 0 4.25n 0.7)
rref_edge ref_source ref_edge 100
xso sense_edge so chain 0 inv
xso_b so so_b chain 0 inv
xro ref_edge ro chain 0 inv
xro_b ro ro_b chain 0 inv
xshift so so_b ro ro_b ra rb vdd 0 shifter_pair

* start after the ring has settled
vstart start_source 0 pwl(0 0 1.5n 0 1.55n {vdd})
rstart start_source start 1k

* ring around the mutex, loaded as in the core
xring ra rb start clk won done vdd 0 handshake
xlaunch_load clk launch_in vdd 0 inv
xwon_load won won_in vdd 0 inv
xdone_load done done_in vdd 0 inv
cwire_ra ra 0 2f
cwire_rb rb 0 2f
cwire_clk clk 0 3f
cwire_won won 0 2f
cwire_done done 0 2f

.save v(vdd) v(xring.r1) v(xring.r2) v(xring.ga) v(xring.gb)
.tran 0.1p 5n 0 1p

.control
set num_threads=1

set worst_delay = 0
set worst_glitch = 0
set least_skew = 1
set failures = 0

* both orders, r2 after r1 by +1 ps and by -1 ps at the mutex inputs
* the first run of each order measures the achieved skew and the second
* corrects the source lag by the error, because kickback from the latch makes
* the two paths differ slightly
foreach target 1e-12 -1e-12
  let lag = -$target
  set pass = 0
  while $pass < 2
    alterparam sense_lag = $&lag
    reset
    run
    meas tran vcore find v(vdd) at=1.9n
    let high = vcore
    let half = high/2
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(xring.r1)=$&half rise=1 td=1.9n
    meas tran t2 when v(xring.r2)=$&half rise=1 td=1.9n
    if $pass = 0
      if t1 > 0 and t2 > 0
        let lag = lag + (t2 - t1) - $target
      end
      set pass = 1
    else
      set pass = 2
    end
  end

  let settled = 0.97*high
  let tg1 = -1
  let tg2 = -1
  let loser_peak = high
  let winner_low = 0
  meas tran tg1 when v(xring.ga)=$&half rise=1 td=1.9n
  meas tran tg2 when v(xring.gb)=$&half rise=1 td=1.9n
  let later = t1
  if t2 > t1
    let later = t2
  end
  let delay = 1
  if tg1 > 0 and tg2 < 0
    let delay = tg1 - later
    meas tran loser_peak max v(xring.gb) from=1.9n to=5n
    meas tran tw when v(xring.ga)=$&settled rise=1 td=1.9n
    meas tran winner_low min v(xring.ga) from=$&tw to=4.2n
  end
  if tg2 > 0 and tg1 < 0
    let delay = tg2 - later
    meas tran loser_peak max v(xring.ga) from=1.9n to=5n
    meas tran tw when v(xring.gb)=$&settled rise=1 td=1.9n
    meas tran winner_low min v(xring.gb) from=$&tw to=4.2n
  end
  let glitch = loser_peak
  if high - winner_low > glitch
    let glitch = high - winner_low
  end
  let request_skew = abs(t2 - t1)
  if t1 < 0 or t2 < 0 or delay > 0.5
    echo "no request or no single grant"
    let failed = $failures + 1
    set failures = "$&failed"
    let delay = 1
  end

  let skew_ps = (t2 - t1)*1e12
  let delay_ps = delay*1e12
  echo "r2 after r1 by $&skew_ps ps: grant after $&delay_ps ps, glitch $&glitch V"
  if delay > $worst_delay
    set worst_delay = "$&delay"
  end
  if glitch > $worst_glitch
    set worst_glitch = "$&glitch"
  end
  if request_skew < $least_skew
    set least_skew = "$&request_skew"
  end
end

let grant_delay_ps = $worst_delay*1e12
let request_skew_ps = $least_skew*1e12
let glitch_v = $worst_glitch
echo "request_skew_ps = $&request_skew_ps"
echo "grant_delay_ps = $&grant_delay_ps"
echo "glitch_v = $&glitch_v"
echo "mutex_failures = $failures"
.endc
.end
