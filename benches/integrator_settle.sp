Integrator settling of a full-scale step

.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp

* The step cycle's phase 2 is stretched by tx, so the value at its normal end can be
* compared with the settled one in the same run.
.param tper=312.5n
.param ten=0.1u
.param tx=0.3u

* supplies, enable and reset
vdd vdd 0 {vdd}
vref vref 0 {vref}
vena ena_s 0 pulse(0 {vdd} {ten} 0.5n 0.5n 1 2)
venab enab_s 0 pulse({vdd} 0 {ten} 0.5n 0.5n 1 2)
rena ena_s ena 300
renab enab_s enab 300
vrst rst_s 0 pulse({vdd} 0 {5*tper-10n} 0.5n 0.5n 1 2)
vrstb rstb_s 0 pulse(0 {vdd} {5*tper-10n} 0.5n 0.5n 1 2)
rrst rst_s rst 300
rrstb rstb_s rstb 300

* phases from the first clock after enable, 5 ns non-overlap, early copies fall 2 ns ahead
vp1 p1_s 0 pwl(0 0 315.00n 0 315.50n {vdd} 466.25n {vdd} 466.75n 0 627.50n 0 628.00n {vdd} 778.75n {vdd} 779.25n 0 940.00n 0 940.50n {vdd} 1091.25n {vdd} 1091.75n 0 1252.50n 0 1253.00n {vdd} 1403.75n {vdd} 1404.25n 0 1565.00n 0 1565.50n {vdd} 1716.25n {vdd} 1716.75n 0 1877.50n 0 1878.00n {vdd} 2028.75n {vdd} 2029.25n 0 {2.19000e-06+tx} 0 {2.19050e-06+tx} {vdd} {2.34125e-06+tx} {vdd} {2.34175e-06+tx} 0)
vp1b p1b_s 0 pwl(0 {vdd} 315.00n {vdd} 315.50n 0 466.25n 0 466.75n {vdd} 627.50n {vdd} 628.00n 0 778.75n 0 779.25n {vdd} 940.00n {vdd} 940.50n 0 1091.25n 0 1091.75n {vdd} 1252.50n {vdd} 1253.00n 0 1403.75n 0 1404.25n {vdd} 1565.00n {vdd} 1565.50n 0 1716.25n 0 1716.75n {vdd} 1877.50n {vdd} 1878.00n 0 2028.75n 0 2029.25n {vdd} {2.19000e-06+tx} {vdd} {2.19050e-06+tx} 0 {2.34125e-06+tx} 0 {2.34175e-06+tx} {vdd})
vp1e p1e_s 0 pwl(0 0 315.00n 0 315.50n {vdd} 464.25n {vdd} 464.75n 0 627.50n 0 628.00n {vdd} 776.75n {vdd} 777.25n 0 940.00n 0 940.50n {vdd} 1089.25n {vdd} 1089.75n 0 1252.50n 0 1253.00n {vdd} 1401.75n {vdd} 1402.25n 0 1565.00n 0 1565.50n {vdd} 1714.25n {vdd} 1714.75n 0 1877.50n 0 1878.00n {vdd} 2026.75n {vdd} 2027.25n 0 {2.19000e-06+tx} 0 {2.19050e-06+tx} {vdd} {2.33925e-06+tx} {vdd} {2.33975e-06+tx} 0)
vp1eb p1eb_s 0 pwl(0 {vdd} 315.00n {vdd} 315.50n 0 464.25n 0 464.75n {vdd} 627.50n {vdd} 628.00n 0 776.75n 0 777.25n {vdd} 940.00n {vdd} 940.50n 0 1089.25n 0 1089.75n {vdd} 1252.50n {vdd} 1253.00n 0 1401.75n 0 1402.25n {vdd} 1565.00n {vdd} 1565.50n 0 1714.25n 0 1714.75n {vdd} 1877.50n {vdd} 1878.00n 0 2026.75n 0 2027.25n {vdd} {2.19000e-06+tx} {vdd} {2.19050e-06+tx} 0 {2.33925e-06+tx} 0 {2.33975e-06+tx} {vdd})
vp2 p2_s 0 pwl(0 0 471.25n 0 471.75n {vdd} 622.50n {vdd} 623.00n 0 783.75n 0 784.25n {vdd} 935.00n {vdd} 935.50n 0 1096.25n 0 1096.75n {vdd} 1247.50n {vdd} 1248.00n 0 1408.75n 0 1409.25n {vdd} 1560.00n {vdd} 1560.50n 0 1721.25n 0 1721.75n {vdd} 1872.50n {vdd} 1873.00n 0 2033.75n 0 2034.25n {vdd} {2.18500e-06+tx} {vdd} {2.18550e-06+tx} 0 {2.34625e-06+tx} 0 {2.34675e-06+tx} {vdd} {2.49750e-06+tx} {vdd} {2.49800e-06+tx} 0)
vp2b p2b_s 0 pwl(0 {vdd} 471.25n {vdd} 471.75n 0 622.50n 0 623.00n {vdd} 783.75n {vdd} 784.25n 0 935.00n 0 935.50n {vdd} 1096.25n {vdd} 1096.75n 0 1247.50n 0 1248.00n {vdd} 1408.75n {vdd} 1409.25n 0 1560.00n 0 1560.50n {vdd} 1721.25n {vdd} 1721.75n 0 1872.50n 0 1873.00n {vdd} 2033.75n {vdd} 2034.25n 0 {2.18500e-06+tx} 0 {2.18550e-06+tx} {vdd} {2.34625e-06+tx} {vdd} {2.34675e-06+tx} 0 {2.49750e-06+tx} 0 {2.49800e-06+tx} {vdd})
vp2e p2e_s 0 pwl(0 0 471.25n 0 471.75n {vdd} 620.50n {vdd} 621.00n 0 783.75n 0 784.25n {vdd} 933.00n {vdd} 933.50n 0 1096.25n 0 1096.75n {vdd} 1245.50n {vdd} 1246.00n 0 1408.75n 0 1409.25n {vdd} 1558.00n {vdd} 1558.50n 0 1721.25n 0 1721.75n {vdd} 1870.50n {vdd} 1871.00n 0 2033.75n 0 2034.25n {vdd} {2.18300e-06+tx} {vdd} {2.18350e-06+tx} 0 {2.34625e-06+tx} 0 {2.34675e-06+tx} {vdd} {2.49550e-06+tx} {vdd} {2.49600e-06+tx} 0)
vp2eb p2eb_s 0 pwl(0 {vdd} 471.25n {vdd} 471.75n 0 620.50n 0 621.00n {vdd} 783.75n {vdd} 784.25n 0 933.00n 0 933.50n {vdd} 1096.25n {vdd} 1096.75n 0 1245.50n 0 1246.00n {vdd} 1408.75n {vdd} 1409.25n 0 1558.00n 0 1558.50n {vdd} 1721.25n {vdd} 1721.75n 0 1870.50n 0 1871.00n {vdd} 2033.75n {vdd} 2034.25n 0 {2.18300e-06+tx} 0 {2.18350e-06+tx} {vdd} {2.34625e-06+tx} {vdd} {2.34675e-06+tx} 0 {2.49550e-06+tx} 0 {2.49600e-06+tx} {vdd})
rp1 p1_s p1 300
rp1b p1b_s p1b 300
rp1e p1e_s p1e 300
rp1eb p1eb_s p1eb 300
rp2 p2_s p2 300
rp2b p2b_s p2b 300
rp2e p2e_s p2e 300
rp2eb p2eb_s p2eb 300

