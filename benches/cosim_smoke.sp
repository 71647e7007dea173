LIRAS logic co-simulation smoke test

.param vdd=1.2
.param tclk=25n
.param tslot=500n
.param tfirst=137.5n
.param twindow=135n
.param pfast=0.8n
.param pslow=2.5n

* Slot s begins at tfirst + s*tslot, the clock edge that follows two edges of
* reset release and two of the enable synchroniser. Its rounds start twindow
* after that, and both round periods divide tslot, so every window meets its
* train in phase.
.func slot(s) {tfirst + s*tslot}
.func wfast(s) {slot(s) + twindow - pfast/4}
.func wslow(s) {slot(s) + twindow - pslow/4}

* bench clock, reset and enable
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n {tclk})
rclk clk_src clk 100
cclk clk 0 10f

vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_src rst_n 100
crst rst_n 0 10f

* Enable drops during slot 6 and returns so that slot 8 begins on the grid,
* which leaves slot 7 idle.
ven enable_src 0 pwl(0 0 70n 0 70.1n {vdd} {slot(6)+200n} {vdd} {slot(6)+200.1n} 0
+ {slot(8)-67.5n} 0 {slot(8)-67.4n} {vdd})
ren enable_src enable 100
cen enable 0 10f

* stand-in rounds
vfast fast 0 pulse(0 1 {tfirst+twindow} 50p 50p 350p {pfast})
vslow slow 0 pulse(0 1 {tfirst+twindow} 50p 50p 1.2n {pslow})

vwinfast winfast 0 pwl(0 0
+ {wfast(1)} 0 {wfast(1)+10p} 1 {wfast(1)+97*pfast} 1 {wfast(1)+97*pfast+10p} 0
+ {wfast(3)} 0 {wfast(3)+10p} 1 {wfast(3)+20*pfast} 1 {wfast(3)+20*pfast+10p} 0
+ {wfast(5)} 0 {wfast(5)+10p} 1 {wfast(5)+130*pfast} 1 {wfast(5)+130*pfast+10p} 0
+ {wfast(8)} 0 {wfast(8)+10p} 1 {wfast(8)+3*pfast} 1 {wfast(8)+3*pfast+10p} 0)

vwinslow winslow 0 pwl(0 0
+ {wslow(0)} 0 {wslow(0)+10p} 1 {wslow(0)+5*pslow} 1 {wslow(0)+5*pslow+10p} 0
+ {wslow(2)} 0 {wslow(2)+10p} 1 {wslow(2)+60*pslow} 1 {wslow(2)+60*pslow+10p} 0
+ {wslow(6)} 0 {wslow(6)+10p} 1 {wslow(6)+1*pslow} 1 {wslow(6)+1*pslow+10p} 0)

bwon won_src 0 v={vdd}*(v(fast)*v(winfast) + v(slow)*v(winslow))
rwon won_src won 100
cwon won 0 10f

* Slot 2 ends 15 ns before the last edge that can still see done, slot 3 has
* no done, and done falls in the last phase of each slot as the core's done
* latch would after start.
vdone done_src 0 pwl(0 0
+ {slot(0)+150n} 0 {slot(0)+150.1n} {vdd} {slot(0)+480n} {vdd} {slot(0)+480.1n} 0
+ {slot(1)+220n} 0 {slot(1)+220.1n} {vdd} {slot(1)+480n} {vdd} {slot(1)+480.1n} 0
+ {slot(2)+410n} 0 {slot(2)+410.1n} {vdd} {slot(2)+480n} {vdd} {slot(2)+480.1n} 0
+ {slot(4)+140n} 0 {slot(4)+140.1n} {vdd} {slot(4)+480n} {vdd} {slot(4)+480.1n} 0
+ {slot(5)+245n} 0 {slot(5)+245.1n} {vdd} {slot(5)+480n} {vdd} {slot(5)+480.1n} 0
+ {slot(6)+150n} 0 {slot(6)+150.1n} {vdd} {slot(6)+480n} {vdd} {slot(6)+480.1n} 0
+ {slot(8)+150n} 0 {slot(8)+150.1n} {vdd} {slot(8)+480n} {vdd} {slot(8)+480.1n} 0)
rdone done_src done 100
cdone done 0 10f

* logic
abridge_in [won done enable rst_n clk] [d_won d_done d_enable d_rst_n d_clk] bridge_in
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

* signoff replaces $ROOT with the project root. ngspice itself does not, so
* a standalone run needs the token replaced first.
adut [d_won d_done d_enable d_rst_n d_clk]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_valid d_invalid d_clear_n d_start d_sample] liras_logic
.model liras_logic d_cosim simulation="$ROOT/build/cosim/liras_logic.so" delay=100p

abridge_out [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_valid d_invalid d_clear_n d_start d_sample]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid invalid clear_n start sample] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
save clk done sample start clear_n valid invalid code7 code6 code5 code4 code3 code2 code1 code0
tran 50p 4.67u

