powerdown: whole modulator with EN low and the clock running, current by block
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/core.sp
.include $ROOT/benches/include/pins.sp

.param period=312.5n t0=2u t1=3u

* Feed each block from its own supply source, all at vdd
vsup vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vint1 vdd_int1 0 {vdd}
vint2 vdd_int2 0 {vdd}
vinj vdd_inj 0 {vdd}
vphase vdd_phase 0 {vdd}
vrefs vrefsrc 0 {vref}
rref vrefsrc vrefn 10
vdiv vrefn vref_div 0
vkeep vrefn vref_ota 0
.include $ROOT/benches/include/clock.sp
ren en 0 200
vinp inps 0 0.4
vinn inns 0 0.4
rinp inps inp 100
rinn inns inn 100

* Park the test pins as the tester leaves them, each on its own source
rrstl rstl 0 1k
rtest test 0 1k
vatp atps 0 0.4
vatn atns 0 0.4
ratp atps atp 1k
ratn atns atn 1k

.csparam t0={t0} t1={t1} vrefc={vref} vddc={vdd}

.control
save i(vsup) i(vbias) i(vint1) i(vint2) i(vinj) i(vphase) i(vdiv) i(vkeep) i(vinp) i(vinn) i(vatp) i(vatn)
tran 1n $&t1 0 $&tmax
meas tran isup avg i(vsup) from=$&t0 to=$&t1
meas tran ibias avg i(vbias) from=$&t0 to=$&t1
meas tran iint1 avg i(vint1) from=$&t0 to=$&t1
meas tran iint2 avg i(vint2) from=$&t0 to=$&t1
meas tran iinj avg i(vinj) from=$&t0 to=$&t1
meas tran iphase avg i(vphase) from=$&t0 to=$&t1
meas tran idiv avg i(vdiv) from=$&t0 to=$&t1
meas tran ikeep avg i(vkeep) from=$&t0 to=$&t1
meas tran iinp avg i(vinp) from=$&t0 to=$&t1
meas tran iinn avg i(vinn) from=$&t0 to=$&t1
meas tran iatp avg i(vatp) from=$&t0 to=$&t1
meas tran iatn avg i(vatn) from=$&t0 to=$&t1
* The reference probes sit in series from the source toward the circuit, so a current
* drawn through them reads positive, against the supplies' negative.
let i_off_ua = -1e6*(isup+ibias+iint1+iint2+iinj+iphase) + 1e6*(idiv+ikeep)
echo "i_off_ua = $&i_off_ua"
let i_bias_ua = -1e6*ibias
echo "i_bias_ua = $&i_bias_ua"
let i_integrator1_ua = -1e6*iint1
echo "i_integrator1_ua = $&i_integrator1_ua"
let i_integrator2_ua = -1e6*iint2
echo "i_integrator2_ua = $&i_integrator2_ua"
let i_injection_ua = -1e6*iinj
echo "i_injection_ua = $&i_injection_ua"
let i_logic_ua = -1e6*iphase
echo "i_logic_ua = $&i_logic_ua"
let i_divider_ua = 1e6*idiv
echo "i_divider_ua = $&i_divider_ua"
let i_keeper_ua = 1e6*ikeep
echo "i_keeper_ua = $&i_keeper_ua"
let i_pins_ua = -1e6*isup
echo "i_pins_ua = $&i_pins_ua"
* Current out of each input and test pin's source, and the worst of the four
let pin_inp_na = -1e9*iinp
echo "pin_inp_na = $&pin_inp_na"
let pin_inn_na = -1e9*iinn
echo "pin_inn_na = $&pin_inn_na"
let pin_atp_na = -1e9*iatp
echo "pin_atp_na = $&pin_atp_na"
let pin_atn_na = -1e9*iatn
echo "pin_atn_na = $&pin_atn_na"
let pin_max_na = abs(pin_inp_na)
foreach pin pin_inn_na pin_atp_na pin_atn_na
  if abs($pin) > pin_max_na
    let pin_max_na = abs($pin)
  end
end
echo "pin_max_na = $&pin_max_na"
rusage traniter tranpoints trantime
.endc
.end
