* Tap selection for the DAC and injection levels
.subckt dac_select d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ dacp dacn injp injn vdd vss

* Select the DAC taps, dacp = t(2m) and dacn = t(36 - 2m)
* Level m needs d(m-1) high and d(m) low: NMOS pairs on d(m-1) and db(m) up to 0.58 V, PMOS pairs on db(m-1) and d(m) above.
* Both lines carry the same current from the moving virtual grounds at the end of phase 2, so the two paths of a
* level, t(18 + 2q) and t(18 - 2q), are sized to equal resistance at tt, ss_cold and ff_hot (within 165 ohm, 280 ohm
* for t28 against t8 at ff_hot), and the common current stays common. Sizes come from series-pair operating points at the
* three corners. Narrow PMOS have the lower threshold, so the wide ones are split into 2 um fingers; wide NMOS are not.
xdp0 t0 db0 dacp vss sg13_lv_nmos w=1.5u l=0.13u $ 1.12 pF of DAC capacitors settle through tap and pair in phase 2
xdp1a t2 d0 dp1 vss sg13_lv_nmos w=3u l=0.13u
xdp1b dp1 db1 dacp vss sg13_lv_nmos w=3u l=0.13u
xdp2a t4 d1 dp2 vss sg13_lv_nmos w=2.75u l=0.13u
xdp2b dp2 db2 dacp vss sg13_lv_nmos w=2.75u l=0.13u
xdp3a t6 d2 dp3 vss sg13_lv_nmos w=1.5u l=0.13u
xdp3b dp3 db3 dacp vss sg13_lv_nmos w=1.5u l=0.13u
xdp4a t8 d3 dp4 vss sg13_lv_nmos w=1.25u l=0.13u
xdp4b dp4 db4 dacp vss sg13_lv_nmos w=1.25u l=0.13u
xdp5a t10 d4 dp5 vss sg13_lv_nmos w=2.75u l=0.13u
xdp5b dp5 db5 dacp vss sg13_lv_nmos w=2.75u l=0.13u
xdp6a t12 d5 dp6 vss sg13_lv_nmos w=3.25u l=0.13u
xdp6b dp6 db6 dacp vss sg13_lv_nmos w=3.25u l=0.13u
xdp7a t14 d6 dp7 vss sg13_lv_nmos w=3.25u l=0.13u
xdp7b dp7 db7 dacp vss sg13_lv_nmos w=3.25u l=0.13u
xdp8a t16 d7 dp8 vss sg13_lv_nmos w=2.5u l=0.13u
xdp8b dp8 db8 dacp vss sg13_lv_nmos w=2.5u l=0.13u
xdp9a t18 d8 dp9 vss sg13_lv_nmos w=1.5u l=0.5u
xdp9b dp9 db9 dacp vss sg13_lv_nmos w=1.5u l=0.5u
xdp10a t20 d9 dp10 vss sg13_lv_nmos w=4u l=0.2u ng=2
xdp10b dp10 db10 dacp vss sg13_lv_nmos w=4u l=0.2u ng=2
xdp11a t22 d10 dp11 vss sg13_lv_nmos w=9.25u l=0.4u ng=5
xdp11b dp11 db11 dacp vss sg13_lv_nmos w=9.25u l=0.4u ng=5
xdp12a t24 d11 dp12 vss sg13_lv_nmos w=12u l=0.5u
xdp12b dp12 db12 dacp vss sg13_lv_nmos w=12u l=0.5u
xdp13a t26 d12 dp13 vss sg13_lv_nmos w=16u l=0.5u
xdp13b dp13 db13 dacp vss sg13_lv_nmos w=16u l=0.5u
xdp14a t28 db13 dp14 vdd sg13_lv_pmos w=25u l=0.2u ng=12
xdp14b dp14 d14 dacp vdd sg13_lv_pmos w=25u l=0.2u ng=12
xdp15a t30 db14 dp15 vdd sg13_lv_pmos w=23.5u l=0.2u ng=12
xdp15b dp15 d15 dacp vdd sg13_lv_pmos w=23.5u l=0.2u ng=12
xdp16a t32 db15 dp16 vdd sg13_lv_pmos w=30u l=0.16u ng=15
xdp16b dp16 d16 dacp vdd sg13_lv_pmos w=30u l=0.16u ng=15
xdp17a t34 db16 dp17 vdd sg13_lv_pmos w=27.75u l=0.16u ng=14
xdp17b dp17 d17 dacp vdd sg13_lv_pmos w=27.75u l=0.16u ng=14
xdp18 t36 db17 dacp vdd sg13_lv_pmos w=12.25u l=0.16u ng=6
xdn0 t36 d0 dacn vdd sg13_lv_pmos w=12.25u l=0.16u ng=6
xdn1a t34 db0 dn1 vdd sg13_lv_pmos w=27.75u l=0.16u ng=14
xdn1b dn1 d1 dacn vdd sg13_lv_pmos w=27.75u l=0.16u ng=14
xdn2a t32 db1 dn2 vdd sg13_lv_pmos w=30u l=0.16u ng=15
xdn2b dn2 d2 dacn vdd sg13_lv_pmos w=30u l=0.16u ng=15
xdn3a t30 db2 dn3 vdd sg13_lv_pmos w=23.5u l=0.2u ng=12
xdn3b dn3 d3 dacn vdd sg13_lv_pmos w=23.5u l=0.2u ng=12
xdn4a t28 db3 dn4 vdd sg13_lv_pmos w=25u l=0.2u ng=12
xdn4b dn4 d4 dacn vdd sg13_lv_pmos w=25u l=0.2u ng=12
xdn5a t26 d4 dn5 vss sg13_lv_nmos w=16u l=0.5u
xdn5b dn5 db5 dacn vss sg13_lv_nmos w=16u l=0.5u
xdn6a t24 d5 dn6 vss sg13_lv_nmos w=12u l=0.5u
xdn6b dn6 db6 dacn vss sg13_lv_nmos w=12u l=0.5u
xdn7a t22 d6 dn7 vss sg13_lv_nmos w=9.25u l=0.4u ng=5
xdn7b dn7 db7 dacn vss sg13_lv_nmos w=9.25u l=0.4u ng=5
xdn8a t20 d7 dn8 vss sg13_lv_nmos w=4u l=0.2u ng=2
xdn8b dn8 db8 dacn vss sg13_lv_nmos w=4u l=0.2u ng=2
xdn9a t18 d8 dn9 vss sg13_lv_nmos w=1.5u l=0.5u
xdn9b dn9 db9 dacn vss sg13_lv_nmos w=1.5u l=0.5u
xdn10a t16 d9 dn10 vss sg13_lv_nmos w=2.5u l=0.13u
xdn10b dn10 db10 dacn vss sg13_lv_nmos w=2.5u l=0.13u
xdn11a t14 d10 dn11 vss sg13_lv_nmos w=3.25u l=0.13u
xdn11b dn11 db11 dacn vss sg13_lv_nmos w=3.25u l=0.13u
xdn12a t12 d11 dn12 vss sg13_lv_nmos w=3.25u l=0.13u
xdn12b dn12 db12 dacn vss sg13_lv_nmos w=3.25u l=0.13u
xdn13a t10 d12 dn13 vss sg13_lv_nmos w=2.75u l=0.13u
xdn13b dn13 db13 dacn vss sg13_lv_nmos w=2.75u l=0.13u
xdn14a t8 d13 dn14 vss sg13_lv_nmos w=1.25u l=0.13u
xdn14b dn14 db14 dacn vss sg13_lv_nmos w=1.25u l=0.13u
xdn15a t6 d14 dn15 vss sg13_lv_nmos w=1.5u l=0.13u
xdn15b dn15 db15 dacn vss sg13_lv_nmos w=1.5u l=0.13u
xdn16a t4 d15 dn16 vss sg13_lv_nmos w=2.75u l=0.13u
xdn16b dn16 db16 dacn vss sg13_lv_nmos w=2.75u l=0.13u
xdn17a t2 d16 dn17 vss sg13_lv_nmos w=3u l=0.13u
xdn17b dn17 db17 dacn vss sg13_lv_nmos w=3u l=0.13u
xdn18 t0 d17 dacn vss sg13_lv_nmos w=1.5u l=0.13u

