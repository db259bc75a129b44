* two-stage Miller OTA with SC CMFB, second-integrator sizing
.subckt ota2 inp inn outp outn ibias vcm p1 p1b p2 p2b ena enab vref vdd vss

* bias mirror
xmb ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u $ mirror master for the bias current
xmbo ibias ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpo cmp ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* input pair
xmt tail ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ four times the bias current, fingers as wide as the error tail
xm1 n1p inn tail tail sg13_lv_pmos w=12u l=2u ng=2 $ weak inversion for gm, long for gain
xm2 n1n inp tail tail sg13_lv_pmos w=12u l=2u ng=2
xm3 n1p mid vss vss sg13_lv_nmos w=2u l=2u $ 2 um fingers as in the output stage
xm4 n1n mid vss vss sg13_lv_nmos w=2u l=2u

* first-stage common mode
* The loads take their gate from the middle of two resistors, so the first stage needs
* no common-mode loop of its own and keeps its current when the input pair is cut off.
xr1 n1p mid vss rhigh w=0.5u l=300u $ about 800 kOhm, sets most of the first-stage gain
xr2 n1n mid vss rhigh w=0.5u l=300u

* output stage
xm6 outn n1p vss vss sg13_lv_nmos w=4u l=2u ng=2 $ twice the first-stage load
xm8 outp n1n vss vss sg13_lv_nmos w=4u l=2u ng=2
xm7 outn cmp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ four times the error diode
xm9 outp cmp vdd vdd sg13_lv_pmos w=16u l=1u ng=2

* anti-latch pull-down
* The sense node follows the outputs, so these turn on when the outputs rise towards
* the supply and cut off the input pair, where the output stage alone cannot pull them back.
xml1 outn cmc vss vss sg13_lv_nmos w=0.5u l=2u $ subthreshold at the operating point
xml2 outp cmc vss vss sg13_lv_nmos w=0.5u l=2u

* common-mode error pair
* Its tail sees the same headroom as the input-pair tail, so both currents track at ss_cold.
xmet etail ibias vdd vdd sg13_lv_pmos w=4u l=1u $ equal to the bias current
xmea vss vcm etail etail sg13_lv_pmos w=4u l=2u $ weak inversion, its gm sets the common-mode accuracy
xmeb cmd cmc etail etail sg13_lv_pmos w=4u l=2u
xmd cmd cmd vss vss sg13_lv_nmos w=2.12u l=2u $ wider than its mirror to centre the common mode
xmn cmp cmd vss vss sg13_lv_nmos w=4u l=2u ng=2
xmp cmp cmp vdd vdd sg13_lv_pmos w=4u l=1u

* Miller compensation
xrz1 n1p zp vss rppd w=1u l=120u $ about 31 kOhm, zero into the left half plane
xcc1 zp outn cap_cmim w=16.4u l=16.4u $ 0.4 pF
xrz2 n1n zn vss rppd w=1u l=120u
xcc2 zn outp cap_cmim w=16.4u l=16.4u

* sense capacitors
xcsp cmc outp cap_cmim w=13u l=13u $ 250 fF, several times the sense node load
xcsn cmc outn cap_cmim w=13u l=13u

* refresh capacitors, emptied at vcm in phase 1 and put across the sense pair in phase 2
* Both plates go to vcm rather than to each other, because a floating pair can sit too high
* for the NMOS switches after a start from the supply.
xcrp bot tp cap_cmim w=18.3u l=18.3u $ 500 fF, removes two thirds of a sense error every cycle
xcrn bot tn cap_cmim w=18.3u l=18.3u
xsop outp p2 tp vss sg13_lv_nmos w=0.5u l=0.13u
xsopb outp p2b tp vdd sg13_lv_pmos w=1u l=0.13u $ outputs swing above the NMOS reach at ss_cold
xson outn p2 tn vss sg13_lv_nmos w=0.5u l=0.13u
xsonb outn p2b tn vdd sg13_lv_pmos w=1u l=0.13u
xsbc bot p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u
xsep tp p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsen tn p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsbv bot p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u

* preset to vss in power-down
xkop outp enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xkon outn enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xkc cmc enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xkb bot enab vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ota2
