Bias start-up from the zero state

.param mode=1
.param tedge=0.2u

* supply and enable, stepped enable or ramped supply
vdd vdd 0 pwl(0 {mode==1 ? vdd : 0} {tedge} {mode==1 ? vdd : 0} {tedge+1u} {vdd})
vena ena_s 0 pwl(0 0 {tedge} 0 {tedge+0.1n} {vdd} 5u {vdd})
vramp ena_r 0 pwl(0 0 {tedge} 0 {tedge+1u} {vdd})
bena ena_x 0 v={mode==1 ? v(ena_s) : v(ena_r)}
rena ena_x ena 100
benab enab_x 0 v={mode==1 ? vdd-v(ena_s) : 0}
renab enab_x enab 100
vcms vcms 0 0.4
rcm vcms vcm 5k
vref vref 0 {vref}

* bias with both OTAs as its loads, phase 1 state
xb ib1 ib2 ena enab vdd 0 bias
vm1 ib1m ib1 0
vm2 ib2m ib2 0
xo1 vcm vcm o1p o1n ib1m vcm vdd 0 0 vdd ena enab vref vdd 0 ota
xo2 vcm vcm o2p o2n ib2m vcm vdd 0 0 vdd ena enab vref vdd 0 ota2

.control
set num_threads=1
save i(vm1) i(vm2)

* enable after the supply is up
alterparam mode=1
reset
tran 2n 4u
let e1 = abs(i(vm1)/i(vm1)[length(i(vm1))-1] - 1)
let e2 = abs(i(vm2)/i(vm2)[length(i(vm2))-1] - 1)
meas tran ten1 when e1=0.01 cross=last
meas tran ten2 when e2=0.01 cross=last
let ta = (ten1 - 0.2u)*1e6
let tb = (ten2 - 0.2u)*1e6
let tenable = ta
if tb > ta
  let tenable = tb
end
let ib1a = i(vm1)[length(i(vm1))-1]*1e6
let ib2a = i(vm2)[length(i(vm2))-1]*1e6
* a bias left near zero never started, so it gets the full run length
if ib1a < 0.5
  let tenable = 4
end
set t_en = "$&tenable"
set ib1_en = "$&ib1a"
set ib2_en = "$&ib2a"

* supply ramp with enable high, timed from the end of the ramp
alterparam mode=2
reset
tran 2n 5u
let r1 = abs(i(vm1)/i(vm1)[length(i(vm1))-1] - 1)
let r2 = abs(i(vm2)/i(vm2)[length(i(vm2))-1] - 1)
meas tran tr1 when r1=0.01 cross=last
meas tran tr2 when r2=0.01 cross=last
let tc = (tr1 - 1.2u)*1e6
let td = (tr2 - 1.2u)*1e6
let tramp = tc
if td > tc
  let tramp = td
end
let ib1r = i(vm1)[length(i(vm1))-1]*1e6
if ib1r < 0.5
  let tramp = 5
end
let tworst = tramp
if $t_en > tramp
  let tworst = $t_en
end
echo t_enable_us = $t_en
echo t_ramp_us = $&tramp
echo t_start_us = $&tworst
echo ib1_ua = $ib1_en
echo ib2_ua = $ib2_en
.endc
.end
