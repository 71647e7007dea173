LIRAS front end, charge per round from the chain supplies
.param vrail_v=1.2 vsense_v=0.7 vlow_v=0.7

.include spice/launch.sp
.include spice/chain_pair.sp
.include spice/shifter_pair.sp
.include spice/mask.sp

.options method=gear reltol=1e-4

* supplies
vcore core_source 0 {vdd}
rcore core_source vdd 10
ccore vdd 0 100p
vrail rail_source 0 {vrail_v}
rrail rail_source vrail 10
crail vrail 0 100p
vsense sense_source 0 {vsense_v}
rsense sense_source vsense 10
csense vsense 0 100p
vlow low_source 0 {vlow_v}
rlow low_source vlow_int 10
clow vlow_int 0 100p

* clock through a buffer
vclk clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.45n 3n)
rclk clock_source clock_in 100
XMPC1 clock_mid clock_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNC1 clock_mid clock_in 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPC2 clk clock_mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNC2 clk clock_mid 0 0 sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* device under test
xlaunch clk ln vrail vdd 0 launch
xchain ln vsense vlow_int so ro 0 chain_pair
xshift ln so ro xa xb vdd 0 shifter_pair

* loads on each shifter node: the clk gate's pmos, the mask gate with its
* grant low, and a mutex input on the request
XMPKA vdd xa pa vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMPKB vdd xb pb vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmaska 0 xa ra vdd 0 mask
xmaskb 0 xb rb vdd 0 mask
XMPRA la ra vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNRA la ra 0 0 sg13_lv_nmos w=4.4u l=0.13u ad=1.276p as=1.276p pd=9.38u ps=9.38u
XMPRB lb rb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNRB lb rb 0 0 sg13_lv_nmos w=4.4u l=0.13u ad=1.276p as=1.276p pd=9.38u ps=9.38u
cwso so 0 2.3f
cwro ro 0 2.3f
cwxa xa 0 4f
cwxb xb 0 4f
cwra ra 0 3f
cwrb rb 0 3f
cwln ln 0 9f

.control
set num_threads=1
set noaskquit
alterparam vrail_v = 1.2
let cp_first = 0
let cp_sum = 0
let cp_low = 1e6
let cp_high = 0
let span = 0
let failures = 0

foreach sense 0.70 0.85 1.0 1.15 1.32
  alterparam vsense_v = $sense
  reset
  save i(vsense) i(vlow) v(ra) v(vdd)
  tran 2p 31n
  let sense_charge = 0
  let edges_seen = -1

  * eight whole rounds after two to settle
  meas tran sense_charge integ i(vsense) from=7n to=31n
  meas tran low_charge integ i(vlow) from=7n to=31n
  meas tran edges_seen when v(ra)=0.6 rise=10

  * the reference chain draws charge every round, so an integral that is
  * missing, zero or positive is a failed measure
  let low_drawn = 0
  if low_charge < 0
    let low_drawn = 1
  end
  if sense_charge >= 0 | low_drawn < 1 | edges_seen < 0
    let failures = failures + 1
  end
  let cp = -sense_charge / 8 / $sense * 1e15
  let cp_sum = cp_sum + cp
  if $sense = 0.70
    let cp_first = cp
    if low_drawn
      let qref = -low_charge / 8 * 1e15
      echo "qref_fc = $&qref"
    else
      echo "no charge integral from vlow at 0.70 V"
    end
  end
  if cp < cp_low
    let cp_low = cp
  end
  if cp > cp_high
    let cp_high = cp
  end
  if $sense = 0.70
    echo "cp_ff_at_0v70 = $&cp"
  end
  if $sense = 0.85
    echo "cp_ff_at_0v85 = $&cp"
  end
  if $sense = 1.0
    echo "cp_ff_at_1v00 = $&cp"
  end
  if $sense = 1.15
    echo "cp_ff_at_1v15 = $&cp"
  end
  if $sense = 1.32
    echo "cp_ff_at_1v32 = $&cp"
  end
end

let cp_mean = cp_sum / 5
let k_typical = 0.0072
let csense_pf = cp_mean * (1 - k_typical) / k_typical / 1000
let k_first = cp_first / (cp_first + csense_pf * 1000)
let k_low = cp_low / (cp_low + csense_pf * 1000)
let k_high = cp_high / (cp_high + csense_pf * 1000)
let span = 100 * (k_high - k_low) / k_first

echo "csense_pf = $&csense_pf"
echo "k_span_pct = $&span"
echo "kstep_failed_measures = $&failures"
quit
.endc

.end
