* First integrator
.subckt integrator1 inp inn dacp dacn vcm ibias outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ rst rstb ena enab vref vdd vss

* Sample the input, signal side
xsip inp ap p1 p1b vdd vss tgate $ settles 10Cu through the source in phase 1
xsin inn an p1 p1b vdd vss tgate
* In power-down these hold the pin's level against the collapsed DAC line, so their NMOS
* is short. At ff_hot it leaks a sixth of what a 0.3 um device leaks.
xsdpn ap p2 dacp vss sg13_lv_nmos w=4u l=0.13u $ DAC level onto the bottom plate in phase 2
xsdpp ap p2b dacp vdd sg13_lv_pmos w=8u l=0.3u
xsdnn an p2 dacn vss sg13_lv_nmos w=4u l=0.13u
xsdnp an p2b dacn vdd sg13_lv_pmos w=8u l=0.3u

* Switch the top plates, opened first
* They stay near the common mode, where a single NMOS settles at ss_cold.
xsgp gp p1e vcm vss sg13_lv_nmos w=4u l=0.13u $ top plate held at the common mode while sampling
xsgn gn p1e vcm vss sg13_lv_nmos w=4u l=0.13u
xsvp gp p2e vgp vss sg13_lv_nmos w=4u l=0.13u $ charge transfer into the virtual ground
xsvn gn p2e vgn vss sg13_lv_nmos w=4u l=0.13u

* Hold the top plates at the common mode and the bottom plates at the pins in power-down
* The input switches then hold no voltage, and the pins see only the DAC switches' leakage.
xkgp gp enab vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkgn gn enab vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkap ap enab inp vss sg13_lv_nmos w=0.3u l=0.13u
xkan an enab inn vss sg13_lv_nmos w=0.3u l=0.13u

* Input capacitors 10Cu, bottom plate on the signal side
xcsp1 gp ap cap_cmim w=7.3u l=7.3u $ Cu = 80 fF, input gain 10Cu/20Cu = 1/2
xcsp2 gp ap cap_cmim w=7.3u l=7.3u
xcsp3 gp ap cap_cmim w=7.3u l=7.3u
xcsp4 gp ap cap_cmim w=7.3u l=7.3u
xcsp5 gp ap cap_cmim w=7.3u l=7.3u
xcsp6 gp ap cap_cmim w=7.3u l=7.3u
xcsp7 gp ap cap_cmim w=7.3u l=7.3u
xcsp8 gp ap cap_cmim w=7.3u l=7.3u
xcsp9 gp ap cap_cmim w=7.3u l=7.3u
xcsp10 gp ap cap_cmim w=7.3u l=7.3u
xcsn1 gn an cap_cmim w=7.3u l=7.3u
xcsn2 gn an cap_cmim w=7.3u l=7.3u
xcsn3 gn an cap_cmim w=7.3u l=7.3u
xcsn4 gn an cap_cmim w=7.3u l=7.3u
xcsn5 gn an cap_cmim w=7.3u l=7.3u
xcsn6 gn an cap_cmim w=7.3u l=7.3u
xcsn7 gn an cap_cmim w=7.3u l=7.3u
xcsn8 gn an cap_cmim w=7.3u l=7.3u
xcsn9 gn an cap_cmim w=7.3u l=7.3u
xcsn10 gn an cap_cmim w=7.3u l=7.3u

* Feedback capacitors 20Cu
xcfp1 vgp outp cap_cmim w=7.3u l=7.3u $ 20Cu sets kT/C and the 1/2 gain
xcfp2 vgp outp cap_cmim w=7.3u l=7.3u
xcfp3 vgp outp cap_cmim w=7.3u l=7.3u
xcfp4 vgp outp cap_cmim w=7.3u l=7.3u
xcfp5 vgp outp cap_cmim w=7.3u l=7.3u
xcfp6 vgp outp cap_cmim w=7.3u l=7.3u
xcfp7 vgp outp cap_cmim w=7.3u l=7.3u
xcfp8 vgp outp cap_cmim w=7.3u l=7.3u
xcfp9 vgp outp cap_cmim w=7.3u l=7.3u
xcfp10 vgp outp cap_cmim w=7.3u l=7.3u
xcfp11 vgp outp cap_cmim w=7.3u l=7.3u
xcfp12 vgp outp cap_cmim w=7.3u l=7.3u
xcfp13 vgp outp cap_cmim w=7.3u l=7.3u
xcfp14 vgp outp cap_cmim w=7.3u l=7.3u
xcfp15 vgp outp cap_cmim w=7.3u l=7.3u
xcfp16 vgp outp cap_cmim w=7.3u l=7.3u
xcfp17 vgp outp cap_cmim w=7.3u l=7.3u
xcfp18 vgp outp cap_cmim w=7.3u l=7.3u
xcfp19 vgp outp cap_cmim w=7.3u l=7.3u
xcfp20 vgp outp cap_cmim w=7.3u l=7.3u
xcfn1 vgn outn cap_cmim w=7.3u l=7.3u
xcfn2 vgn outn cap_cmim w=7.3u l=7.3u
xcfn3 vgn outn cap_cmim w=7.3u l=7.3u
xcfn4 vgn outn cap_cmim w=7.3u l=7.3u
xcfn5 vgn outn cap_cmim w=7.3u l=7.3u
xcfn6 vgn outn cap_cmim w=7.3u l=7.3u
xcfn7 vgn outn cap_cmim w=7.3u l=7.3u
xcfn8 vgn outn cap_cmim w=7.3u l=7.3u
xcfn9 vgn outn cap_cmim w=7.3u l=7.3u
xcfn10 vgn outn cap_cmim w=7.3u l=7.3u
xcfn11 vgn outn cap_cmim w=7.3u l=7.3u
xcfn12 vgn outn cap_cmim w=7.3u l=7.3u
xcfn13 vgn outn cap_cmim w=7.3u l=7.3u
xcfn14 vgn outn cap_cmim w=7.3u l=7.3u
xcfn15 vgn outn cap_cmim w=7.3u l=7.3u
xcfn16 vgn outn cap_cmim w=7.3u l=7.3u
xcfn17 vgn outn cap_cmim w=7.3u l=7.3u
xcfn18 vgn outn cap_cmim w=7.3u l=7.3u
xcfn19 vgn outn cap_cmim w=7.3u l=7.3u
xcfn20 vgn outn cap_cmim w=7.3u l=7.3u

* Clear the feedback capacitors in reset
xrp vgp outp rst rstb vdd vss tgate
xrn vgn outn rst rstb vdd vss tgate

* Amplify, P-side capacitors on the inverting input
xota vgn vgp outp outn ibias vcm p1 p1b p2 p2b ena enab vref vdd vss ota

* Add estimated wire loads
xwvgp vgp vss cparasitic c=15f $ virtual ground, capacitor plates to the amplifier
xwvgn vgn vss cparasitic c=15f
xwgp gp vss cparasitic c=8f
xwgn gn vss cparasitic c=8f
xwap ap vss cparasitic c=20f $ bottom plates of ten units
xwan an vss cparasitic c=20f
xwop outp vss cparasitic c=20f $ output to the second integrator and its samplers
xwon outn vss cparasitic c=20f
.ends integrator1