* Select the injection taps, injp = t(9 + m) and injn = t(27 - m), all NMOS
xip0 t9 db0 injp vss sg13_lv_nmos w=0.5u l=0.3u $ 0.34 pF of injection capacitors, a third of the DAC load
xip1a t10 d0 ip1 vss sg13_lv_nmos w=0.5u l=0.3u
xip1b ip1 db1 injp vss sg13_lv_nmos w=0.5u l=0.3u
xip2a t11 d1 ip2 vss sg13_lv_nmos w=0.5u l=0.3u
xip2b ip2 db2 injp vss sg13_lv_nmos w=0.5u l=0.3u
xip3a t12 d2 ip3 vss sg13_lv_nmos w=0.5u l=0.3u
xip3b ip3 db3 injp vss sg13_lv_nmos w=0.5u l=0.3u
xip4a t13 d3 ip4 vss sg13_lv_nmos w=0.5u l=0.3u
xip4b ip4 db4 injp vss sg13_lv_nmos w=0.5u l=0.3u
xip5a t14 d4 ip5 vss sg13_lv_nmos w=0.5u l=0.3u
xip5b ip5 db5 injp vss sg13_lv_nmos w=0.5u l=0.3u
xip6a t15 d5 ip6 vss sg13_lv_nmos w=0.5u l=0.3u
xip6b ip6 db6 injp vss sg13_lv_nmos w=0.5u l=0.3u
xip7a t16 d6 ip7 vss sg13_lv_nmos w=0.5u l=0.3u
xip7b ip7 db7 injp vss sg13_lv_nmos w=0.5u l=0.3u
xip8a t17 d7 ip8 vss sg13_lv_nmos w=0.5u l=0.5u
xip8b ip8 db8 injp vss sg13_lv_nmos w=0.5u l=0.5u
xip9a t18 d8 ip9 vss sg13_lv_nmos w=0.5u l=0.5u
xip9b ip9 db9 injp vss sg13_lv_nmos w=0.5u l=0.5u
xip10a t19 d9 ip10 vss sg13_lv_nmos w=0.5u l=0.5u
xip10b ip10 db10 injp vss sg13_lv_nmos w=0.5u l=0.5u
xip11a t20 d10 ip11 vss sg13_lv_nmos w=0.5u l=0.5u
xip11b ip11 db11 injp vss sg13_lv_nmos w=0.5u l=0.5u
xip12a t21 d11 ip12 vss sg13_lv_nmos w=0.5u l=0.5u
xip12b ip12 db12 injp vss sg13_lv_nmos w=0.5u l=0.5u
xip13a t22 d12 ip13 vss sg13_lv_nmos w=1.0u l=0.5u
xip13b ip13 db13 injp vss sg13_lv_nmos w=1.0u l=0.5u
xip14a t23 d13 ip14 vss sg13_lv_nmos w=1.0u l=0.5u
xip14b ip14 db14 injp vss sg13_lv_nmos w=1.0u l=0.5u
xip15a t24 d14 ip15 vss sg13_lv_nmos w=1.5u l=0.5u
xip15b ip15 db15 injp vss sg13_lv_nmos w=1.5u l=0.5u
xip16a t25 d15 ip16 vss sg13_lv_nmos w=1.5u l=0.5u
xip16b ip16 db16 injp vss sg13_lv_nmos w=1.5u l=0.5u
xip17a t26 d16 ip17 vss sg13_lv_nmos w=2.5u l=0.5u
xip17b ip17 db17 injp vss sg13_lv_nmos w=2.5u l=0.5u
xip18 t27 d17 injp vss sg13_lv_nmos w=3.5u l=0.5u
xin0 t27 db0 injn vss sg13_lv_nmos w=3.5u l=0.5u
xin1a t26 d0 in1 vss sg13_lv_nmos w=2.5u l=0.5u
xin1b in1 db1 injn vss sg13_lv_nmos w=2.5u l=0.5u
xin2a t25 d1 in2 vss sg13_lv_nmos w=1.5u l=0.5u
xin2b in2 db2 injn vss sg13_lv_nmos w=1.5u l=0.5u
xin3a t24 d2 in3 vss sg13_lv_nmos w=1.5u l=0.5u
xin3b in3 db3 injn vss sg13_lv_nmos w=1.5u l=0.5u
xin4a t23 d3 in4 vss sg13_lv_nmos w=1.0u l=0.5u
xin4b in4 db4 injn vss sg13_lv_nmos w=1.0u l=0.5u
xin5a t22 d4 in5 vss sg13_lv_nmos w=1.0u l=0.5u
xin5b in5 db5 injn vss sg13_lv_nmos w=1.0u l=0.5u
xin6a t21 d5 in6 vss sg13_lv_nmos w=0.5u l=0.5u
xin6b in6 db6 injn vss sg13_lv_nmos w=0.5u l=0.5u
xin7a t20 d6 in7 vss sg13_lv_nmos w=0.5u l=0.5u
xin7b in7 db7 injn vss sg13_lv_nmos w=0.5u l=0.5u
xin8a t19 d7 in8 vss sg13_lv_nmos w=0.5u l=0.5u
xin8b in8 db8 injn vss sg13_lv_nmos w=0.5u l=0.5u
xin9a t18 d8 in9 vss sg13_lv_nmos w=0.5u l=0.5u
xin9b in9 db9 injn vss sg13_lv_nmos w=0.5u l=0.5u
xin10a t17 d9 in10 vss sg13_lv_nmos w=0.5u l=0.5u
xin10b in10 db10 injn vss sg13_lv_nmos w=0.5u l=0.5u
xin11a t16 d10 in11 vss sg13_lv_nmos w=0.5u l=0.3u
xin11b in11 db11 injn vss sg13_lv_nmos w=0.5u l=0.3u
xin12a t15 d11 in12 vss sg13_lv_nmos w=0.5u l=0.3u
xin12b in12 db12 injn vss sg13_lv_nmos w=0.5u l=0.3u
xin13a t14 d12 in13 vss sg13_lv_nmos w=0.5u l=0.3u
xin13b in13 db13 injn vss sg13_lv_nmos w=0.5u l=0.3u
xin14a t13 d13 in14 vss sg13_lv_nmos w=0.5u l=0.3u
xin14b in14 db14 injn vss sg13_lv_nmos w=0.5u l=0.3u
xin15a t12 d14 in15 vss sg13_lv_nmos w=0.5u l=0.3u
xin15b in15 db15 injn vss sg13_lv_nmos w=0.5u l=0.3u
xin16a t11 d15 in16 vss sg13_lv_nmos w=0.5u l=0.3u
xin16b in16 db16 injn vss sg13_lv_nmos w=0.5u l=0.3u
xin17a t10 d16 in17 vss sg13_lv_nmos w=0.5u l=0.3u
xin17b in17 db17 injn vss sg13_lv_nmos w=0.5u l=0.3u
xin18 t9 d17 injn vss sg13_lv_nmos w=0.5u l=0.3u
.ends dac_select
