cpu: simulator cost of the whole modulator converting at tt
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/modulator.sp
.include $ROOT/benches/include/pins.sp
.include $ROOT/benches/include/idle.sp

* EN at ten; the loop is released trelease after it, then converts for clocks clocks
.param period=312.5n ten=200n trelease=2.5u clocks=10 amp={0.4*pow(10, -4/20)}
.param fin={2/(256*period)}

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

.csparam tstart={ten+trelease} tstop={ten+trelease+clocks*period} clocks={clocks}

.control
save v(dout9)

* Time the start alone, then the start and the converting clocks; the difference is the clocks
echo "cpu_phase = start"
tran 2n $&tstart 0 $&tmax
rusage traniter tranpoints trantime
echo "cpu_phase = converting"
tran 2n $&tstop 0 $&tmax
rusage traniter tranpoints trantime
echo "cpu_clocks = $&clocks"
.endc
.end
