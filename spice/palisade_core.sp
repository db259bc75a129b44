* Modulator core with one supply a block
.subckt palisade_core vdd_bias vdd_int1 vdd_int2 vdd_inj vdd_phase vss vref_div vref_ota inp inn clk en rstl test atp atn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17

* Bias and reference levels
xbias ib1 ib2 ena enab vdd_bias vss bias
xdiv vref_div ena t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 tmid vss divider

* Clock phases, enable and reset
xphase clk en rstl p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rst rstb clkc ena enab vddg vdd_phase vss phase_gen

* Loop filter
xint1 inp inn dacp dacn t18 ib1 v1p v1n p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb ena enab vref_ota vdd_int1 vss integrator1
xint2 v1p v1n inp inn dacp dacn t18 tmid ib2 v2p v2n vg2p vg2n p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb ena enab vref_ota vdd_int2 vss integrator2
xinj v2p v2n injp injn t18 vg2p vg2n p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rstb vddg vdd_inj vss injection

* Quantizer and its levels
xflash v2p v2n atp atn test t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 clkc
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17
+ doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 doutb6 doutb7 doutb8 doutb9 doutb10 doutb11 doutb12 doutb13 doutb14 doutb15 doutb16 doutb17 vddg vdd_phase vss flash
xsel dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17
+ doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 doutb6 doutb7 doutb8 doutb9 doutb10 doutb11 doutb12 doutb13 doutb14 doutb15 doutb16 doutb17
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 vref_div
+ dacp dacn injp injn vdd_phase vss dac_select

* Add estimated wire loads on the level lines
xwdacp dacp vss cparasitic c=40f $ DAC line runs to both integrators
xwdacn dacn vss cparasitic c=40f
xwinjp injp vss cparasitic c=20f
xwinjn injn vss cparasitic c=20f
.ends palisade_core
