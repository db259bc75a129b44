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
xszp afp vcm p2 p2b vdd vss tgate $ zero level L(18, 18) in phase 2
xszn afn vcm p2 p2b vdd vss tgate

* Switch the shared top plates, opened first
xsgp gp vcm p1e p1eb vdd vss tgate
xsgn gn vcm p1e p1eb vdd vss tgate
xsvp gp vgp p2e p2eb vdd vss tgate
xsvn gn vgn p2e p2eb vdd vss tgate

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

* Clear the feedback capacitors in reset
xrp vgp outp rst rstb vdd vss tgate
xrn vgn outn rst rstb vdd vss tgate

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
