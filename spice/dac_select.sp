* Tap selection for the DAC and injection levels
.subckt dac_select d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ dacp dacn injp injn vdd vss

* Decode the thermometer code to one level m, h(m) high
xh0 h0 d0 vdd vss sg13g2_inv_1 $ m = 0, complement is d0 itself
xh1 h1 d1 d0 vdd vss sg13g2_nor2b_1 $ high where comparator m-1 is high and m is low
xhb1 hb1 h1 vdd vss sg13g2_inv_1
xh2 h2 d2 d1 vdd vss sg13g2_nor2b_1
xhb2 hb2 h2 vdd vss sg13g2_inv_1
xh3 h3 d3 d2 vdd vss sg13g2_nor2b_1
xhb3 hb3 h3 vdd vss sg13g2_inv_1
xh4 h4 d4 d3 vdd vss sg13g2_nor2b_1
xhb4 hb4 h4 vdd vss sg13g2_inv_1
xh5 h5 d5 d4 vdd vss sg13g2_nor2b_1
xhb5 hb5 h5 vdd vss sg13g2_inv_1
xh6 h6 d6 d5 vdd vss sg13g2_nor2b_1
xhb6 hb6 h6 vdd vss sg13g2_inv_1
xh7 h7 d7 d6 vdd vss sg13g2_nor2b_1
xhb7 hb7 h7 vdd vss sg13g2_inv_1
xh8 h8 d8 d7 vdd vss sg13g2_nor2b_1
xhb8 hb8 h8 vdd vss sg13g2_inv_1
xh9 h9 d9 d8 vdd vss sg13g2_nor2b_1
xhb9 hb9 h9 vdd vss sg13g2_inv_1
xh10 h10 d10 d9 vdd vss sg13g2_nor2b_1
xhb10 hb10 h10 vdd vss sg13g2_inv_1
xh11 h11 d11 d10 vdd vss sg13g2_nor2b_1
xhb11 hb11 h11 vdd vss sg13g2_inv_1
xh12 h12 d12 d11 vdd vss sg13g2_nor2b_1
xhb12 hb12 h12 vdd vss sg13g2_inv_1
xh13 h13 d13 d12 vdd vss sg13g2_nor2b_1
xhb13 hb13 h13 vdd vss sg13g2_inv_1
xh14 h14 d14 d13 vdd vss sg13g2_nor2b_1
xhb14 hb14 h14 vdd vss sg13g2_inv_1
xh15 h15 d15 d14 vdd vss sg13g2_nor2b_1
xhb15 hb15 h15 vdd vss sg13g2_inv_1
xh16 h16 d16 d15 vdd vss sg13g2_nor2b_1
xhb16 hb16 h16 vdd vss sg13g2_inv_1
xh17 h17 d17 d16 vdd vss sg13g2_nor2b_1
xhb17 hb17 h17 vdd vss sg13g2_inv_1
xhb18 hb18 d17 vdd vss sg13g2_inv_1 $ m = 18, the level itself is d17

* Select DAC taps: dacp = t(2m), dacn = t(36 - 2m)
xdp0 t0 dacp h0 d0 vdd vss tgate wn=4u wp=8u l=0.3u $ 1.12 pF of DAC capacitors settle through tap and switch in phase 2
xdp1 t2 dacp h1 hb1 vdd vss tgate wn=4u wp=8u l=0.3u
xdp2 t4 dacp h2 hb2 vdd vss tgate wn=4u wp=8u l=0.3u
xdp3 t6 dacp h3 hb3 vdd vss tgate wn=4u wp=8u l=0.3u
xdp4 t8 dacp h4 hb4 vdd vss tgate wn=4u wp=8u l=0.3u
xdp5 t10 dacp h5 hb5 vdd vss tgate wn=4u wp=8u l=0.3u
xdp6 t12 dacp h6 hb6 vdd vss tgate wn=4u wp=8u l=0.3u
xdp7 t14 dacp h7 hb7 vdd vss tgate wn=4u wp=8u l=0.3u
xdp8 t16 dacp h8 hb8 vdd vss tgate wn=4u wp=8u l=0.3u
xdp9 t18 dacp h9 hb9 vdd vss tgate wn=4u wp=8u l=0.3u
xdp10 t20 dacp h10 hb10 vdd vss tgate wn=4u wp=8u l=0.3u
xdp11 t22 dacp h11 hb11 vdd vss tgate wn=4u wp=8u l=0.3u
xdp12 t24 dacp h12 hb12 vdd vss tgate wn=4u wp=8u l=0.3u
xdp13 t26 dacp h13 hb13 vdd vss tgate wn=4u wp=8u l=0.3u
xdp14 t28 dacp h14 hb14 vdd vss tgate wn=4u wp=8u l=0.3u
xdp15 t30 dacp h15 hb15 vdd vss tgate wn=4u wp=8u l=0.3u
xdp16 t32 dacp h16 hb16 vdd vss tgate wn=4u wp=8u l=0.3u
xdp17 t34 dacp h17 hb17 vdd vss tgate wn=4u wp=8u l=0.3u
xdp18 t36 dacp d17 hb18 vdd vss tgate wn=4u wp=8u l=0.3u
xdn0 t36 dacn h0 d0 vdd vss tgate wn=4u wp=8u l=0.3u
xdn1 t34 dacn h1 hb1 vdd vss tgate wn=4u wp=8u l=0.3u
xdn2 t32 dacn h2 hb2 vdd vss tgate wn=4u wp=8u l=0.3u
xdn3 t30 dacn h3 hb3 vdd vss tgate wn=4u wp=8u l=0.3u
xdn4 t28 dacn h4 hb4 vdd vss tgate wn=4u wp=8u l=0.3u
xdn5 t26 dacn h5 hb5 vdd vss tgate wn=4u wp=8u l=0.3u
xdn6 t24 dacn h6 hb6 vdd vss tgate wn=4u wp=8u l=0.3u
xdn7 t22 dacn h7 hb7 vdd vss tgate wn=4u wp=8u l=0.3u
xdn8 t20 dacn h8 hb8 vdd vss tgate wn=4u wp=8u l=0.3u
xdn9 t18 dacn h9 hb9 vdd vss tgate wn=4u wp=8u l=0.3u
xdn10 t16 dacn h10 hb10 vdd vss tgate wn=4u wp=8u l=0.3u
xdn11 t14 dacn h11 hb11 vdd vss tgate wn=4u wp=8u l=0.3u
xdn12 t12 dacn h12 hb12 vdd vss tgate wn=4u wp=8u l=0.3u
xdn13 t10 dacn h13 hb13 vdd vss tgate wn=4u wp=8u l=0.3u
xdn14 t8 dacn h14 hb14 vdd vss tgate wn=4u wp=8u l=0.3u
xdn15 t6 dacn h15 hb15 vdd vss tgate wn=4u wp=8u l=0.3u
xdn16 t4 dacn h16 hb16 vdd vss tgate wn=4u wp=8u l=0.3u
xdn17 t2 dacn h17 hb17 vdd vss tgate wn=4u wp=8u l=0.3u
xdn18 t0 dacn d17 hb18 vdd vss tgate wn=4u wp=8u l=0.3u

