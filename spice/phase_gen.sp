* Clock phases, reset release and supply header
.subckt phase_gen clk en rstl p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rst rstb clkc ena enab vddg vdd vss

* Buffer the enable, always on
xenb enab en vdd vss sg13g2_inv_1
xena ena enab vdd vss sg13g2_inv_2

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

* Hold the loop in reset until release, and whenever RSTL is high
xrun run rstl done vddg vss sg13g2_nor2b_1
xrst rst run vddg vss sg13g2_inv_1
xrstb rstb rst vddg vss sg13g2_inv_1

* Clock the comparators from the first edge after release; RSTL never holds them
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
xrd1 r1 r1r vss rppd w=0.5u l=56u $ 29 kohm with 100 fF: 2 ns to half swing
xcd1 r1r vss cap_cmim w=8.2u l=8.2u
xbd1 r1d r1r vddg vss sg13g2_buf_1
xl1 l1 r1 r1d vddg vss sg13g2_or2_1 $ late phase rises with the early one, falls 2 ns after it
xrd2 r2 r2r vss rppd w=0.5u l=56u
xcd2 r2r vss cap_cmim w=8.2u l=8.2u
xbd2 r2d r2r vddg vss sg13g2_buf_1
xl2 l2 r2 r2d vddg vss sg13g2_or2_1

* Delay each late phase by 4 ns for the non-overlap
xro1 p1 q1r vss rppd w=0.5u l=112u $ 58 kohm with 100 fF: at least 5 ns between phases with the gates
xco1 q1r vss cap_cmim w=8.2u l=8.2u
xbo1 q1 q1r vddg vss sg13g2_buf_1
xro2 p2 q2r vss rppd w=0.5u l=112u
xco2 q2r vss cap_cmim w=8.2u l=8.2u
xbo2 q2 q2r vddg vss sg13g2_buf_1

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