let failures = 0
let half = 0.6
let tfirst = 137.5n
let tslot = 500n

* A failed measure keeps its old value, so every measured time is preset
* to -1 and a missing event fails its check.
let clk_a = -1
let clk_b = -1
meas tran clk_a when v(clk)=0.6 rise=10
meas tran clk_b when v(clk)=0.6 rise=30
let period = (clk_b - clk_a) / 20
if abs(period - 25n) gt 10p
  echo "FAIL bench clock period $&period"
  let failures = failures + 1
  let period = 25n
end

* Slots 0 to 6 run back to back. Sampling must last 4 clocks, start must
* follow one clock after it and every slot must last 20 clocks.
let k = 1
repeat 7
  let sample_rise = -1
  let sample_fall = -1
  let clear_rise = -1
  let start_rise = -1
  let sample_next = -1
  meas tran sample_rise when v(sample)=0.6 rise=$&k
  meas tran sample_fall when v(sample)=0.6 fall=$&k
  meas tran clear_rise when v(clear_n)=0.6 rise=$&k
  meas tran start_rise when v(start)=0.6 rise=$&k
  let slot_index = k - 1
  let sample_clocks = (sample_fall - sample_rise) / period
  let open_clocks = (start_rise - sample_fall) / period
  let clear_lead = (start_rise - clear_rise) / period
  if abs(sample_clocks - 4) gt 0.01 | abs(open_clocks - 1) gt 0.01 | clear_lead lt 0.99
    echo "FAIL slot $&slot_index: sample $&sample_clocks clocks, open $&open_clocks, clear lead $&clear_lead"
    let failures = failures + 1
  end
  if k lt 7
    let next = k + 1
    meas tran sample_next when v(sample)=0.6 rise=$&next
    let slot_clocks = (sample_next - sample_rise) / period
    if abs(slot_clocks - 20) gt 0.01
      echo "FAIL slot $&slot_index: $&slot_clocks clocks"
      let failures = failures + 1
    end
  end
  let k = k + 1
end

* Done seen early: start falls after two to three clocks of synchroniser.
let done_rise = -1
let start_fall = -1
meas tran done_rise when v(done)=0.6 rise=2
meas tran start_fall when v(start)=0.6 fall=2
let done_to_stop = (start_fall - done_rise) / period
if done_to_stop lt 2 | done_to_stop gt 3.1
  echo "FAIL done to start low $&done_to_stop clocks"
  let failures = failures + 1
end

* Missing done: start stays high for 14 clocks.
let start_rise = -1
let start_fall = -1
meas tran start_rise when v(start)=0.6 rise=4
meas tran start_fall when v(start)=0.6 fall=4
let timeout_clocks = (start_fall - start_rise) / period
if abs(timeout_clocks - 14) gt 0.01
  echo "FAIL time-out after $&timeout_clocks clocks"
  let failures = failures + 1
end

* With enable low the slot ends and nothing starts until enable returns.
let idle_sample = 2 * half
let idle_start = 2 * half
let wake_rise = -1
let idle_from = tfirst + 7 * tslot + 10n
let idle_to = tfirst + 8 * tslot - 10n
meas tran idle_sample max v(sample) from=$&idle_from to=$&idle_to
meas tran idle_start max v(start) from=$&idle_from to=$&idle_to
meas tran wake_rise when v(sample)=0.6 rise=8
if idle_sample gt half | idle_start gt half | abs(wake_rise - tfirst - 8 * tslot) gt 1n
  echo "FAIL idle or wake-up"
  let failures = failures + 1
end

* Codes, read in the slot after each conversion, or late in the last one.
compose slots values 0 1 2 3 4 5 6 8
compose expect_code values 5 97 60 20 0 130 1 3
compose expect_valid values 1 1 1 0 1 0 1 1
let i = 0
repeat 8
  let s = slots[i]
  let tread = tfirst + (s + 1) * tslot + 100n
  if s eq 8
    let tread = tfirst + 8 * tslot + 490n
  end
  let code = 0
  let b = 0
  repeat 8
    let probe = -1
    meas tran probe find v(code$&b) at=$&tread
    let code = code + (probe gt half) * 2^b
    let b = b + 1
  end
  let probe = -1
  meas tran probe find v(valid) at=$&tread
  let valid_bit = probe gt half
  let probe = -1
  meas tran probe find v(invalid) at=$&tread
  let invalid_bit = probe gt half
  let want_code = expect_code[i]
  let want_valid = expect_valid[i]
  if code ne want_code | valid_bit ne want_valid | invalid_bit eq want_valid
    echo "FAIL slot $&s: code $&code valid $&valid_bit invalid $&invalid_bit, expected $&want_code valid $&want_valid"
    let failures = failures + 1
  else
    echo "slot $&s: code $&code valid $&valid_bit invalid $&invalid_bit"
  end
  let i = i + 1
end

echo "cosim_failures = $&failures"
.endc

.end
