Integrator start-up from power-down with the real bias

.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp

.param tper=312.5n
.param ten=0.5u
.param trst=2.0u
.param high=0

* supplies and enable
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
vena ena_s 0 pulse(0 {vdd} {ten} 0.5n 0.5n 1 2)
venab enab_s 0 pulse({vdd} 0 {ten} 0.5n 0.5n 1 2)
rena ena_s ena 300
renab enab_s enab 300
vrst rst_s 0 pulse({vdd} 0 {trst} 0.5n 0.5n 1 2)
vrstb rstb_s 0 pulse(0 {vdd} {trst} 0.5n 0.5n 1 2)
rrst rst_s rst 300
rrstb rstb_s rstb 300

* phases, 5 ns non-overlap, early copies fall 2 ns ahead
vp1 p1_s 0 pulse(0 {vdd} 2.5n 0.5n 0.5n {tper/2-5.5n} {tper})
vp1b p1b_s 0 pulse({vdd} 0 2.5n 0.5n 0.5n {tper/2-5.5n} {tper})
vp1e p1e_s 0 pulse(0 {vdd} 2.5n 0.5n 0.5n {tper/2-7.5n} {tper})
vp1eb p1eb_s 0 pulse({vdd} 0 2.5n 0.5n 0.5n {tper/2-7.5n} {tper})
vp2 p2_s 0 pulse(0 {vdd} {tper/2+2.5n} 0.5n 0.5n {tper/2-5.5n} {tper})
vp2b p2b_s 0 pulse({vdd} 0 {tper/2+2.5n} 0.5n 0.5n {tper/2-5.5n} {tper})
vp2e p2e_s 0 pulse(0 {vdd} {tper/2+2.5n} 0.5n 0.5n {tper/2-7.5n} {tper})
vp2eb p2eb_s 0 pulse({vdd} 0 {tper/2+2.5n} 0.5n 0.5n {tper/2-7.5n} {tper})
rp1 p1_s p1 300
rp1b p1b_s p1b 300
rp1e p1e_s p1e 300
rp1eb p1eb_s p1eb 300
rp2 p2_s p2 300
rp2b p2b_s p2b 300
rp2e p2e_s p2e 300
rp2eb p2eb_s p2eb 300

* levels at the common mode
vcms vcms 0 0.4
rcm vcms vcm 3.3k
vcmos vcmos 0 {18.5*vref/36}
rcmo vcmos vcmo 3.3k
vlev lev 0 0.4
rinp lev inp 1k
rinn lev inn 1k
rdacp lev dacp 1k
rdacn lev dacn 1k
rxp lev xp 1k
rxn lev xn 1k

* optional start with outputs, virtual grounds and sense plates pulled to the supply in power-down
vhigh hg 0 pulse({high ? 0 : vdd+0.3} {vdd+0.3} {ten} 0.5n 0.5n 1 2)
xh1 v1p hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh2 v1n hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh3 xi1.vgp hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh4 xi1.vgn hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh5 xi1.xota.cmc hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh6 v2p hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh7 v2n hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh8 vgp2 hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh9 vgn2 hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh10 xi2.xota.cmc hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh11 xi1.xota.bot hg vdd vdd sg13_lv_pmos w=2u l=0.13u
xh12 xi2.xota.bot hg vdd vdd sg13_lv_pmos w=2u l=0.13u

* bias and both integrators
xb ib1 ib2 ena enab vddb 0 bias
xi1 inp inn dacp dacn vcm ib1 v1p v1n p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb ena enab vref vdd1 0 integrator1
xi2 v1p v1n xp xn dacp dacn vcm vcmo ib2 v2p v2n vgp2 vgn2 p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb ena enab vref vdd2 0 integrator2

.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(p1) v(vcmos) v(vdd) i(vdd1) i(vdd2) i(vddb)

