wakeup: whole modulator waking with the clock running
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/modulator.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/idle.sp

* EN rises at ten; the input is a -4 dBFS tone, or a DC level when amp is 0
.param period=312.5n ten=1.2u clocks=28 amp={0.4*pow(10, -4/20)} vin_fs=0
.param fin={3/(256*period)}

* Drive the pins through source resistance
vsup vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
.include $ROOT/benches/include/clock.sp
ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens en 200
vinp inps 0 sin({0.4+0.4*vin_fs} {amp} {fin})
vinn inns 0 sin({0.4-0.4*vin_fs} {-amp} {fin})
rinp inps inp 100
rinn inns inn 100

.csparam tstop={ten+clocks*period}

.control
save v(clk) v(en) v(inps) v(inns) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17)
save v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n)
tran 2n $&tstop 0 $&tmax
let dsum = (v(dout0)+v(dout1)+v(dout2)+v(dout3)+v(dout4)+v(dout5)+v(dout6)+v(dout7)+v(dout8)+v(dout9)+v(dout10)+v(dout11)+v(dout12)+v(dout13)+v(dout14)+v(dout15)+v(dout16)+v(dout17))/v(vdd)
let v1d = (v(xdut.xcore.v1p)-v(xdut.xcore.v1n))/0.8
let v2d = (v(xdut.xcore.v2p)-v(xdut.xcore.v2n))/0.8
let cm1 = (v(xdut.xcore.v1p)+v(xdut.xcore.v1n))/2
let cm2 = (v(xdut.xcore.v2p)+v(xdut.xcore.v2n))/2
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(clk) v(en) v(inps) v(inns) dsum v1d v2d cm1 cm2
rusage traniter tranpoints trantime
.endc
.end
