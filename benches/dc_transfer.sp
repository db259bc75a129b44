dc_transfer: whole modulator at a DC input
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/modulator.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/idle.sp

* Record: 128 clocks after the 3 us start-up
.param period=312.5n ten=200n vin_fs=0
.param vdiff={0.8*vin_fs}

* Drive the pins through source resistance
vsup vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
.include $ROOT/benches/include/clock.sp
ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens en 200
vinp inps 0 {0.4+vdiff/2}
vinn inns 0 {0.4-vdiff/2}
rinp inps inp 100
rinn inns inn 100

.csparam tstop={ten+3u+129*period}

.control
save v(clk) v(en) v(inps) v(inns) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17)
tran 2n $&tstop 0 $&tmax
let dsum = (v(dout0)+v(dout1)+v(dout2)+v(dout3)+v(dout4)+v(dout5)+v(dout6)+v(dout7)+v(dout8)+v(dout9)+v(dout10)+v(dout11)+v(dout12)+v(dout13)+v(dout14)+v(dout15)+v(dout16)+v(dout17))/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata dc_transfer.txt v(clk) v(en) v(inps) v(inns) dsum
rusage traniter tranpoints trantime
.endc
.end
