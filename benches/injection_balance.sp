Injection balance: direct and delayed paths apart, with the second OTA and the flash on V2
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/injection.sp
.include $ROOT/spice/flash.sp

* Each cycle's Y/2 level is set 5 ns after its rising clock edge, as the tap selection would be.
* The error e = V2 - Y/2 is held at +20, 0 or -20 mV for whole cycles in three blocks, with V2
* near 0, +0.15 V and -0.15 V; V1 - Y steps V2 between blocks and is 0 inside them, and X is 0.
.param period=312.5n clocks=25

* Run the real phase generator and bias from the pins
vsup vdd 0 {vdd}
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
.include $ROOT/benches/include/clock.sp
ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
ren ens en 200
rrstl rstl 0 1k
xphase clk en rstl p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rst rstb clkc ena enab vddg vdd 0 phase_gen
xbias ib1 ib2 ena enab vdd 0 bias
xib1 ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=1u

* Take the common modes and the flash's threshold taps from the divider
xdiv vref ena t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ tmid 0 divider

* Step V1 between the blocks; the DAC level and X stay at the common mode
vv1p v1ps 0 pwl(0 0.4 {12*period+5n} 0.4 {12*period+6n} 0.475 {13*period+5n} 0.475 {13*period+6n} 0.4
+ {18*period+5n} 0.4 {18*period+6n} 0.25 {19*period+5n} 0.25 {19*period+6n} 0.4)
vv1n v1ns 0 pwl(0 0.4 {12*period+5n} 0.4 {12*period+6n} 0.325 {13*period+5n} 0.325 {13*period+6n} 0.4
+ {18*period+5n} 0.4 {18*period+6n} 0.55 {19*period+5n} 0.55 {19*period+6n} 0.4)
rv1p v1ps v1p 1k
rv1n v1ns v1n 1k
vdac dacs 0 0.4
rdacp dacs dacp 2k
rdacn dacs dacn 2k
vx xs 0 0.4
rxp xs xp 100
rxn xs xn 100

* Stand in for the tap selection's Y/2 level
vinjp injps 0 pwl(0 0.4 {7*period+5n} 0.4 {7*period+6n} 0.39 {8*period+5n} 0.39 {8*period+6n} 0.4
+ {9*period+5n} 0.4 {9*period+6n} 0.41 {11*period+5n} 0.41 {11*period+6n} 0.39
+ {12*period+5n} 0.39 {12*period+6n} 0.4 {13*period+5n} 0.4 {13*period+6n} 0.465
+ {14*period+5n} 0.465 {14*period+6n} 0.475 {15*period+5n} 0.475 {15*period+6n} 0.485
+ {17*period+5n} 0.485 {17*period+6n} 0.465 {18*period+5n} 0.465 {18*period+6n} 0.475
+ {19*period+5n} 0.475 {19*period+6n} 0.315 {20*period+5n} 0.315 {20*period+6n} 0.325
+ {21*period+5n} 0.325 {21*period+6n} 0.335 {23*period+5n} 0.335 {23*period+6n} 0.315
+ {24*period+5n} 0.315 {24*period+6n} 0.325)
vinjn injns 0 pwl(0 0.4 {7*period+5n} 0.4 {7*period+6n} 0.41 {8*period+5n} 0.41 {8*period+6n} 0.4
+ {9*period+5n} 0.4 {9*period+6n} 0.39 {11*period+5n} 0.39 {11*period+6n} 0.41
+ {12*period+5n} 0.41 {12*period+6n} 0.4 {13*period+5n} 0.4 {13*period+6n} 0.335
+ {14*period+5n} 0.335 {14*period+6n} 0.325 {15*period+5n} 0.325 {15*period+6n} 0.315
+ {17*period+5n} 0.315 {17*period+6n} 0.335 {18*period+5n} 0.335 {18*period+6n} 0.325
+ {19*period+5n} 0.325 {19*period+6n} 0.485 {20*period+5n} 0.485 {20*period+6n} 0.475
+ {21*period+5n} 0.475 {21*period+6n} 0.465 {23*period+5n} 0.465 {23*period+6n} 0.485
+ {24*period+5n} 0.485 {24*period+6n} 0.475)
rinjp injps injp 3.3k
rinjn injns injn 3.3k

* Second integrator, injection network and flash on V2, as wired in the modulator
xint2 v1p v1n xp xn dacp dacn t18 tmid ib2 v2p v2n vgp vgn p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb ena enab vref vdd 0 integrator2
xinj v2p v2n injp injn t18 vgp vgn p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rstb vddg vdd 0 injection
xflash v2p v2n atp atn test t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 clkc
+ 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg
+ 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg 0 0 0 vddg
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 vddg vdda 0 flash
* Name the flash's always-on supply apart from the vdd parameter, which ngspice would put in its place
vsupa vdda 0 {vdd}
rtest test 0 1k
vat atmid 0 0.4
ratp atp atmid 1k
ratn atn atmid 1k
xwinjp injp 0 cparasitic c=20f
xwinjn injn 0 cparasitic c=20f

.csparam tstop={clocks*period}

.control
save v(clk) v(rstb) v(v1p) v(v1n) v(v2p) v(v2n) v(injp) v(injn)
tran 2n $&tstop 0 $&tmax
let v1d = v(v1p)-v(v1n)
let v2d = v(v2p)-v(v2n)
let hd = v(injp)-v(injn)
set wr_singlescale
set wr_vecnames
wrdata injection_balance.txt v(clk) v(rstb) v1d v2d hd
rusage traniter tranpoints trantime
.endc
.end
