* Clock phases, reset release and supply header
.subckt phase_gen clk en rstl p1 p1b p2 p2b p1e p1eb p2e p2eb pa pab rst rstb clkc ena enab vddg vdd vss

* Buffer the enable, always on
xenbn enab en vss vss sg13_lv_nmos w=1u l=0.13u
xenbp enab en vdd vdd sg13_lv_pmos w=2u l=0.13u
xenan ena enab vss vss sg13_lv_nmos w=1u l=0.13u
xenap ena enab vdd vdd sg13_lv_pmos w=2u l=0.13u

* Switch the supply of the flash, selection and phase logic
xhdr vddg enab vdd vdd sg13_lv_pmos w=8u l=0.13u $ minimum length; its off current is most of the power-down budget here
xdis vddg enab vss vss sg13_lv_nmos w=1u l=0.13u $ pulls the gated supply to VSS in power-down
xdec vddg vss cap_cmim w=25u l=25u $ 0.9 pF carries the flash clock edge

* Synchronise the enable on two rising CLK edges, always on
* The data only ever rises between resets, so each latch passes its one edge through a single device and needs no clock complement.
xs1p m1 clk ena vdd sg13_lv_pmos w=0.3u l=0.13u
xs1r m1 enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1in m1b m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1ip m1b m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xs1kn m1 m1b vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak keeper lets the first latch resolve an enable edge that meets CLK
xs1kp m1 m1b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xs1s s1 clk m1b vss sg13_lv_nmos w=0.3u l=0.13u
xs1q s1 ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs1on q1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1op q1 s1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xs2p m2 clk q1 vdd sg13_lv_pmos w=0.3u l=0.13u
xs2r m2 enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2in m2b m2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2ip m2b m2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xs2s syncb clk m2b vss sg13_lv_nmos w=0.3u l=0.13u
xs2q syncb ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs2on sync syncb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2op sync syncb vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* Gate the clock, always on
* sync rises just after a rising CLK edge, so the first gated pulse starts late but whole.
xgn1 gclkb sync gx vss sg13_lv_nmos w=1u l=0.13u
xgn2 gx clk vss vss sg13_lv_nmos w=1u l=0.13u
xgp1 gclkb sync vdd vdd sg13_lv_pmos w=1u l=0.13u
xgp2 gclkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* Delay the gated clock for the late phases and for the non-overlap
xcn c gclkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xcp c gclkb vddg vddg sg13_lv_pmos w=0.75u l=0.13u
xan xa gclkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ one slow ramp, about 3 ns
xap xa gclkb vddg vddg sg13_lv_pmos w=0.45u l=0.13u
xac xa vss cap_cmim w=12u l=12u
xa2n c2b xa vss vss sg13_lv_nmos w=0.5u l=0.13u
xa2p c2b xa vddg vddg sg13_lv_pmos w=0.75u l=0.13u
xa3n c2 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xa3p c2 c2b vddg vddg sg13_lv_pmos w=0.75u l=0.13u

* Delay once more for the non-overlap
* Each stage in series costs simulator timepoints at every edge, so one slow ramp replaces a chain.
xwn ys c2b vss vss sg13_lv_nmos w=0.3u l=0.13u
xwp ys c2b vddg vddg sg13_lv_pmos w=0.45u l=0.13u
xwc ys vss cap_cmim w=31u l=31u $ about 1.4 pF for 10 ns at tt
xb2n cdb ys vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p cdb ys vddg vddg sg13_lv_pmos w=0.75u l=0.13u
xb3n cd cdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3p cd cdb vddg vddg sg13_lv_pmos w=0.75u l=0.13u

* Drive the switch lines from the always-on supply
* The lines carry about 1 pF of switch gates; weaker drivers left them mid-rail for nanoseconds, and ngspice then stalled in the non-overlap.
* Every NAND input comes from the gated domain and is 0 in power-down, so the PMOS lines sit at VDD and the NMOS lines at VSS.
xd1en1 p1eb c d1e vss sg13_lv_nmos w=8u l=0.13u
xd1en2 d1e cd vss vss sg13_lv_nmos w=8u l=0.13u
xd1ep1 p1eb c vdd vdd sg13_lv_pmos w=6u l=0.13u
xd1ep2 p1eb cd vdd vdd sg13_lv_pmos w=6u l=0.13u
xd1en p1e p1eb vss vss sg13_lv_nmos w=6u l=0.13u
xd1ep p1e p1eb vdd vdd sg13_lv_pmos w=8u l=0.13u
xd1n1 p1b c2 d1 vss sg13_lv_nmos w=8u l=0.13u
xd1n2 d1 cd vss vss sg13_lv_nmos w=8u l=0.13u
xd1p1 p1b c2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xd1p2 p1b cd vdd vdd sg13_lv_pmos w=6u l=0.13u
xd1n p1 p1b vss vss sg13_lv_nmos w=6u l=0.13u
xd1p p1 p1b vdd vdd sg13_lv_pmos w=8u l=0.13u
xd2en1 p2eb gclkb d2e vss sg13_lv_nmos w=8u l=0.13u
xd2en2 d2e cdb vss vss sg13_lv_nmos w=8u l=0.13u
xd2ep1 p2eb gclkb vdd vdd sg13_lv_pmos w=6u l=0.13u
xd2ep2 p2eb cdb vdd vdd sg13_lv_pmos w=6u l=0.13u
xd2en p2e p2eb vss vss sg13_lv_nmos w=6u l=0.13u
xd2ep p2e p2eb vdd vdd sg13_lv_pmos w=8u l=0.13u
xd2n1 p2b c2b d2 vss sg13_lv_nmos w=8u l=0.13u
xd2n2 d2 cdb vss vss sg13_lv_nmos w=8u l=0.13u
xd2p1 p2b c2b vdd vdd sg13_lv_pmos w=6u l=0.13u
xd2p2 p2b cdb vdd vdd sg13_lv_pmos w=6u l=0.13u
xd2n p2 p2b vss vss sg13_lv_nmos w=6u l=0.13u
xd2p p2 p2b vdd vdd sg13_lv_pmos w=8u l=0.13u

