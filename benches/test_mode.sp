test_mode: whole modulator in trim mode, tester drive ramped across comparator 9
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/modulator.sp
.include $ROOT/benches/include/pins.sp

* The drive ramps 60 mV in 40 clocks around comparator 9's threshold d, at the taps' common mode 18.5 d
* The ramp reaches 30 mV past the tap on each side, since one of 20 mV never crossed the threshold,
* and stays 14 mV inside comparators 8 and 10, whose thresholds are 44 mV either side
.param period=312.5n ten=200n tramp=3u step={0.8/36}
.param lo={step-0.030} hi={step+0.030} tend={tramp+40*period} cm={18.5*step}

* Drive the pins through source resistance, RSTL and TEST high
vsup vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
.include $ROOT/benches/include/clock.sp
ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens en 200
rrstl rstl vdd 1k
rtest test vdd 1k
vatp atps 0 pwl(0 {cm+lo/2} {tramp} {cm+lo/2} {tend} {cm+hi/2})
vatn atns 0 pwl(0 {cm-lo/2} {tramp} {cm-lo/2} {tend} {cm-hi/2})
ratp atps atp 1k
ratn atns atn 1k
vinp inp 0 0.4
vinn inn 0 0.4

.csparam tstop={tend}

.control
save v(clk) v(atps) v(atns) v(dout9) v(dout8) v(dout10) v(vdd)
tran 2n $&tstop 0 $&tmax
let drive = v(atps)-v(atns)
let d8 = v(dout8)/v(vdd)
let d9 = v(dout9)/v(vdd)
let d10 = v(dout10)/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata test_mode.txt v(clk) drive d8 d9 d10
rusage traniter tranpoints trantime
.endc
.end