* levels: the common modes, the input X and the shared DAC level
* X is +1 then -1 of full scale in the two phases 1 after release, the DAC 0 then +1
vcms vcms 0 0.4
rcm vcms vcm 3.3k
vcmos vcmos 0 {18.5*vref/36}
rcmo vcmos vcmo 3.3k
vinp xps 0 pwl(0 0.4 {4.75*tper} 0.4 {4.75*tper+1n} 0.8 {5.75*tper} 0.8 {5.75*tper+1n} 0)
vinn xns 0 pwl(0 0.4 {4.75*tper} 0.4 {4.75*tper+1n} 0 {5.75*tper} 0 {5.75*tper+1n} 0.8)
rinp xps inp 1k
rinn xns inn 1k
rxp xps xp 1k
rxn xns xn 1k
vdacp dps 0 pwl(0 0.4 {6.25*tper} 0.4 {6.25*tper+1n} 0.8)
vdacn dns 0 pwl(0 0.4 {6.25*tper} 0.4 {6.25*tper+1n} 0)
rdacp dps dacp 2k
rdacn dns dacn 2k

* bias and both integrators
xb ib1 ib2 ena enab vdd 0 bias
xi1 inp inn dacp dacn vcm ib1 v1p v1n p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb ena enab vref vdd 0 integrator1
xi2 v1p v1n xp xn dacp dacn vcm vcmo ib2 v2p v2n vg2p vg2n p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb ena enab vref vdd 0 integrator2