* Toggle the delayed injection capacitors on the late edge, before phase 1 closes
xtmn tm c2b pa vss sg13_lv_nmos w=0.3u l=0.13u
xtmp tm c2 pa vddg sg13_lv_pmos w=0.45u l=0.13u
xtm1n tmb tm vss vss sg13_lv_nmos w=0.3u l=0.13u
xtm1p tmb tm vddg vddg sg13_lv_pmos w=0.45u l=0.13u
xtsn ts c2 tmb vss sg13_lv_nmos w=0.3u l=0.13u
xtsp ts c2b tmb vddg sg13_lv_pmos w=0.45u l=0.13u
xtmc tm vss cap_cmim w=3u l=3u
xtsc ts vss cap_cmim w=3u l=3u
xtr ts syncb vss vss sg13_lv_nmos w=0.3u l=0.13u $ pa low from the synchroniser on
xtbn pab ts vss vss sg13_lv_nmos w=0.5u l=0.13u
xtbp pab ts vddg vddg sg13_lv_pmos w=0.75u l=0.13u
xtan pa pab vss vss sg13_lv_nmos w=0.5u l=0.13u
xtap pa pab vddg vddg sg13_lv_pmos w=0.75u l=0.13u

* Count five toggle edges after the synchroniser
* A chain of latches open on alternate levels of pa; each node only ever moves once, so one pass device each.
* Each node floats for up to one clock, so a small MIM load keeps leakage at ff_hot under 0.1 V.
xk1p k1 pab vddg vddg sg13_lv_pmos w=0.3u l=0.13u
xk1r k1 syncb vss vss sg13_lv_nmos w=0.3u l=0.13u
xk1n k1b k1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xk1i k1b k1 vddg vddg sg13_lv_pmos w=0.45u l=0.13u
xk1c k1 vss cap_cmim w=3u l=3u
xk2p k2 pab k1b vss sg13_lv_nmos w=0.3u l=0.13u
xk2r k2 sync vddg vddg sg13_lv_pmos w=0.3u l=0.13u
xk2n k2b k2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xk2i k2b k2 vddg vddg sg13_lv_pmos w=0.45u l=0.13u
xk2c k2 vss cap_cmim w=3u l=3u
xk3p k3 pab k2b vddg sg13_lv_pmos w=0.3u l=0.13u
xk3r k3 syncb vss vss sg13_lv_nmos w=0.3u l=0.13u
xk3n k3b k3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xk3i k3b k3 vddg vddg sg13_lv_pmos w=0.45u l=0.13u
xk3c k3 vss cap_cmim w=3u l=3u
xk4p k4 pab k3b vss sg13_lv_nmos w=0.3u l=0.13u
xk4r k4 sync vddg vddg sg13_lv_pmos w=0.3u l=0.13u
xk4n k4b k4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xk4i k4b k4 vddg vddg sg13_lv_pmos w=0.45u l=0.13u
xk4c k4 vss cap_cmim w=3u l=3u
xk5p k5 pab k4b vddg sg13_lv_pmos w=0.3u l=0.13u
xk5r k5 syncb vss vss sg13_lv_nmos w=0.3u l=0.13u
xk5n done_b k5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xk5i done_b k5 vddg vddg sg13_lv_pmos w=0.45u l=0.13u
xk5c k5 vss cap_cmim w=3u l=3u

* Clock the comparators from the edge before release; RSTL never holds them
* The clock is taken after the late-phase ramp, so the tails start after the second integrator's
* virtual-ground switches have opened; the tails pull about 0.2 pC a side from V2.
xccp1 clkc c2b cc vddg sg13_lv_pmos w=2u l=0.13u
xccp2 cc k4 vddg vddg sg13_lv_pmos w=2u l=0.13u
xccn1 clkc c2b vss vss sg13_lv_nmos w=0.75u l=0.13u
xccn2 clkc k4 vss vss sg13_lv_nmos w=0.75u l=0.13u

* Hold the loop in reset until release and while RSTL is high; always on, so reset holds in power-down
xrp1 rstb syncb r1 vdd sg13_lv_pmos w=1.5u l=0.13u
xrp2 r1 rstl r2 vdd sg13_lv_pmos w=1.5u l=0.13u
xrp3 r2 done_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xrn1 rstb syncb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrn2 rstb rstl vss vss sg13_lv_nmos w=0.5u l=0.13u
xrn3 rstb done_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrsn rst rstb vss vss sg13_lv_nmos w=1u l=0.13u
xrsp rst rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
.ends phase_gen
