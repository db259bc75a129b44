Leakage of standard cells and lv NMOS

* supplies, one for each device under test
vinvlo sinvlo 0 {vdd}
vinvhi sinvhi 0 {vdd}
vdff sdff 0 {vdd}
vn10 sn10 0 {vdd}
vnmin snmin 0 {vdd}
vpmin spmin 0 {vdd}
vhigh high 0 {vdd}

* inverter, input low and input high
rinlo inlo 0 1k
xinvlo outlo inlo sinvlo 0 sg13g2_inv_1
rinhi inhi high 1k
xinvhi outhi inhi sinvhi 0 sg13g2_inv_1

* flip-flop holding zero, clock low, reset released
rclk clk 0 1k
rd d 0 1k
rrst rstb high 1k
xdff q qn clk d rstb sdff 0 sg13g2_dfrbp_1

* NMOS off with Vgs = 0 and Vds = vdd
xn10 sn10 0 0 0 sg13_lv_nmos w=10u l=10u
xnmin snmin 0 0 0 sg13_lv_nmos w=10u l=0.13u

* PMOS off with Vgs = 0 and Vds = -vdd
xpmin 0 spmin spmin spmin sg13_lv_pmos w=10u l=0.13u


* transmission gate at its default size, on at three levels and off
vtg tg 0 {vdd}
vr02 r02 0 0.2
vr02b r02b 0 0.199
xtg02 r02 r02b tg 0 tg 0 tgate wn=4u wp=8u l=0.3u
vr04 r04 0 0.4
vr04b r04b 0 0.399
xtg04 r04 r04b tg 0 tg 0 tgate wn=4u wp=8u l=0.3u
vr06 r06 0 0.6
vr06b r06b 0 0.599
xtg06 r06 r06b tg 0 tg 0 tgate wn=4u wp=8u l=0.3u
vtoff toff 0 {vref}
xtgoff toff 0 0 tg tg 0 tgate wn=4u wp=8u l=0.3u

.control
set num_threads=1
save i(vr02) i(vr04) i(vr06) i(vtoff) i(vinvlo) i(vinvhi) i(vdff) i(vn10) i(vnmin) i(vpmin)
tran 1n 400n
meas tran iinvlo avg i(vinvlo) from=300n to=400n
meas tran iinvhi avg i(vinvhi) from=300n to=400n
meas tran idff avg i(vdff) from=300n to=400n
meas tran in10 avg i(vn10) from=300n to=400n
meas tran inmin avg i(vnmin) from=300n to=400n
meas tran ipmin avg i(vpmin) from=300n to=400n
meas tran ir02 avg i(vr02) from=300n to=400n
meas tran ir04 avg i(vr04) from=300n to=400n
meas tran ir06 avg i(vr06) from=300n to=400n
meas tran itoff avg i(vtoff) from=300n to=400n
let ron02 = 1e-3/abs(ir02)
let ron04 = 1e-3/abs(ir04)
let ron06 = 1e-3/abs(ir06)
let tg_leak = -itoff*1e9/4
let leak_inv_lo = -iinvlo*1e9
let leak_inv_hi = -iinvhi*1e9
let leak_inv = -0.5*(iinvlo+iinvhi)*1e9
let leak_dff = -idff*1e9
let leak_n10 = -in10*1e9
let leak_nmin = -inmin*1e9/10
let leak_pmin = -ipmin*1e9/10
echo "leak_inv_lo_na = $&leak_inv_lo"
echo "leak_inv_hi_na = $&leak_inv_hi"
echo "leak_inv_na = $&leak_inv"
echo "leak_dff_na = $&leak_dff"
echo "leak_nmos10_na = $&leak_n10"
echo "leak_nmos_min_na_per_um = $&leak_nmin"
echo "leak_pmos_min_na_per_um = $&leak_pmin"
echo "tgate_ron_0v2_ohm = $&ron02"
echo "tgate_ron_0v4_ohm = $&ron04"
echo "tgate_ron_0v6_ohm = $&ron06"
echo "tgate_off_na_per_um = $&tg_leak"
.endc
.end