* start from the supply rail
alterparam high=1
reset
tran 1n 3.6u
meas tran r1 find v(v1p) at=0.49u
meas tran r2 find v(v2n) at=0.49u
echo high_start_v1_v = $&r1
echo high_start_v2_v = $&r2

* sample both common modes at the end of every phase
let cm1 = (v(v1p) + v(v1n))/2
let cm2 = (v(v2p) + v(v2n))/2
let e1 = abs(cm1 - 0.4)
let e2 = abs(cm2 - v(vcmos))
let tlast1 = 0.5u
let tlast2 = 0.5u
let k = 0
repeat 22
  let ts = k*156.25n + 151n
  meas tran a1 find e1 at=$&ts
  meas tran a2 find e2 at=$&ts
  if a1 > 0.004
    let tlast1 = ts
  end
  if a2 > 0.004
    let tlast2 = ts
  end
  let k = k + 1
end
let c1 = (tlast1 + 156.25n - 0.5u)*1e6
let c2 = (tlast2 + 156.25n - 0.5u)*1e6
echo cm_settle1_high_us = $&c1
echo cm_settle2_high_us = $&c2

* start from the power-down state
alterparam high=0
reset
tran 1n 3.6u

* sample both common modes at the end of every phase
let cm1 = (v(v1p) + v(v1n))/2
let cm2 = (v(v2p) + v(v2n))/2
let e1 = abs(cm1 - 0.4)
let e2 = abs(cm2 - v(vcmos))
let tlast1 = 0.5u
let tlast2 = 0.5u
let h1 = 0
let h2 = 0
let k = 0
repeat 22
  let ts = k*156.25n + 151n
  meas tran a1 find e1 at=$&ts
  meas tran a2 find e2 at=$&ts
  if a1 > 0.004
    let tlast1 = ts
  end
  if a2 > 0.004
    let tlast2 = ts
  end
  if ts > 2.2u
    if a1 > h1
      let h1 = a1
    end
    if a2 > h2
      let h2 = a2
    end
  end
  let k = k + 1
end

* time from enable to the first sample of the run that stays within 1 % of 0.4 V
let c1 = (tlast1 + 156.25n - 0.5u)*1e6
let c2 = (tlast2 + 156.25n - 0.5u)*1e6
echo cm_settle1_us = $&c1
echo cm_settle2_us = $&c2
let h1 = h1*1e3
let h2 = h2*1e3
echo hold_cm1_mv = $&h1
echo hold_cm2_mv = $&h2

* worst differential output and common-mode error in the hold phases after release
let late = time gt 2.2u
let hold = late * (v(p1) gt 0.6)
let d1 = vecmax(abs(v(v1p) - v(v1n))*hold)*1e3
let d2 = vecmax(abs(v(v2p) - v(v2n))*hold)*1e3
echo hold_diff1_mv = $&d1
echo hold_diff2_mv = $&d2

* supply power of each integrator and the bias after release, and their power-down currents
meas tran i1 avg i(vdd1) from=2.2u to=3.6u
meas tran i2 avg i(vdd2) from=2.2u to=3.6u
meas tran ibs avg i(vddb) from=2.2u to=3.6u
meas tran o1 avg i(vdd1) from=0.3u to=0.49u
meas tran o2 avg i(vdd2) from=0.3u to=0.49u
meas tran ob avg i(vddb) from=0.3u to=0.49u
let off1 = -o1*1e6
let off2 = -o2*1e6
let offb = -ob*1e6
let offt = off1 + off2 + offb
echo off1_ua = $&off1
echo off2_ua = $&off2
echo offb_ua = $&offb
echo off_total_ua = $&offt
let pw1 = -i1*v(vdd)[0]*1e6
let pw2 = -i2*v(vdd)[0]*1e6
let pwb = -ibs*v(vdd)[0]*1e6
echo ota1_uw = $&pw1
echo ota2_uw = $&pw2
echo bias_uw = $&pwb
.endc
.end
