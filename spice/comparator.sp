* StrongARM comparator with offset trim
.subckt comparator inp inn refp refn clk clkb trim0 trim1 trim2 trim3 out outb vdd vss

* Steer the tail current: the left branch takes refp and inn, the right inp and refn
xmt tail clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm1 dl refp tail vdd sg13_lv_pmos w=4u l=0.4u $ PMOS stays strong at the 0.21 V taps
xm2 dl inn tail vdd sg13_lv_pmos w=4u l=0.4u
xm3 dr inp tail vdd sg13_lv_pmos w=4u l=0.4u
xm4 dr refn tail vdd sg13_lv_pmos w=4u l=0.4u

* Load the tail node, which floats in reset.
* Bare, it stopped ngspice with "timestep too small" before the first clock edge.
xct tail vss cap_cmim w=1.5u l=1.5u

* Integrate on the branch nodes
xcl dl vss cap_cmim w=3.5u l=3.5u $ sets the trim unit's share and slows the integration
xcr dr vss cap_cmim w=3.5u l=3.5u

* Regenerate: the side with more current pulls its output high
xm5 ol or dl vdd sg13_lv_pmos w=2u l=0.26u $ area for matching
xm6 or ol dr vdd sg13_lv_pmos w=2u l=0.26u
xm7 ol or vss vss sg13_lv_nmos w=1u l=0.26u
xm8 or ol vss vss sg13_lv_nmos w=1u l=0.26u

* Release the reset about 1 ns after the tail turns on.
* The tail edge kicks the gates through unequal source impedances, so the branches must not integrate until the kick has gone.
xrd clkb rst vss rhigh w=0.5u l=40u
xm9 ol rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xm10 or rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xm11 dl rst vss vss sg13_lv_nmos w=1u l=0.5u $ area: the slow release makes their mismatch an offset
xm12 dr rst vss vss sg13_lv_nmos w=1u l=0.5u

* Hold the decision for the cycle, out high when inp - inn > refp - refn
xs1 outb ol vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2 out or vss vss sg13_lv_nmos w=0.5u l=0.13u
xs3 out outb vss vss sg13_lv_nmos w=0.3u l=0.13u
xs4 outb out vss vss sg13_lv_nmos w=0.3u l=0.13u
xs5 out outb vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ weak, so the set device wins
xs6 outb out vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* Trim the left branch load: a MOS capacitor is inverted while its bit is high
xt0 dl trim0 dl vss sg13_lv_nmos w=0.36u l=0.6u $ long, so it stays inverted over the integration at ss_cold
xt1 dl trim1 dl vss sg13_lv_nmos w=0.72u l=0.6u
xt2 dl trim2 dl vss sg13_lv_nmos w=1.44u l=0.6u
xt3 dl trim3 dl vss sg13_lv_nmos w=2.88u l=0.6u

* Balance code 8 on the right branch: eight units of gate, all four trim devices' width of edge
xtb dr vdd dr vss sg13_lv_nmos w=5.4u l=0.32u
.ends comparator
