LIRAS logic co-simulation smoke test

.param vdd=1.2
.param tclk=50n
.param tslot=500n
.param tfirst=137.5n
.param twindow=105n
.param tstop=400n
.param pfast=0.8n
.param pslow=2.5n

* Slot s begins at tfirst + s*tslot, the third clock edge after reset and
* enable rise. Its rounds start twindow after that, 5 ns after start, and
* both round periods divide tslot, so every window meets its train in phase.
* start falls tstop after the slot begins.
.func slot(s) {tfirst + s*tslot}
.func wfast(s) {slot(s) + twindow - pfast/4}
.func wslow(s) {slot(s) + twindow - pslow/4}

* bench clock, reset and enable
vclk clk_src 0 pulse(0 {vdd} 37.5n 100p 100p 24.9n {tclk})
rclk clk_src clk 100
cclk clk 0 10f

vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_src rst_n 100
crst rst_n 0 10f

* Enable drops during slot 6 and rises again between the two edges before
* slot 8 would begin on the grid, which leaves slot 7 idle.
ven enable_src 0 pwl(0 0 30n 0 30.1n {vdd} {slot(6)+200n} {vdd} {slot(6)+200.1n} 0
+ {slot(8)-125n} 0 {slot(8)-124.9n} {vdd})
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

* done falls just after start, as the core's done latch does. Slot 2 gets
* its done 1 ns before start falls, and slot 3 gets none.
vdone done_src 0 pwl(0 0
+ {slot(0)+150n} 0 {slot(0)+150.1n} {vdd} {slot(0)+tstop+0.5n} {vdd} {slot(0)+tstop+0.6n} 0
+ {slot(1)+220n} 0 {slot(1)+220.1n} {vdd} {slot(1)+tstop+0.5n} {vdd} {slot(1)+tstop+0.6n} 0
+ {slot(2)+tstop-1n} 0 {slot(2)+tstop-0.9n} {vdd} {slot(2)+tstop+0.5n} {vdd} {slot(2)+tstop+0.6n} 0
+ {slot(4)+140n} 0 {slot(4)+140.1n} {vdd} {slot(4)+tstop+0.5n} {vdd} {slot(4)+tstop+0.6n} 0
+ {slot(5)+245n} 0 {slot(5)+245.1n} {vdd} {slot(5)+tstop+0.5n} {vdd} {slot(5)+tstop+0.6n} 0
+ {slot(6)+150n} 0 {slot(6)+150.1n} {vdd} {slot(6)+tstop+0.5n} {vdd} {slot(6)+tstop+0.6n} 0
+ {slot(8)+150n} 0 {slot(8)+150.1n} {vdd} {slot(8)+tstop+0.5n} {vdd} {slot(8)+tstop+0.6n} 0)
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
if abs(period - 50n) gt 10p
  echo "FAIL bench clock period $&period"
  let failures = failures + 1
  let period = 50n
end

* Slots 0 to 6 run back to back from tfirst. Sample lasts one clock, start
* rises one clock after it falls and lasts six, clear_n rises as sample
* falls, and every slot lasts ten clocks, with or without done.
let k = 1
repeat 7
  let sample_rise = -1
  let sample_fall = -1
  let clear_rise = -1
  let start_rise = -1
  let start_fall = -1
  let sample_next = -1
  meas tran sample_rise when v(sample)=0.6 rise=$&k
  meas tran sample_fall when v(sample)=0.6 fall=$&k
  meas tran clear_rise when v(clear_n)=0.6 rise=$&k
  meas tran start_rise when v(start)=0.6 rise=$&k
  meas tran start_fall when v(start)=0.6 fall=$&k
  let slot_index = k - 1
  let begin_error = (sample_rise - tfirst - slot_index * tslot) / period
  let sample_clocks = (sample_fall - sample_rise) / period
  let open_clocks = (start_rise - sample_fall) / period
  let clear_lag = (clear_rise - sample_fall) / period
  let start_clocks = (start_fall - start_rise) / period
  if abs(begin_error) gt 0.01 | abs(sample_clocks - 1) gt 0.01 | abs(open_clocks - 1) gt 0.01
    echo "FAIL slot $&slot_index: begins $&begin_error clocks off, sample $&sample_clocks clocks, open $&open_clocks"
    let failures = failures + 1
  end
  if abs(clear_lag) gt 0.01 | abs(start_clocks - 6) gt 0.01
    echo "FAIL slot $&slot_index: clear_n rises $&clear_lag clocks after sample falls, start $&start_clocks clocks"
    let failures = failures + 1
  end
  if k lt 7
    let next = k + 1
    meas tran sample_next when v(sample)=0.6 rise=$&next
    let slot_clocks = (sample_next - sample_rise) / period
    if abs(slot_clocks - 10) gt 0.01
      echo "FAIL slot $&slot_index: $&slot_clocks clocks"
      let failures = failures + 1
    end
  end
  let k = k + 1
end

* With enable low slot 7 stays idle, and slot 8 begins on the grid.
let idle_sample = 2 * half
let idle_start = 2 * half
let idle_clear = 2 * half
let wake_rise = -1
let idle_from = tfirst + 7 * tslot + 10n
let idle_to = tfirst + 8 * tslot - 10n
meas tran idle_sample max v(sample) from=$&idle_from to=$&idle_to
meas tran idle_start max v(start) from=$&idle_from to=$&idle_to
meas tran idle_clear max v(clear_n) from=$&idle_from to=$&idle_to
meas tran wake_rise when v(sample)=0.6 rise=8
if idle_sample gt half | idle_start gt half | idle_clear gt half | abs(wake_rise - tfirst - 8 * tslot) gt 1n
  echo "FAIL idle or wake-up"
  let failures = failures + 1
end

* Codes, read 10 ns before and 20 ns after the capture edge at 450 ns: the
* code register must still hold the previous slot's code before it.
compose slots values 0 1 2 3 4 5 6 8
compose expect_code values 5 97 60 20 0 130 1 3
compose expect_valid values 1 1 1 0 1 0 1 1
let held_code = 0
let held_valid = 0
let held_invalid = 0
let i = 0
repeat 8
  let s = slots[i]
  let want_code = expect_code[i]
  let want_valid = expect_valid[i]
  let moment = 0
  repeat 2
    let tread = tfirst + s * tslot + 440n + moment * 30n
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
    if moment eq 0
      if code ne held_code | valid_bit ne held_valid | invalid_bit ne held_invalid
        echo "FAIL slot $&s: code register moved before the capture edge (code $&code valid $&valid_bit invalid $&invalid_bit)"
        let failures = failures + 1
      end
    else
      if code ne want_code | valid_bit ne want_valid | invalid_bit eq want_valid
        echo "FAIL slot $&s: code $&code valid $&valid_bit invalid $&invalid_bit, expected $&want_code valid $&want_valid"
        let failures = failures + 1
      else
        echo "slot $&s: code $&code valid $&valid_bit invalid $&invalid_bit"
      end
    end
    let moment = moment + 1
  end
  let held_code = want_code
  let held_valid = want_valid
  let held_invalid = 1 - want_valid
  let i = i + 1
end

echo "cosim_failures = $&failures"
.endc

.end