* Select Y/2 taps: injp = t(9 + m), injn = t(27 - m)
xip0 t9 injp h0 d0 vdd vss tgate wn=2u wp=4u l=0.3u $ 4Cu loads only
xip1 t10 injp h1 hb1 vdd vss tgate wn=2u wp=4u l=0.3u
xip2 t11 injp h2 hb2 vdd vss tgate wn=2u wp=4u l=0.3u
xip3 t12 injp h3 hb3 vdd vss tgate wn=2u wp=4u l=0.3u
xip4 t13 injp h4 hb4 vdd vss tgate wn=2u wp=4u l=0.3u
xip5 t14 injp h5 hb5 vdd vss tgate wn=2u wp=4u l=0.3u
xip6 t15 injp h6 hb6 vdd vss tgate wn=2u wp=4u l=0.3u
xip7 t16 injp h7 hb7 vdd vss tgate wn=2u wp=4u l=0.3u
xip8 t17 injp h8 hb8 vdd vss tgate wn=2u wp=4u l=0.3u
xip9 t18 injp h9 hb9 vdd vss tgate wn=2u wp=4u l=0.3u
xip10 t19 injp h10 hb10 vdd vss tgate wn=2u wp=4u l=0.3u
xip11 t20 injp h11 hb11 vdd vss tgate wn=2u wp=4u l=0.3u
xip12 t21 injp h12 hb12 vdd vss tgate wn=2u wp=4u l=0.3u
xip13 t22 injp h13 hb13 vdd vss tgate wn=2u wp=4u l=0.3u
xip14 t23 injp h14 hb14 vdd vss tgate wn=2u wp=4u l=0.3u
xip15 t24 injp h15 hb15 vdd vss tgate wn=2u wp=4u l=0.3u
xip16 t25 injp h16 hb16 vdd vss tgate wn=2u wp=4u l=0.3u
xip17 t26 injp h17 hb17 vdd vss tgate wn=2u wp=4u l=0.3u
xip18 t27 injp d17 hb18 vdd vss tgate wn=2u wp=4u l=0.3u
xin0 t27 injn h0 d0 vdd vss tgate wn=2u wp=4u l=0.3u
xin1 t26 injn h1 hb1 vdd vss tgate wn=2u wp=4u l=0.3u
xin2 t25 injn h2 hb2 vdd vss tgate wn=2u wp=4u l=0.3u
xin3 t24 injn h3 hb3 vdd vss tgate wn=2u wp=4u l=0.3u
xin4 t23 injn h4 hb4 vdd vss tgate wn=2u wp=4u l=0.3u
xin5 t22 injn h5 hb5 vdd vss tgate wn=2u wp=4u l=0.3u
xin6 t21 injn h6 hb6 vdd vss tgate wn=2u wp=4u l=0.3u
xin7 t20 injn h7 hb7 vdd vss tgate wn=2u wp=4u l=0.3u
xin8 t19 injn h8 hb8 vdd vss tgate wn=2u wp=4u l=0.3u
xin9 t18 injn h9 hb9 vdd vss tgate wn=2u wp=4u l=0.3u
xin10 t17 injn h10 hb10 vdd vss tgate wn=2u wp=4u l=0.3u
xin11 t16 injn h11 hb11 vdd vss tgate wn=2u wp=4u l=0.3u
xin12 t15 injn h12 hb12 vdd vss tgate wn=2u wp=4u l=0.3u
xin13 t14 injn h13 hb13 vdd vss tgate wn=2u wp=4u l=0.3u
xin14 t13 injn h14 hb14 vdd vss tgate wn=2u wp=4u l=0.3u
xin15 t12 injn h15 hb15 vdd vss tgate wn=2u wp=4u l=0.3u
xin16 t11 injn h16 hb16 vdd vss tgate wn=2u wp=4u l=0.3u
xin17 t10 injn h17 hb17 vdd vss tgate wn=2u wp=4u l=0.3u
xin18 t9 injn d17 hb18 vdd vss tgate wn=2u wp=4u l=0.3u
.ends dac_select
