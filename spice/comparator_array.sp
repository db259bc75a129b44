* Flash column of eighteen comparator slices
.subckt comparator_array inp inn t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 clk clkb
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17
+ trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53
+ trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 vdd vss
xc0 inp inn t10 t27 clk clkb trim0 trim1 trim2 trim3 d0 db0 vdd vss comparator
xc1 inp inn t11 t26 clk clkb trim4 trim5 trim6 trim7 d1 db1 vdd vss comparator
xc2 inp inn t12 t25 clk clkb trim8 trim9 trim10 trim11 d2 db2 vdd vss comparator
xc3 inp inn t13 t24 clk clkb trim12 trim13 trim14 trim15 d3 db3 vdd vss comparator
xc4 inp inn t14 t23 clk clkb trim16 trim17 trim18 trim19 d4 db4 vdd vss comparator
xc5 inp inn t15 t22 clk clkb trim20 trim21 trim22 trim23 d5 db5 vdd vss comparator
xc6 inp inn t16 t21 clk clkb trim24 trim25 trim26 trim27 d6 db6 vdd vss comparator
xc7 inp inn t17 t20 clk clkb trim28 trim29 trim30 trim31 d7 db7 vdd vss comparator
xc8 inp inn t18 t19 clk clkb trim32 trim33 trim34 trim35 d8 db8 vdd vss comparator
xc9 inp inn t19 t18 clk clkb trim36 trim37 trim38 trim39 d9 db9 vdd vss comparator
xc10 inp inn t20 t17 clk clkb trim40 trim41 trim42 trim43 d10 db10 vdd vss comparator
xc11 inp inn t21 t16 clk clkb trim44 trim45 trim46 trim47 d11 db11 vdd vss comparator
xc12 inp inn t22 t15 clk clkb trim48 trim49 trim50 trim51 d12 db12 vdd vss comparator
xc13 inp inn t23 t14 clk clkb trim52 trim53 trim54 trim55 d13 db13 vdd vss comparator
xc14 inp inn t24 t13 clk clkb trim56 trim57 trim58 trim59 d14 db14 vdd vss comparator
xc15 inp inn t25 t12 clk clkb trim60 trim61 trim62 trim63 d15 db15 vdd vss comparator
xc16 inp inn t26 t11 clk clkb trim64 trim65 trim66 trim67 d16 db16 vdd vss comparator
xc17 inp inn t27 t10 clk clkb trim68 trim69 trim70 trim71 d17 db17 vdd vss comparator
.ends comparator_array
