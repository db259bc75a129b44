* two-stage Miller OTA with SC CMFB, second-integrator sizing
.subckt ota2 inp inn outp outn ibias vcm p1 p1b p2 p2b ena enab vref vdd vss

* bias mirror
xmb ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u $ mirror master for the bias current
xmbo ibias ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpo cmp ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* input pair
xmt tail ibias vdd vdd sg13_lv_pmos w=12u l=1u ng=2 $ three times the bias current
xm1 n1p inn tail tail sg13_lv_pmos w=24u l=0.5u ng=4 $ near weak inversion for gm
xm2 n1n inp tail tail sg13_lv_pmos w=24u l=0.5u ng=4
xm3 n1p mid vss vss sg13_lv_nmos w=6u l=1u $ output device over the load sets the current ratio of the stages
xm4 n1n mid vss vss sg13_lv_nmos w=6u l=1u

* first-stage common mode
* The loads take their gate from the middle of two resistors, so the first stage needs
* no common-mode loop of its own and keeps its current when the input pair is cut off.
xr1 n1p mid vss rhigh w=0.5u l=600u $ about 1.6 MOhm, above the load's own output resistance
xr2 n1n mid vss rhigh w=0.5u l=600u

* output stage
xm6 outn n1p vss vss sg13_lv_nmos w=16u l=1u ng=2
xm8 outp n1n vss vss sg13_lv_nmos w=16u l=1u ng=2
xm7 outn cmp vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=2 $ matches the output device at a balanced error pair, corners included
xm9 outp cmp vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=2

* anti-latch pull-down
* The sense node follows the outputs, so these turn on when the outputs rise towards
* the supply and cut off the input pair, where the output stage alone cannot pull them back.
xml1 outn cmc vss vss sg13_lv_nmos w=0.15u l=4u $ subthreshold at the operating point
xml2 outp cmc vss vss sg13_lv_nmos w=0.15u l=4u

* common-mode error pair
xmet etail ibias vdd vdd sg13_lv_pmos w=4u l=1u $ equal to the bias current
xmea vss vcm etail etail sg13_lv_pmos w=4u l=1u
xmeb cmd cmc etail etail sg13_lv_pmos w=4u l=1u
xmd cmd cmd vss vss sg13_lv_nmos w=1u l=6u $ long, so the mirror ratio holds while cmp follows the supply
xmn cmp cmd vss vss sg13_lv_nmos w=1u l=6u $ narrow, it sees the supply in power-down
xmp cmp cmp vdd vdd sg13_lv_pmos w=1u l=0.5u

* Miller compensation
xrz1 n1p zp vss rppd w=1u l=120u $ about 31 kOhm, zero into the left half plane
xcc1 zp outn cap_cmim w=10.3u l=10.3u $ 160 fF
xrz2 n1n zn vss rppd w=1u l=120u
xcc2 zn outp cap_cmim w=10.3u l=10.3u

* sense capacitors
xcsp cmc outp cap_cmim w=8.2u l=8.2u $ 100 fF, kept small because both load the outputs
xcsn cmc outn cap_cmim w=8.2u l=8.2u

* refresh capacitors, emptied at vcm in phase 1 and put across the sense pair in phase 2
xcrp bot tp cap_cmim w=14.15u l=14.15u $ 300 fF, removes three quarters of a sense error every cycle
xcrn bot tn cap_cmim w=14.15u l=14.15u
xsop outp p2 tp vss sg13_lv_nmos w=0.5u l=0.13u
xsopb outp p2b tp vdd sg13_lv_pmos w=1u l=0.13u $ outputs swing above the NMOS reach at ss_cold
xson outn p2 tn vss sg13_lv_nmos w=0.5u l=0.13u
xsonb outn p2b tn vdd sg13_lv_pmos w=1u l=0.13u
xsbc bot p2 cmc vss sg13_lv_nmos w=0.15u l=0.13u $ minimum size, its charge lands on the sense node
xsbd cmc p2b cmc vss sg13_lv_nmos w=0.15u l=0.13u $ dummy, takes the switch's charge back off the sense node
xsep tp p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsen tn p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsbv bot p1 vcm vss sg13_lv_nmos w=0.15u l=0.13u

* preset to vss in power-down
xkop outp enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xkon outn enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xkc cmc enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xkm mid enab vss vss sg13_lv_nmos w=0.3u l=0.13u $ first-stage nodes, through the resistors
xkb bot enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xktp tp enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xktn tn enab vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ota2