* flash inputs, 18 PMOS gates of 8 um by 0.4 um a side, evaluating in phase 1
rft p1_s ft 300
xfp ft v2p ft vdd sg13_lv_pmos w=144u l=0.4u ng=18
xfn ft v2n ft vdd sg13_lv_pmos w=144u l=0.4u ng=18

* injection samplers: 8Cu a side takes V2 in phase 1 and is emptied to the tap level in phase 2
vtap taps 0 0.4
rtap taps tap 1k
xsjp v2p sjp p1 p1b vdd 0 tgate
xsjn v2n sjn p1 p1b vdd 0 tgate
xrjp sjp p2 tap 0 sg13_lv_nmos w=2u l=0.13u
xrjn sjn p2 tap 0 sg13_lv_nmos w=2u l=0.13u
xcjp sjp tap cap_cmim w=20.66u l=20.66u
xcjn sjn tap cap_cmim w=20.66u l=20.66u

* injection capacitors into the second virtual ground in phase 2, 8Cu a side with no error
xgjp gjp p2e vg2p 0 sg13_lv_nmos w=4u l=0.13u
xgjn gjn p2e vg2n 0 sg13_lv_nmos w=4u l=0.13u
xhjp gjp p1e vcm 0 sg13_lv_nmos w=4u l=0.13u
xhjn gjn p1e vcm 0 sg13_lv_nmos w=4u l=0.13u
xkjp gjp enab vcm 0 sg13_lv_nmos w=0.3u l=0.13u
xkjn gjn enab vcm 0 sg13_lv_nmos w=0.3u l=0.13u
xdjp gjp tap cap_cmim w=20.66u l=20.66u
xdjn gjn tap cap_cmim w=20.66u l=20.66u

.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n)

* run through the stretched phase 2 of the step cycle
tran 1n 2.51u
let d1 = v(v1p) - v(v1n)
let d2 = v(v2p) - v(v2n)

* sample before the step, at the normal end of its phase 2 and after the stretch
let tb = 6*312.5n - 4.8n
let tm = 7*312.5n - 4.8n
let te = tm + 0.3u
meas tran b1 find d1 at=$&tb
meas tran m1 find d1 at=$&tm
meas tran e1 find d1 at=$&te
meas tran b2 find d2 at=$&tb
meas tran m2 find d2 at=$&tm
meas tran e2 find d2 at=$&te

* error left at the phase end as a share of the step
let s1 = 100*abs(m1 - e1)/abs(e1 - b1)
let s2 = 100*abs(m2 - e2)/abs(e2 - b2)
let st1 = e1 - b1
let st2 = e2 - b2
echo step1_v = $&st1
echo step2_v = $&st2
echo settle1_pct = $&s1
echo settle2_pct = $&s2
.endc
.end
