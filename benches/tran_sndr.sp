tran_sndr: whole modulator converting a -4 dBFS tone
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/modulator.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/idle.sp

* Record: skip clocks, then nrec clocks with the tone in bin, its third harmonic inside the band
.param period=312.5n ten=200n skip=16 nrec=256 bin=2
.param fin={bin/(nrec*period)} amp={0.4*pow(10, -4/20)}

* Drive the pins through source resistance
vsup vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
.include $ROOT/benches/include/clock.sp
ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens en 200
vinp inps 0 sin(0.4 {amp} {fin})
vinn inns 0 sin(0.4 {-amp} {fin})
rinp inps inp 100
rinn inns inn 100

.csparam tstop={(skip+nrec+1)*period}

.control
save v(clk) v(en) v(inps) v(inns) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17)
save v(xdut.xcore.v1p) v(xdut.xcore.v1n)
tran 2n $&tstop 0 $&tmax
let dsum = (v(dout0)+v(dout1)+v(dout2)+v(dout3)+v(dout4)+v(dout5)+v(dout6)+v(dout7)+v(dout8)+v(dout9)+v(dout10)+v(dout11)+v(dout12)+v(dout13)+v(dout14)+v(dout15)+v(dout16)+v(dout17))/v(vdd)
let v1d = (v(xdut.xcore.v1p)-v(xdut.xcore.v1n))/0.8
set wr_singlescale
set wr_vecnames
wrdata tran_sndr.txt v(clk) v(en) v(inps) v(inns) dsum v1d
rusage traniter tranpoints trantime
.endc
.end
