* Second integrator
.subckt integrator2 v1p v1n xp xn dacp dacn vcm vcmo ibias outp outn vgp vgn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ rst rstb ena enab vref vdd vss

* Sample V1 and the input, signal side
xsmp v1p amp p1 p1b vdd vss tgate $ samples V1 in phase 1
xsmn v1n amn p1 p1b vdd vss tgate
xsdp amp dacp p2 p2b vdd vss tgate $ DAC2 level, shared with DAC1
xsdn amn dacn p2 p2b vdd vss tgate
xsfp xp afp p1 p1b vdd vss tgate $ input feedforward X/2
xsfn xn afn p1 p1b vdd vss tgate
xszp afp p2 vcm vss sg13_lv_nmos w=1u l=0.13u $ zero level L(18, 18) in phase 2, near the common mode
xszn afn p2 vcm vss sg13_lv_nmos w=1u l=0.13u $ narrow, as it leaks from the reference in power-down

* Switch the shared top plates, opened first
* They stay near the common mode, where a single NMOS settles at ss_cold.
xsgp gp p1e vcm vss sg13_lv_nmos w=4u l=0.13u
xsgn gn p1e vcm vss sg13_lv_nmos w=4u l=0.13u
xsvp gp p2e vgp vss sg13_lv_nmos w=4u l=0.13u
xsvn gn p2e vgn vss sg13_lv_nmos w=4u l=0.13u

* Hold the plates at the common mode in power-down, the feedforward ones at the reference
* A feedforward plate at the collapsed common mode put the pin's 0.4 V across the off input
* switch. At the reference that switch is reverse-biased, and only the narrow zero switch leaks.
xkgp gp enab vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkgn gn enab vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkap amp enab vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkan amn enab vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkfp afp enab vref vss sg13_lv_nmos w=0.3u l=0.13u
xkfn afn enab vref vss sg13_lv_nmos w=0.3u l=0.13u

* Main capacitors 4Cu from 2Cu units
xcmp1 gp amp cap_cmim w=10.33u l=10.33u $ 2Cu = 160 fF unit halves kT/C against 1Cu
xcmp2 gp amp cap_cmim w=10.33u l=10.33u
xcmn1 gn amn cap_cmim w=10.33u l=10.33u
xcmn2 gn amn cap_cmim w=10.33u l=10.33u

* Feedforward capacitors 2Cu
xcfwp1 gp afp cap_cmim w=10.33u l=10.33u $ 2Cu/4Cu gives X/2
xcfwn1 gn afn cap_cmim w=10.33u l=10.33u

* Feedback capacitors 4Cu
xcfp1 vgp outp cap_cmim w=10.33u l=10.33u $ unity gain for V1 - Y
xcfp2 vgp outp cap_cmim w=10.33u l=10.33u
xcfn1 vgn outn cap_cmim w=10.33u l=10.33u
xcfn2 vgn outn cap_cmim w=10.33u l=10.33u

* Load the virtual ground outside phase 2
* With its input capacitors away the feedback factor would rise about fourfold in phase 1,
* so 12Cu here keeps both phases' loop bandwidths close and the hold phase stable.
* It leaves on the early edge, before the input capacitors arrive, so it keeps the settled
* phase-1 virtual ground and not the transient of their arrival.
xshp vgp p2eb hp vss sg13_lv_nmos w=2u l=0.13u
xshn vgn p2eb hn vss sg13_lv_nmos w=2u l=0.13u
xchp1 hp vss cap_cmim w=10.33u l=10.33u
xchp2 hp vss cap_cmim w=10.33u l=10.33u
xchp3 hp vss cap_cmim w=10.33u l=10.33u
xchp4 hp vss cap_cmim w=10.33u l=10.33u
xchp5 hp vss cap_cmim w=10.33u l=10.33u
xchp6 hp vss cap_cmim w=10.33u l=10.33u
xchn1 hn vss cap_cmim w=10.33u l=10.33u
xchn2 hn vss cap_cmim w=10.33u l=10.33u
xchn3 hn vss cap_cmim w=10.33u l=10.33u
xchn4 hn vss cap_cmim w=10.33u l=10.33u
xchn5 hn vss cap_cmim w=10.33u l=10.33u
xchn6 hn vss cap_cmim w=10.33u l=10.33u

* Clear the feedback capacitors in reset
* Both sides sit near the common mode in reset and at VSS in power-down, so NMOS alone will do.
xrp vgp rst outp vss sg13_lv_nmos w=2u l=0.13u
xrn vgn rst outn vss sg13_lv_nmos w=2u l=0.13u

* Amplify, P-side capacitors on the inverting input
xota vgn vgp outp outn ibias vcmo p1 p1b p2 p2b ena enab vref vdd vss ota2 $ output common mode at 18.5 d, the threshold taps' own

* Add estimated wire loads
xwvgp vgp vss cparasitic c=20f $ virtual ground reaches the injection network too
xwvgn vgn vss cparasitic c=20f
xwgp gp vss cparasitic c=8f
xwgn gn vss cparasitic c=8f
xwap amp vss cparasitic c=6f
xwan amn vss cparasitic c=6f
xwfp afp vss cparasitic c=4f
xwfn afn vss cparasitic c=4f
xwop outp vss cparasitic c=30f $ output runs to 18 comparators and the injection samplers
xwon outn vss cparasitic c=30f
.ends integrator2
