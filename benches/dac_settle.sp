dac_settle: DAC levels at the end of phase 2, the flash stepped through every level in test mode
.include $ROOT/benches/include/cells.sp
.include $ROOT/benches/include/modulator.sp
.include $ROOT/benches/include/pins.sp

* The integrators are held in reset, so both take their DAC charge through their own switches
* into an OTA in unity feedback. The input follows the level, as it does on average in the loop,
* so the first integrator's plates come from the level itself and the second's from V1 = 0.
.param period=312.5n ten=200n step={0.8/36} cm={18.8*step} clocks=45

* Drive the pins, RSTL and TEST high
vsup vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
.include $ROOT/benches/include/clock.sp
ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens en 200
rrstl rstl vdd 1k
rtest test vdd 1k

* Step the tester drive early in each phase 2 to the next level's code, up through every level.
* Entering each level from above instead gave the same errors within 12 uV at tt.
* Each level is held for two clocks, with the drive 1.2 d and then 0.6 d above the middle of its
* code (20 d out for the end codes). In test mode a comparator that decided low before needed
* up to 1.9 d to decide high, and one drive per level missed a level at tt.
vdrive drive 0 pwl(0 {0.6*step}
+ {(7-0.5)*period+10n} {0.6*step} {(7-0.5)*period+11n} {-20*step}
+ {(8-0.5)*period+10n} {-20*step} {(8-0.5)*period+11n} {-20*step}
+ {(9-0.5)*period+10n} {-20*step} {(9-0.5)*period+11n} {-14.8*step}
+ {(10-0.5)*period+10n} {-14.8*step} {(10-0.5)*period+11n} {-15.4*step}
+ {(11-0.5)*period+10n} {-15.4*step} {(11-0.5)*period+11n} {-12.8*step}
+ {(12-0.5)*period+10n} {-12.8*step} {(12-0.5)*period+11n} {-13.4*step}
+ {(13-0.5)*period+10n} {-13.4*step} {(13-0.5)*period+11n} {-10.8*step}
+ {(14-0.5)*period+10n} {-10.8*step} {(14-0.5)*period+11n} {-11.4*step}
+ {(15-0.5)*period+10n} {-11.4*step} {(15-0.5)*period+11n} {-8.8*step}
+ {(16-0.5)*period+10n} {-8.8*step} {(16-0.5)*period+11n} {-9.4*step}
+ {(17-0.5)*period+10n} {-9.4*step} {(17-0.5)*period+11n} {-6.8*step}
+ {(18-0.5)*period+10n} {-6.8*step} {(18-0.5)*period+11n} {-7.4*step}
+ {(19-0.5)*period+10n} {-7.4*step} {(19-0.5)*period+11n} {-4.8*step}
+ {(20-0.5)*period+10n} {-4.8*step} {(20-0.5)*period+11n} {-5.4*step}
+ {(21-0.5)*period+10n} {-5.4*step} {(21-0.5)*period+11n} {-2.8*step}
+ {(22-0.5)*period+10n} {-2.8*step} {(22-0.5)*period+11n} {-3.4*step}
+ {(23-0.5)*period+10n} {-3.4*step} {(23-0.5)*period+11n} {-0.8*step}
+ {(24-0.5)*period+10n} {-0.8*step} {(24-0.5)*period+11n} {-1.4*step}
+ {(25-0.5)*period+10n} {-1.4*step} {(25-0.5)*period+11n} {1.2*step}
+ {(26-0.5)*period+10n} {1.2*step} {(26-0.5)*period+11n} {0.6*step}
+ {(27-0.5)*period+10n} {0.6*step} {(27-0.5)*period+11n} {3.2*step}
+ {(28-0.5)*period+10n} {3.2*step} {(28-0.5)*period+11n} {2.6*step}
+ {(29-0.5)*period+10n} {2.6*step} {(29-0.5)*period+11n} {5.2*step}
+ {(30-0.5)*period+10n} {5.2*step} {(30-0.5)*period+11n} {4.6*step}
+ {(31-0.5)*period+10n} {4.6*step} {(31-0.5)*period+11n} {7.2*step}
+ {(32-0.5)*period+10n} {7.2*step} {(32-0.5)*period+11n} {6.6*step}
+ {(33-0.5)*period+10n} {6.6*step} {(33-0.5)*period+11n} {9.2*step}
+ {(34-0.5)*period+10n} {9.2*step} {(34-0.5)*period+11n} {8.6*step}
+ {(35-0.5)*period+10n} {8.6*step} {(35-0.5)*period+11n} {11.2*step}
+ {(36-0.5)*period+10n} {11.2*step} {(36-0.5)*period+11n} {10.6*step}
+ {(37-0.5)*period+10n} {10.6*step} {(37-0.5)*period+11n} {13.2*step}
+ {(38-0.5)*period+10n} {13.2*step} {(38-0.5)*period+11n} {12.6*step}
+ {(39-0.5)*period+10n} {12.6*step} {(39-0.5)*period+11n} {15.2*step}
+ {(40-0.5)*period+10n} {15.2*step} {(40-0.5)*period+11n} {14.6*step}
+ {(41-0.5)*period+10n} {14.6*step} {(41-0.5)*period+11n} {17.2*step}
+ {(42-0.5)*period+10n} {17.2*step} {(42-0.5)*period+11n} {16.6*step}
+ {(43-0.5)*period+10n} {16.6*step} {(43-0.5)*period+11n} {20*step}
+ {(44-0.5)*period+10n} {20*step} {(44-0.5)*period+11n} {20*step}
+ )
vinp inp 0 pwl(0 0.4
+ {(7-0.5)*period+10n} {0.4} {(7-0.5)*period+11n} {0.4-18*step}
+ {(8-0.5)*period+10n} {0.4-18*step} {(8-0.5)*period+11n} {0.4-18*step}
+ {(9-0.5)*period+10n} {0.4-18*step} {(9-0.5)*period+11n} {0.4-16*step}
+ {(10-0.5)*period+10n} {0.4-16*step} {(10-0.5)*period+11n} {0.4-16*step}
+ {(11-0.5)*period+10n} {0.4-16*step} {(11-0.5)*period+11n} {0.4-14*step}
+ {(12-0.5)*period+10n} {0.4-14*step} {(12-0.5)*period+11n} {0.4-14*step}
+ {(13-0.5)*period+10n} {0.4-14*step} {(13-0.5)*period+11n} {0.4-12*step}
+ {(14-0.5)*period+10n} {0.4-12*step} {(14-0.5)*period+11n} {0.4-12*step}
+ {(15-0.5)*period+10n} {0.4-12*step} {(15-0.5)*period+11n} {0.4-10*step}
+ {(16-0.5)*period+10n} {0.4-10*step} {(16-0.5)*period+11n} {0.4-10*step}
+ {(17-0.5)*period+10n} {0.4-10*step} {(17-0.5)*period+11n} {0.4-8*step}
+ {(18-0.5)*period+10n} {0.4-8*step} {(18-0.5)*period+11n} {0.4-8*step}
+ {(19-0.5)*period+10n} {0.4-8*step} {(19-0.5)*period+11n} {0.4-6*step}
+ {(20-0.5)*period+10n} {0.4-6*step} {(20-0.5)*period+11n} {0.4-6*step}
+ {(21-0.5)*period+10n} {0.4-6*step} {(21-0.5)*period+11n} {0.4-4*step}
+ {(22-0.5)*period+10n} {0.4-4*step} {(22-0.5)*period+11n} {0.4-4*step}
+ {(23-0.5)*period+10n} {0.4-4*step} {(23-0.5)*period+11n} {0.4-2*step}
+ {(24-0.5)*period+10n} {0.4-2*step} {(24-0.5)*period+11n} {0.4-2*step}
+ {(25-0.5)*period+10n} {0.4-2*step} {(25-0.5)*period+11n} {0.4}
+ {(26-0.5)*period+10n} {0.4} {(26-0.5)*period+11n} {0.4}
+ {(27-0.5)*period+10n} {0.4} {(27-0.5)*period+11n} {0.4+2*step}
+ {(28-0.5)*period+10n} {0.4+2*step} {(28-0.5)*period+11n} {0.4+2*step}
+ {(29-0.5)*period+10n} {0.4+2*step} {(29-0.5)*period+11n} {0.4+4*step}
+ {(30-0.5)*period+10n} {0.4+4*step} {(30-0.5)*period+11n} {0.4+4*step}
+ {(31-0.5)*period+10n} {0.4+4*step} {(31-0.5)*period+11n} {0.4+6*step}
+ {(32-0.5)*period+10n} {0.4+6*step} {(32-0.5)*period+11n} {0.4+6*step}
+ {(33-0.5)*period+10n} {0.4+6*step} {(33-0.5)*period+11n} {0.4+8*step}
+ {(34-0.5)*period+10n} {0.4+8*step} {(34-0.5)*period+11n} {0.4+8*step}
+ {(35-0.5)*period+10n} {0.4+8*step} {(35-0.5)*period+11n} {0.4+10*step}
+ {(36-0.5)*period+10n} {0.4+10*step} {(36-0.5)*period+11n} {0.4+10*step}
+ {(37-0.5)*period+10n} {0.4+10*step} {(37-0.5)*period+11n} {0.4+12*step}
+ {(38-0.5)*period+10n} {0.4+12*step} {(38-0.5)*period+11n} {0.4+12*step}
+ {(39-0.5)*period+10n} {0.4+12*step} {(39-0.5)*period+11n} {0.4+14*step}
+ {(40-0.5)*period+10n} {0.4+14*step} {(40-0.5)*period+11n} {0.4+14*step}
+ {(41-0.5)*period+10n} {0.4+14*step} {(41-0.5)*period+11n} {0.4+16*step}
+ {(42-0.5)*period+10n} {0.4+16*step} {(42-0.5)*period+11n} {0.4+16*step}
+ {(43-0.5)*period+10n} {0.4+16*step} {(43-0.5)*period+11n} {0.4+18*step}
+ {(44-0.5)*period+10n} {0.4+18*step} {(44-0.5)*period+11n} {0.4+18*step}
+ )
vinn inn 0 pwl(0 0.4
+ {(7-0.5)*period+10n} {0.4} {(7-0.5)*period+11n} {0.4+18*step}
+ {(8-0.5)*period+10n} {0.4+18*step} {(8-0.5)*period+11n} {0.4+18*step}
+ {(9-0.5)*period+10n} {0.4+18*step} {(9-0.5)*period+11n} {0.4+16*step}
+ {(10-0.5)*period+10n} {0.4+16*step} {(10-0.5)*period+11n} {0.4+16*step}
+ {(11-0.5)*period+10n} {0.4+16*step} {(11-0.5)*period+11n} {0.4+14*step}
+ {(12-0.5)*period+10n} {0.4+14*step} {(12-0.5)*period+11n} {0.4+14*step}
+ {(13-0.5)*period+10n} {0.4+14*step} {(13-0.5)*period+11n} {0.4+12*step}
+ {(14-0.5)*period+10n} {0.4+12*step} {(14-0.5)*period+11n} {0.4+12*step}
+ {(15-0.5)*period+10n} {0.4+12*step} {(15-0.5)*period+11n} {0.4+10*step}
+ {(16-0.5)*period+10n} {0.4+10*step} {(16-0.5)*period+11n} {0.4+10*step}
+ {(17-0.5)*period+10n} {0.4+10*step} {(17-0.5)*period+11n} {0.4+8*step}
+ {(18-0.5)*period+10n} {0.4+8*step} {(18-0.5)*period+11n} {0.4+8*step}
+ {(19-0.5)*period+10n} {0.4+8*step} {(19-0.5)*period+11n} {0.4+6*step}
+ {(20-0.5)*period+10n} {0.4+6*step} {(20-0.5)*period+11n} {0.4+6*step}
+ {(21-0.5)*period+10n} {0.4+6*step} {(21-0.5)*period+11n} {0.4+4*step}
+ {(22-0.5)*period+10n} {0.4+4*step} {(22-0.5)*period+11n} {0.4+4*step}
+ {(23-0.5)*period+10n} {0.4+4*step} {(23-0.5)*period+11n} {0.4+2*step}
+ {(24-0.5)*period+10n} {0.4+2*step} {(24-0.5)*period+11n} {0.4+2*step}
+ {(25-0.5)*period+10n} {0.4+2*step} {(25-0.5)*period+11n} {0.4}
+ {(26-0.5)*period+10n} {0.4} {(26-0.5)*period+11n} {0.4}
+ {(27-0.5)*period+10n} {0.4} {(27-0.5)*period+11n} {0.4-2*step}
+ {(28-0.5)*period+10n} {0.4-2*step} {(28-0.5)*period+11n} {0.4-2*step}
+ {(29-0.5)*period+10n} {0.4-2*step} {(29-0.5)*period+11n} {0.4-4*step}
+ {(30-0.5)*period+10n} {0.4-4*step} {(30-0.5)*period+11n} {0.4-4*step}
+ {(31-0.5)*period+10n} {0.4-4*step} {(31-0.5)*period+11n} {0.4-6*step}
+ {(32-0.5)*period+10n} {0.4-6*step} {(32-0.5)*period+11n} {0.4-6*step}
+ {(33-0.5)*period+10n} {0.4-6*step} {(33-0.5)*period+11n} {0.4-8*step}
+ {(34-0.5)*period+10n} {0.4-8*step} {(34-0.5)*period+11n} {0.4-8*step}
+ {(35-0.5)*period+10n} {0.4-8*step} {(35-0.5)*period+11n} {0.4-10*step}
+ {(36-0.5)*period+10n} {0.4-10*step} {(36-0.5)*period+11n} {0.4-10*step}
+ {(37-0.5)*period+10n} {0.4-10*step} {(37-0.5)*period+11n} {0.4-12*step}
+ {(38-0.5)*period+10n} {0.4-12*step} {(38-0.5)*period+11n} {0.4-12*step}
+ {(39-0.5)*period+10n} {0.4-12*step} {(39-0.5)*period+11n} {0.4-14*step}
+ {(40-0.5)*period+10n} {0.4-14*step} {(40-0.5)*period+11n} {0.4-14*step}
+ {(41-0.5)*period+10n} {0.4-14*step} {(41-0.5)*period+11n} {0.4-16*step}
+ {(42-0.5)*period+10n} {0.4-16*step} {(42-0.5)*period+11n} {0.4-16*step}
+ {(43-0.5)*period+10n} {0.4-16*step} {(43-0.5)*period+11n} {0.4-18*step}
+ {(44-0.5)*period+10n} {0.4-18*step} {(44-0.5)*period+11n} {0.4-18*step}
+ )
batp atps 0 v={cm}+v(drive)/2
batn atns 0 v={cm}-v(drive)/2
ratp atps atp 50
ratn atns atn 50

.csparam tstop={clocks*period+20n}

.control
save v(clk) v(vdd) v(vref) v(xdut.xcore.dacp) v(xdut.xcore.dacn)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17)
tran 2n $&tstop 0 $&tmax
let dsum = (v(dout0)+v(dout1)+v(dout2)+v(dout3)+v(dout4)+v(dout5)+v(dout6)+v(dout7)+v(dout8)+v(dout9)+v(dout10)+v(dout11)+v(dout12)+v(dout13)+v(dout14)+v(dout15)+v(dout16)+v(dout17))/v(vdd)
let dac = v(xdut.xcore.dacp)-v(xdut.xcore.dacn)
set wr_singlescale
set wr_vecnames
wrdata dac_settle.txt v(clk) dsum dac v(vref)
rusage traniter tranpoints trantime
.endc
.end
