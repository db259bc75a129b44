powerdown: whole modulator with EN low and the clock running, current by block
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/core.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/idle.sp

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
vclk clks 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clks clk 200
ren en 0 200
vinp inps 0 0.4
vinn inns 0 0.4
rinp inps inp 100
rinn inns inn 100

.csparam t0={t0} t1={t1} vrefc={vref} vddc={vdd}

.control
save i(vsup) i(vbias) i(vint1) i(vint2) i(vinj) i(vphase) i(vdiv) i(vkeep)
tran 1n $&t1
meas tran isup avg i(vsup) from=$&t0 to=$&t1
meas tran ibias avg i(vbias) from=$&t0 to=$&t1
meas tran iint1 avg i(vint1) from=$&t0 to=$&t1
meas tran iint2 avg i(vint2) from=$&t0 to=$&t1
meas tran iinj avg i(vinj) from=$&t0 to=$&t1
meas tran iphase avg i(vphase) from=$&t0 to=$&t1
meas tran idiv avg i(vdiv) from=$&t0 to=$&t1
meas tran ikeep avg i(vkeep) from=$&t0 to=$&t1
let i_off_ua = -1e6*(isup+ibias+iint1+iint2+iinj+iphase+idiv+ikeep)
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
let i_divider_ua = -1e6*idiv
echo "i_divider_ua = $&i_divider_ua"
let i_keeper_ua = -1e6*ikeep
echo "i_keeper_ua = $&i_keeper_ua"
let i_pins_ua = -1e6*isup
echo "i_pins_ua = $&i_pins_ua"
rusage totcputime
.endc
.end
