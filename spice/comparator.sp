* StrongARM comparator with offset trim
.subckt comparator inp inn refp refn clk clkb trim0 trim1 trim2 trim3 out outb vdd vss

* Steer the tail current: the left branch takes refp and inn, the right inp and refn
xmt tail clkb vdd vdd sg13_lv_pmos w=3u l=0.13u $ on while clk is high
xm1 dl refp tail vdd sg13_lv_pmos w=2u l=0.4u $ PMOS stays strong at the 0.21 V taps; small against kickback
xm2 dl inn tail vdd sg13_lv_pmos w=2u l=0.4u
xm3 dr inp tail vdd sg13_lv_pmos w=2u l=0.4u
xm4 dr refn tail vdd sg13_lv_pmos w=2u l=0.4u

* Regenerate: the side with more current pulls its output high
xm5 ol or dl vdd sg13_lv_pmos w=1u l=0.13u
xm6 or ol dr vdd sg13_lv_pmos w=1u l=0.13u
xm7 ol or vss vss sg13_lv_nmos w=0.5u l=0.13u
xm8 or ol vss vss sg13_lv_nmos w=0.5u l=0.13u

* Reset outputs and branch nodes low while clk is low
xm9 ol clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm10 or clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm11 dl clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm12 dr clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* Hold the decision for the cycle, out high when inp - inn > refp - refn
xsr1 out or outb vdd vss sg13g2_nor2_1
xsr2 outb ol out vdd vss sg13g2_nor2_1

* Trim the right branch load: a MOS capacitor is large while its bit is low
xmt0 trim0 dr trim0 vss sg13_lv_nmos w=0.3u l=0.2u $ one unit, about 5 mV
xmt1 trim1 dr trim1 vss sg13_lv_nmos w=0.6u l=0.2u
xmt2 trim2 dr trim2 vss sg13_lv_nmos w=1.2u l=0.2u
xmt3 trim3 dr trim3 vss sg13_lv_nmos w=2.4u l=0.2u

* Balance code 8 on the left branch
xmf0 vss dl vss vss sg13_lv_nmos w=2.1u l=0.2u $ seven units always large
xmf1 vdd dl vdd vss sg13_lv_nmos w=2.4u l=0.2u $ eight units always small
.ends comparator
