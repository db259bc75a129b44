power: whole modulator converting a -4 dBFS tone, supply by block
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/core.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/idle.sp

.param period=312.5n ten=200n amp={0.4*pow(10, -4/20)} fin={3/(256*period)}
.param t0={ten+3u} t1={ten+3u+8*period}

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
ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens en 200
vinp inps 0 sin(0.4 {amp} {fin})
vinn inns 0 sin(0.4 {-amp} {fin})
rinp inps inp 100
rinn inns inn 100

.csparam t0={t0} t1={t1} vrefc={vref} vddc={vdd}

.control
save i(vsup) i(vbias) i(vint1) i(vint2) i(vinj) i(vphase) i(vdiv) i(vkeep)
tran 1n $&t1 0 $&tmax
meas tran isup avg i(vsup) from=$&t0 to=$&t1
meas tran ibias avg i(vbias) from=$&t0 to=$&t1
meas tran iint1 avg i(vint1) from=$&t0 to=$&t1
meas tran iint2 avg i(vint2) from=$&t0 to=$&t1
meas tran iinj avg i(vinj) from=$&t0 to=$&t1
meas tran iphase avg i(vphase) from=$&t0 to=$&t1
meas tran idiv avg i(vdiv) from=$&t0 to=$&t1
meas tran ikeep avg i(vkeep) from=$&t0 to=$&t1
let vdd_level = vddc
let pvdd = -vdd_level*(isup+ibias+iint1+iint2+iinj+iphase)
* The reference probes sit in series from the source toward the circuit, so their current reads positive
let pref = vrefc*(idiv+ikeep)
let active_uw = 1e6*(pvdd+pref)
echo "active_uw = $&active_uw"
let bias_uw = -1e6*vdd_level*ibias
echo "bias_uw = $&bias_uw"
let integrator1_uw = -1e6*vdd_level*iint1
echo "integrator1_uw = $&integrator1_uw"
let integrator2_uw = -1e6*vdd_level*iint2
echo "integrator2_uw = $&integrator2_uw"
let injection_uw = -1e6*vdd_level*iinj
echo "injection_uw = $&injection_uw"
let logic_uw = -1e6*vdd_level*iphase
echo "logic_uw = $&logic_uw"
let divider_uw = 1e6*vrefc*idiv
echo "divider_uw = $&divider_uw"
let keeper_uw = 1e6*vrefc*ikeep
echo "keeper_uw = $&keeper_uw"
let pins_uw = -1e6*vdd_level*isup
echo "pins_uw = $&pins_uw"
rusage traniter tranpoints trantime
.endc
.end
