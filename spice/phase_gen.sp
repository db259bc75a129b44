* Clock phases, reset release and supply header
.subckt phase_gen clk en rstl p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rst rstb clkc ena enab vddg vdd vss

* Buffer the enable, always on
xenb enab en vdd vss sg13g2_inv_4 $ sharp edge on the header, divider switch and bias gates; a slow one stalls ngspice at enable
xena ena enab vdd vss sg13g2_inv_4

* Synchronise the enable and gate the clock, always on
xsync1 sync1 clk vdd ena vdd vss sg13g2_dfrbpq_1
xsync2 sync clk sync1 ena vdd vss sg13g2_dfrbpq_1
xgate gclk clk sync vdd vss sg13g2_lgcp_1

* Switch the supply of everything else
xhdr vddg enab vdd vdd sg13_lv_pmos w=40u l=0.13u $ minimum length, 10 mV drop at 1 mA of phase-driver current
xdec vddg vss cap_cmim w=50u l=50u $ 3.7 pF carries the phase edges' charge

* Count four gated edges after the synchroniser, then release the loop
xgk gk gclk vddg vss sg13g2_buf_1
xcnt1 cnt1 gk vddg sync vddg vss sg13g2_dfrbpq_1
xcnt2 cnt2 gk cnt1 sync vddg vss sg13g2_dfrbpq_1
xcnt3 cnt3 gk cnt2 sync vddg vss sg13g2_dfrbpq_1
xcnt4 done gk cnt3 sync vddg vss sg13g2_dfrbpq_1
xcnt5 done2 gk done sync vddg vss sg13g2_dfrbpq_1 $ releases the loop one edge after the first comparator clock

* Hold the loop in reset until release, and whenever RSTL is high; always on, so reset holds in power-down
xrun run rstl done2 vddg vss sg13g2_nor2b_1
xrst rst sync run vdd vss sg13g2_nand2_1
xrstb rstb rst vdd vss sg13g2_inv_1

* Clock the comparators one edge before release, so the first update has a fresh decision; RSTL never holds them
xcgate clkci gk done vddg vss sg13g2_lgcp_1
xclkc clkc clkci vddg vss sg13g2_buf_4

* Toggle the delayed injection capacitors every cycle
xtog tog togn gk togn rstb vddg vss sg13g2_dfrbp_1
xpa pa togn vddg vss sg13g2_inv_2
xpab pab tog vddg vss sg13g2_inv_2

* Make the non-overlapping pair, each side waiting for the other's delayed late phase
xgkb gkb gclk vddg vss sg13g2_inv_1
xr1 r1 gkb q2 vddg vss sg13g2_nor2_1
xr2 r2 gk q1 vddg vss sg13g2_nor2_1

* Delay each early phase by 2 ns for its late phase
xe1d0 e10 r1 vddg vss sg13g2_dlygate4sd3_1
xe1c0 e10 vss cap_cmim w=9u l=9u $ 120 fF loads stretch each delay cell to about 1 ns
xe1d1 e11 e10 vddg vss sg13g2_dlygate4sd3_1
xe1c1 e11 vss cap_cmim w=9u l=9u
xe1b r1d e11 vddg vss sg13g2_buf_1
xl1 l1 r1 r1d vddg vss sg13g2_or2_1 $ late phase rises with the early one, falls 2 ns after it
xe2d0 e20 r2 vddg vss sg13g2_dlygate4sd3_1
xe2c0 e20 vss cap_cmim w=9u l=9u
xe2d1 e21 e20 vddg vss sg13g2_dlygate4sd3_1
xe2c1 e21 vss cap_cmim w=9u l=9u
xe2b r2d e21 vddg vss sg13g2_buf_1
xl2 l2 r2 r2d vddg vss sg13g2_or2_1

* Delay each late phase for the non-overlap
xo1d0 o10 p1 vddg vss sg13g2_dlygate4sd3_1
xo1c0 o10 vss cap_cmim w=12.7u l=12.7u $ six delay cells with 240 fF loads for 5 ns between phases at ff_hot; four gave 4.0 ns there
xo1d1 o11 o10 vddg vss sg13g2_dlygate4sd3_1
xo1c1 o11 vss cap_cmim w=12.7u l=12.7u
xo1d2 o12 o11 vddg vss sg13g2_dlygate4sd3_1
xo1c2 o12 vss cap_cmim w=12.7u l=12.7u
xo1d3 o13 o12 vddg vss sg13g2_dlygate4sd3_1
xo1c3 o13 vss cap_cmim w=12.7u l=12.7u
xo1d4 o14 o13 vddg vss sg13g2_dlygate4sd3_1
xo1c4 o14 vss cap_cmim w=12.7u l=12.7u
xo1d5 o15 o14 vddg vss sg13g2_dlygate4sd3_1
xo1c5 o15 vss cap_cmim w=12.7u l=12.7u
xo1b q1 o15 vddg vss sg13g2_buf_1
xo2d0 o20 p2 vddg vss sg13g2_dlygate4sd3_1
xo2c0 o20 vss cap_cmim w=12.7u l=12.7u
xo2d1 o21 o20 vddg vss sg13g2_dlygate4sd3_1
xo2c1 o21 vss cap_cmim w=12.7u l=12.7u
xo2d2 o22 o21 vddg vss sg13g2_dlygate4sd3_1
xo2c2 o22 vss cap_cmim w=12.7u l=12.7u
xo2d3 o23 o22 vddg vss sg13g2_dlygate4sd3_1
xo2c3 o23 vss cap_cmim w=12.7u l=12.7u
xo2d4 o24 o23 vddg vss sg13g2_dlygate4sd3_1
xo2c4 o24 vss cap_cmim w=12.7u l=12.7u
xo2d5 o25 o24 vddg vss sg13g2_dlygate4sd3_1
xo2c5 o25 vss cap_cmim w=12.7u l=12.7u
xo2b q2 o25 vddg vss sg13g2_buf_1

* Drive the switch lines
xp1n p1n l1 vddg vss sg13g2_inv_2
xp1 p1 p1n vddg vss sg13g2_inv_4
xp1b p1b l1 vddg vss sg13g2_inv_4
xp2n p2n l2 vddg vss sg13g2_inv_2
xp2 p2 p2n vddg vss sg13g2_inv_4
xp2b p2b l2 vddg vss sg13g2_inv_4
xp1en p1en r1 vddg vss sg13g2_inv_2
xp1e p1e p1en vddg vss sg13g2_inv_4
xp1eb p1eb r1 vddg vss sg13g2_inv_4
xp2en p2en r2 vddg vss sg13g2_inv_2
xp2e p2e p2en vddg vss sg13g2_inv_4
xp2eb p2eb r2 vddg vss sg13g2_inv_4
.ends phase_gen
