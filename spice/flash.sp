* flash quantizer
.subckt flash v2p v2n atp atn test t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 vdd vss

* test input select
xtestb testb test vdd vss sg13g2_inv_1
xsp1 inp testb v2p vss sg13_lv_nmos w=2u l=0.13u $ low resistance into the 18 comparator gates against kickback
xsp2 inp test v2p vdd sg13_lv_pmos w=4u l=0.13u
xsn1 inn testb v2n vss sg13_lv_nmos w=2u l=0.13u
xsn2 inn test v2n vdd sg13_lv_pmos w=4u l=0.13u
xtp1 inp test atp vss sg13_lv_nmos w=2u l=0.13u
xtp2 inp testb atp vdd sg13_lv_pmos w=4u l=0.13u
xtn1 inn test atn vss sg13_lv_nmos w=2u l=0.13u
xtn2 inn testb atn vdd sg13_lv_pmos w=4u l=0.13u

* comparators, threshold (2k - 17) d
xc0 inp inn t10 t27 clk trim0 trim1 trim2 trim3 d0 vdd vss comparator
xc1 inp inn t11 t26 clk trim4 trim5 trim6 trim7 d1 vdd vss comparator
xc2 inp inn t12 t25 clk trim8 trim9 trim10 trim11 d2 vdd vss comparator
xc3 inp inn t13 t24 clk trim12 trim13 trim14 trim15 d3 vdd vss comparator
xc4 inp inn t14 t23 clk trim16 trim17 trim18 trim19 d4 vdd vss comparator
xc5 inp inn t15 t22 clk trim20 trim21 trim22 trim23 d5 vdd vss comparator
xc6 inp inn t16 t21 clk trim24 trim25 trim26 trim27 d6 vdd vss comparator
xc7 inp inn t17 t20 clk trim28 trim29 trim30 trim31 d7 vdd vss comparator
xc8 inp inn t18 t19 clk trim32 trim33 trim34 trim35 d8 vdd vss comparator
xc9 inp inn t19 t18 clk trim36 trim37 trim38 trim39 d9 vdd vss comparator
xc10 inp inn t20 t17 clk trim40 trim41 trim42 trim43 d10 vdd vss comparator
xc11 inp inn t21 t16 clk trim44 trim45 trim46 trim47 d11 vdd vss comparator
xc12 inp inn t22 t15 clk trim48 trim49 trim50 trim51 d12 vdd vss comparator
xc13 inp inn t23 t14 clk trim52 trim53 trim54 trim55 d13 vdd vss comparator
xc14 inp inn t24 t13 clk trim56 trim57 trim58 trim59 d14 vdd vss comparator
xc15 inp inn t25 t12 clk trim60 trim61 trim62 trim63 d15 vdd vss comparator
xc16 inp inn t26 t11 clk trim64 trim65 trim66 trim67 d16 vdd vss comparator
xc17 inp inn t27 t10 clk trim68 trim69 trim70 trim71 d17 vdd vss comparator
.ends
