trim range of the comparator slice

* slice on the taps of comparator 9
xdut inp inn refp refn clk clkb trim0 trim1 trim2 trim3 out outb vdd 0 comparator
vsupply vdd 0 {vdd}
cout out 0 10f
coutb outb 0 10f

* taps t19 and t18 with their divider source impedance
vrefp refp_src 0 {19*vref/36}
rrefp refp_src refp 6.65k
vrefn refn_src 0 {18*vref/36}
rrefn refn_src refn 6.67k

* differential input at the flash's operating common mode, 18.5 taps
.param common_mode = {18.5*vref/36}
vinp inp_src 0 {common_mode}
rinp inp_src inp 2k
vinn inn_src 0 {common_mode}
rinn inn_src inn 2k

* clock, 3.2 MHz, with clkb from the flash's clock inverter at one slice's share of its width
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 156.05n 312.5n)
rclk clk_src clk 100
xckn clkb clk 0 0 sg13_lv_nmos w=0.17u l=0.13u
xckp clkb clk vdd vdd sg13_lv_pmos w=0.33u l=0.13u

* trim code
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 1k
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 1k

.control
set num_threads=1

* Tighten the tolerance: the tail node floats in reset, and at reltol=1e-3 it stopped ngspice with "timestep too small"
option reltol=1e-4
let supply = @vsupply[dc]
let tap = (@vrefp[dc] - @vrefn[dc])*1000
set supply = "$&supply"
set tap = "$&tap"
let common_mode = @vinp[dc]
set common_mode = "$&common_mode"
set failed = 0

* threshold of each code by bisection, one decision a trial at the second rising edge
foreach code 0 8 9 10 12 15
  let b3 = floor($code/8)
  let b2 = floor(($code - 8*b3)/4)
  let b1 = floor(($code - 8*b3 - 4*b2)/2)
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  let v3 = $supply*b3
  let v2 = $supply*b2
  let v1 = $supply*b1
  let v0 = $supply*b0
  alter vtrim3 dc = $&v3
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0
  let lowest = $tap - 100
  let highest = $tap + 100
  set low = "$&lowest"
  set high = "$&highest"

  * the end points must give 0 and 1
  let vp = $common_mode + $low/2000
  let vn = $common_mode - $low/2000
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.5n 360n
  let decision = v(out)[length(v(out)) - 1]
  if decision > $supply/2
    echo "error: code $code decides 1 at $low mV"
    set failed = 1
  end
  destroy all
  let vp = $common_mode + $high/2000
  let vn = $common_mode - $high/2000
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.5n 360n
  let decision = v(out)[length(v(out)) - 1]
  if decision < $supply/2
    echo "error: code $code decides 0 at $high mV"
    set failed = 1
  end
  destroy all

  let count = 0
  while count < 13
    let middle = ($low + $high)/2
    let vp = $common_mode + middle/2000
    let vn = $common_mode - middle/2000
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    set middle = "$&middle"
    set count = "$&count"
    tran 0.5n 360n
    let decision = v(out)[length(v(out)) - 1]
    if decision > $supply/2
      set high = "$middle"
    else
      set low = "$middle"
    end
    destroy all
    let count = $count + 1
  end
  let threshold = ($low + $high)/2
  set threshold_$code = "$&threshold"
  echo "threshold at code $code: $&threshold mV"
end

if $failed = 1
  echo "error: threshold search failed"
  quit 1
end

* shifts and steps
let span = $threshold_8 - $threshold_0
let upper = $threshold_15 - $threshold_8
if upper < span
  let span = upper
end
let step0 = $threshold_9 - $threshold_8
let step1 = ($threshold_10 - $threshold_8)/2
let step2 = ($threshold_12 - $threshold_8)/4
let step3 = ($threshold_8 - $threshold_0)/8
let offset = $threshold_8 - $tap
echo "span_mv = $&span"
echo "step0_mv = $&step0"
echo "step1_mv = $&step1"
echo "step2_mv = $&step2"
echo "step3_mv = $&step3"
echo "offset_mv = $&offset"
.endc
.end
