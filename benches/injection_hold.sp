injection_hold: delayed injection capacitors holding an error while V2 steps
.include $ROOT/spice/injection.sp

* Levels: code q = 4, V2 half a step off its Y/2 level in every phase 1
.param period=312.5n step={0.8/36} injp={0.4+4*step} injn={0.4-4*step}
.param v2hi={injp+step/2} v2lo={injn-step/2}

* Run the real phase generator from the pins
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clks clk 200
ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
ren ens en 200
rrstl rstl 0 1k
xphase clk en rstl p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rst rstb clkc ena enab vddg vdd 0 phase_gen

* Step V2 to the far rail side in every phase 2, while a capacitor holds
vv2p v2ps 0 pulse(0.2 {v2hi} 0 2n 2n {period/2-2n} {period})
vv2n v2ns 0 pulse(0.6 {v2lo} 0 2n 2n {period/2-2n} {period})
rv2p v2ps v2p 200
rv2n v2ns v2n 200

* Stand in for the taps and the second integrator's virtual ground
vinjp injps 0 {injp}
vinjn injns 0 {injn}
rinjp injps injp 3.3k
rinjn injns injn 3.3k
vcm vcms 0 0.4
rcm vcms vcm 3.3k
rvgp vcms vgp 100
rvgn vcms vgn 100

xdut v2p v2n injp injn vcm vgp vgn p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rstb vddg vdd 0 injection

.csparam tstop={12*period+3u}

.control
save v(clk) v(pa) v(xdut.sap) v(xdut.san) v(xdut.sbp) v(xdut.sbn)
tran 0.5n $&tstop
let plate_a = v(xdut.sap)-v(xdut.san)
let plate_b = v(xdut.sbp)-v(xdut.sbn)
set wr_singlescale
set wr_vecnames
wrdata injection_hold.txt v(clk) v(pa) plate_a plate_b
.endc
.end
