injection_hold: delayed injection capacitors storing, holding and dumping a known error
.include $ROOT/spice/injection.sp

* Levels: code q = 4, V2 half a step above or below its Y/2 level, alternating every cycle
.param period=312.5n step={0.8/36} injp={0.4+4*step} injn={0.4-4*step}
.param v2hi={injp+step/2} v2lo={injn-step/2} v2hi2={injp-step/2} v2lo2={injn+step/2}

* Run the real phase generator from the pins
vsup vdd 0 {vdd}
.include $ROOT/benches/include/clock.sp
ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
ren ens en 200
rrstl rstl 0 1k
xphase clk en rstl p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rst rstb clkc ena enab vddg vdd 0 phase_gen

* V2 carries +e in one phase 1 and -e in the next, and steps to the far rail side while a
* delayed capacitor holds; it moves only while phase 1 is open, as the second OTA's output does
.param ta=1n tb=3n tc={period/2+20n} td={period/2+22n}
vv2p v2ps 0 pwl(0 0.2 {ta} 0.2 {tb} {v2hi} {tc} {v2hi} {td} 0.2 {period+ta} 0.2 {period+tb} {v2hi2}
+ {period+tc} {v2hi2} {period+td} 0.2 {2*period} 0.2) r=0
vv2n v2ns 0 pwl(0 0.6 {ta} 0.6 {tb} {v2lo} {tc} {v2lo} {td} 0.6 {period+ta} 0.6 {period+tb} {v2lo2}
+ {period+tc} {v2lo2} {period+td} 0.6 {2*period} 0.6) r=0
rv2p v2ps v2p 200
rv2n v2ns v2n 200

* Stand in for the taps and the second integrator's virtual ground, which takes the charge
vinjp injps 0 {injp}
vinjn injns 0 {injn}
rinjp injps injp 3.3k
rinjn injns injn 3.3k
vcm vcms 0 0.4
rcm vcms vcm 3.3k
vmgp vcms vgpm 0
vmgn vcms vgnm 0
rvgp vgpm vgp 100
rvgn vgnm vgn 100
xdut v2p v2n injp injn vcm vgp vgn p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rstb vddg vdd 0 injection
.csparam tstop={12*period+3u}

.control
save v(clk) v(pa) v(v2p) v(v2n) v(injp) v(injn) i(vmgp) i(vmgn)
save v(xdut.sap) v(xdut.san) v(xdut.tap) v(xdut.tan) v(xdut.sbp) v(xdut.sbn) v(xdut.tbp) v(xdut.tbn)
tran 0.5n $&tstop 0 2n
let held_a = (v(xdut.sap)-v(xdut.tap))-(v(xdut.san)-v(xdut.tan))
let held_b = (v(xdut.sbp)-v(xdut.tbp))-(v(xdut.sbn)-v(xdut.tbn))
let error = (v(v2p)-v(v2n))-(v(injp)-v(injn))
let charge_current = i(vmgp)-i(vmgn)
set wr_singlescale
set wr_vecnames
wrdata injection_hold.txt v(clk) v(pa) held_a held_b error charge_current
.endc
.end
