Phase generator start-up, non-overlap and early lead

* clock through its source impedance
vclk clksrc 0 pulse(0 {vdd} 100.0n 100p 100p 156.15n 312.5n)

* enable rising with the clock high
vsup0 sup0 0 {vdd}
rclk0 clksrc clk0 100
ven0 ensrc0 0 pwl(0 0 492.5n 0 492.6n {vdd})
ren0 ensrc0 en0 100
vrl0 rlsrc0 0 0
rrl0 rlsrc0 rstl0 100
xpg0 clk0 en0 rstl0 p1_0 p1b_0 p2_0 p2b_0 p1e_0 p1eb_0 p2e_0 p2eb_0 pa_0 pab_0 rst_0 rstb_0 clkc_0 ena_0 enab_0 vddg_0 sup0 0 phase_gen
xwp1_0 p1_0 0 cparasitic c=400f
xwp1b_0 p1b_0 0 cparasitic c=400f
xwp2_0 p2_0 0 cparasitic c=400f
xwp2b_0 p2b_0 0 cparasitic c=400f
xwp1e_0 p1e_0 0 cparasitic c=400f
xwp1eb_0 p1eb_0 0 cparasitic c=400f
xwp2e_0 p2e_0 0 cparasitic c=400f
xwp2eb_0 p2eb_0 0 cparasitic c=400f
xwpa_0 pa_0 0 cparasitic c=400f
xwpab_0 pab_0 0 cparasitic c=400f
xwrst_0 rst_0 0 cparasitic c=400f
xwrstb_0 rstb_0 0 cparasitic c=400f
xwclkc_0 clkc_0 0 cparasitic c=300f
xwena_0 ena_0 0 cparasitic c=200f
xwenab_0 enab_0 0 cparasitic c=200f

* enable rising with the clock low
vsup1 sup1 0 {vdd}
rclk1 clksrc clk1 100
ven1 ensrc1 0 pwl(0 0 652.5n 0 652.6n {vdd})
ren1 ensrc1 en1 100
vrl1 rlsrc1 0 0
rrl1 rlsrc1 rstl1 100
xpg1 clk1 en1 rstl1 p1_1 p1b_1 p2_1 p2b_1 p1e_1 p1eb_1 p2e_1 p2eb_1 pa_1 pab_1 rst_1 rstb_1 clkc_1 ena_1 enab_1 vddg_1 sup1 0 phase_gen
xwp1_1 p1_1 0 cparasitic c=400f
xwp1b_1 p1b_1 0 cparasitic c=400f
xwp2_1 p2_1 0 cparasitic c=400f
xwp2b_1 p2b_1 0 cparasitic c=400f
xwp1e_1 p1e_1 0 cparasitic c=400f
xwp1eb_1 p1eb_1 0 cparasitic c=400f
xwp2e_1 p2e_1 0 cparasitic c=400f
xwp2eb_1 p2eb_1 0 cparasitic c=400f
xwpa_1 pa_1 0 cparasitic c=400f
xwpab_1 pab_1 0 cparasitic c=400f
xwrst_1 rst_1 0 cparasitic c=400f
xwrstb_1 rstb_1 0 cparasitic c=400f
xwclkc_1 clkc_1 0 cparasitic c=300f
xwena_1 ena_1 0 cparasitic c=200f
xwenab_1 enab_1 0 cparasitic c=200f

* enable rising with the clock edge
vsup2 sup2 0 {vdd}
rclk2 clksrc clk2 100
ven2 ensrc2 0 pwl(0 0 724.9n 0 725.0n {vdd})
ren2 ensrc2 en2 100
vrl2 rlsrc2 0 0
rrl2 rlsrc2 rstl2 100
xpg2 clk2 en2 rstl2 p1_2 p1b_2 p2_2 p2b_2 p1e_2 p1eb_2 p2e_2 p2eb_2 pa_2 pab_2 rst_2 rstb_2 clkc_2 ena_2 enab_2 vddg_2 sup2 0 phase_gen
xwp1_2 p1_2 0 cparasitic c=400f
xwp1b_2 p1b_2 0 cparasitic c=400f
xwp2_2 p2_2 0 cparasitic c=400f
xwp2b_2 p2b_2 0 cparasitic c=400f
xwp1e_2 p1e_2 0 cparasitic c=400f
xwp1eb_2 p1eb_2 0 cparasitic c=400f
xwp2e_2 p2e_2 0 cparasitic c=400f
xwp2eb_2 p2eb_2 0 cparasitic c=400f
xwpa_2 pa_2 0 cparasitic c=400f
xwpab_2 pab_2 0 cparasitic c=400f
xwrst_2 rst_2 0 cparasitic c=400f
xwrstb_2 rstb_2 0 cparasitic c=400f
xwclkc_2 clkc_2 0 cparasitic c=300f
xwena_2 ena_2 0 cparasitic c=200f
xwenab_2 enab_2 0 cparasitic c=200f

.control
set num_threads=1
save v(clk0) v(sup0) v(p1_0) v(p1b_0) v(p2_0) v(p2b_0) v(p1e_0) v(p2e_0) v(pa_0) v(rst_0) v(clkc_0) i(vsup0) v(p1_1) v(p1b_1) v(p2_1) v(p2b_1) v(p1e_1) v(p2e_1) v(pa_1) v(rst_1) v(clkc_1) i(vsup1) v(p1_2) v(p1b_2) v(p2_2) v(p2b_2) v(p1e_2) v(p2e_2) v(pa_2) v(rst_2) v(clkc_2) i(vsup2) v(vddg_0)
tran 0.5n 3562n
let vh = 0.5*v(sup0)[0]
let period = 312.5n
let fails = 0
let nonoverlap = 1
let early_lead = 1
let early_max = 0
let release = 0
let release_min = 1
let clocks = 0
let clocks_min = 100

* run 0, enable with the clock high
let ten0 = 492.5n
meas tran trel0 when v(rst_0)=$&vh fall=1 td=492.5n
let rel0 = trel0 - ten0
let n0 = floor((trel0 - 100.0n)/period) - floor((ten0 - 100.0n)/period)
let tq0 = trel0 - 2n
meas tran rstmin0 min v(rst_0) from=20n to=$&tq0
if rstmin0 < 1.6*vh
  echo "error: rst dropped before release in run 0"
  let fails = fails + 1
end
meas tran tck0 when v(clkc_0)=$&vh rise=1
if tck0 < trel0
  echo "error: clkc pulsed before release in run 0"
  let fails = fails + 1
end
let tx0 = trel0 + 20n
meas tran no0_0 trig v(p1_0) val=$&vh fall=1 td=$&tx0 targ v(p2_0) val=$&vh rise=1 td=$&tx0
let nonoverlap = min(nonoverlap, no0_0)
meas tran no0_1 trig v(p1_0) val=$&vh fall=1 td=$&tx0 targ v(p2b_0) val=$&vh fall=1 td=$&tx0
let nonoverlap = min(nonoverlap, no0_1)
meas tran no0_2 trig v(p1b_0) val=$&vh rise=1 td=$&tx0 targ v(p2_0) val=$&vh rise=1 td=$&tx0
let nonoverlap = min(nonoverlap, no0_2)
meas tran no0_3 trig v(p1b_0) val=$&vh rise=1 td=$&tx0 targ v(p2b_0) val=$&vh fall=1 td=$&tx0
let nonoverlap = min(nonoverlap, no0_3)
meas tran no0_4 trig v(p2_0) val=$&vh fall=1 td=$&tx0 targ v(p1_0) val=$&vh rise=1 td=$&tx0
let nonoverlap = min(nonoverlap, no0_4)
meas tran no0_5 trig v(p2_0) val=$&vh fall=1 td=$&tx0 targ v(p1b_0) val=$&vh fall=1 td=$&tx0
let nonoverlap = min(nonoverlap, no0_5)
meas tran no0_6 trig v(p2b_0) val=$&vh rise=1 td=$&tx0 targ v(p1_0) val=$&vh rise=1 td=$&tx0
let nonoverlap = min(nonoverlap, no0_6)
meas tran no0_7 trig v(p2b_0) val=$&vh rise=1 td=$&tx0 targ v(p1b_0) val=$&vh fall=1 td=$&tx0
let nonoverlap = min(nonoverlap, no0_7)
meas tran el0_1 trig v(p1e_0) val=$&vh fall=1 td=$&tx0 targ v(p1_0) val=$&vh fall=1 td=$&tx0
meas tran er0_1 trig v(p1e_0) val=$&vh rise=1 td=$&tx0 targ v(p1_0) val=$&vh rise=1 td=$&tx0
let early_lead = min(early_lead, el0_1)
let early_max = max(early_max, abs(er0_1))
meas tran el0_2 trig v(p2e_0) val=$&vh fall=1 td=$&tx0 targ v(p2_0) val=$&vh fall=1 td=$&tx0
meas tran er0_2 trig v(p2e_0) val=$&vh rise=1 td=$&tx0 targ v(p2_0) val=$&vh rise=1 td=$&tx0
let early_lead = min(early_lead, el0_2)
let early_max = max(early_max, abs(er0_2))
meas tran tpa0 when v(pa_0)=$&vh cross=1 td=$&tx0
meas tran tp1r0 when v(p1_0)=$&vh rise=1 td=$&tx0
if tp1r0 < tpa0
  echo "error: pa toggled after p1 rose in run 0"
  let fails = fails + 1
end
let release = max(release, rel0)
let release_min = min(release_min, rel0)
let clocks = max(clocks, n0)
let clocks_min = min(clocks_min, n0)

* run 1, enable with the clock low
let ten1 = 652.5n
meas tran trel1 when v(rst_1)=$&vh fall=1 td=652.5n
let rel1 = trel1 - ten1
let n1 = floor((trel1 - 100.0n)/period) - floor((ten1 - 100.0n)/period)
let tq1 = trel1 - 2n
meas tran rstmin1 min v(rst_1) from=20n to=$&tq1
if rstmin1 < 1.6*vh
  echo "error: rst dropped before release in run 1"
  let fails = fails + 1
end
meas tran tck1 when v(clkc_1)=$&vh rise=1
if tck1 < trel1
  echo "error: clkc pulsed before release in run 1"
  let fails = fails + 1
end
let tx1 = trel1 + 20n
meas tran no1_0 trig v(p1_1) val=$&vh fall=1 td=$&tx1 targ v(p2_1) val=$&vh rise=1 td=$&tx1
let nonoverlap = min(nonoverlap, no1_0)
meas tran no1_1 trig v(p1_1) val=$&vh fall=1 td=$&tx1 targ v(p2b_1) val=$&vh fall=1 td=$&tx1
let nonoverlap = min(nonoverlap, no1_1)
meas tran no1_2 trig v(p1b_1) val=$&vh rise=1 td=$&tx1 targ v(p2_1) val=$&vh rise=1 td=$&tx1
let nonoverlap = min(nonoverlap, no1_2)
meas tran no1_3 trig v(p1b_1) val=$&vh rise=1 td=$&tx1 targ v(p2b_1) val=$&vh fall=1 td=$&tx1
let nonoverlap = min(nonoverlap, no1_3)
meas tran no1_4 trig v(p2_1) val=$&vh fall=1 td=$&tx1 targ v(p1_1) val=$&vh rise=1 td=$&tx1
let nonoverlap = min(nonoverlap, no1_4)
meas tran no1_5 trig v(p2_1) val=$&vh fall=1 td=$&tx1 targ v(p1b_1) val=$&vh fall=1 td=$&tx1
let nonoverlap = min(nonoverlap, no1_5)
meas tran no1_6 trig v(p2b_1) val=$&vh rise=1 td=$&tx1 targ v(p1_1) val=$&vh rise=1 td=$&tx1
let nonoverlap = min(nonoverlap, no1_6)
meas tran no1_7 trig v(p2b_1) val=$&vh rise=1 td=$&tx1 targ v(p1b_1) val=$&vh fall=1 td=$&tx1
let nonoverlap = min(nonoverlap, no1_7)
meas tran el1_1 trig v(p1e_1) val=$&vh fall=1 td=$&tx1 targ v(p1_1) val=$&vh fall=1 td=$&tx1
meas tran er1_1 trig v(p1e_1) val=$&vh rise=1 td=$&tx1 targ v(p1_1) val=$&vh rise=1 td=$&tx1
let early_lead = min(early_lead, el1_1)
let early_max = max(early_max, abs(er1_1))
meas tran el1_2 trig v(p2e_1) val=$&vh fall=1 td=$&tx1 targ v(p2_1) val=$&vh fall=1 td=$&tx1
meas tran er1_2 trig v(p2e_1) val=$&vh rise=1 td=$&tx1 targ v(p2_1) val=$&vh rise=1 td=$&tx1
let early_lead = min(early_lead, el1_2)
let early_max = max(early_max, abs(er1_2))
meas tran tpa1 when v(pa_1)=$&vh cross=1 td=$&tx1
meas tran tp1r1 when v(p1_1)=$&vh rise=1 td=$&tx1
if tp1r1 < tpa1
  echo "error: pa toggled after p1 rose in run 1"
  let fails = fails + 1
end
let release = max(release, rel1)
let release_min = min(release_min, rel1)
let clocks = max(clocks, n1)
let clocks_min = min(clocks_min, n1)

* run 2, enable with the clock edge
let ten2 = 724.9n
meas tran trel2 when v(rst_2)=$&vh fall=1 td=724.9n
let rel2 = trel2 - ten2
let n2 = floor((trel2 - 100.0n)/period) - floor((ten2 - 100.0n)/period)
let tq2 = trel2 - 2n
meas tran rstmin2 min v(rst_2) from=20n to=$&tq2
if rstmin2 < 1.6*vh
  echo "error: rst dropped before release in run 2"
  let fails = fails + 1
end
meas tran tck2 when v(clkc_2)=$&vh rise=1
if tck2 < trel2
  echo "error: clkc pulsed before release in run 2"
  let fails = fails + 1
end
let tx2 = trel2 + 20n
meas tran no2_0 trig v(p1_2) val=$&vh fall=1 td=$&tx2 targ v(p2_2) val=$&vh rise=1 td=$&tx2
let nonoverlap = min(nonoverlap, no2_0)
meas tran no2_1 trig v(p1_2) val=$&vh fall=1 td=$&tx2 targ v(p2b_2) val=$&vh fall=1 td=$&tx2
let nonoverlap = min(nonoverlap, no2_1)
meas tran no2_2 trig v(p1b_2) val=$&vh rise=1 td=$&tx2 targ v(p2_2) val=$&vh rise=1 td=$&tx2
let nonoverlap = min(nonoverlap, no2_2)
meas tran no2_3 trig v(p1b_2) val=$&vh rise=1 td=$&tx2 targ v(p2b_2) val=$&vh fall=1 td=$&tx2
let nonoverlap = min(nonoverlap, no2_3)
meas tran no2_4 trig v(p2_2) val=$&vh fall=1 td=$&tx2 targ v(p1_2) val=$&vh rise=1 td=$&tx2
let nonoverlap = min(nonoverlap, no2_4)
meas tran no2_5 trig v(p2_2) val=$&vh fall=1 td=$&tx2 targ v(p1b_2) val=$&vh fall=1 td=$&tx2
let nonoverlap = min(nonoverlap, no2_5)
meas tran no2_6 trig v(p2b_2) val=$&vh rise=1 td=$&tx2 targ v(p1_2) val=$&vh rise=1 td=$&tx2
let nonoverlap = min(nonoverlap, no2_6)
meas tran no2_7 trig v(p2b_2) val=$&vh rise=1 td=$&tx2 targ v(p1b_2) val=$&vh fall=1 td=$&tx2
let nonoverlap = min(nonoverlap, no2_7)
meas tran el2_1 trig v(p1e_2) val=$&vh fall=1 td=$&tx2 targ v(p1_2) val=$&vh fall=1 td=$&tx2
meas tran er2_1 trig v(p1e_2) val=$&vh rise=1 td=$&tx2 targ v(p1_2) val=$&vh rise=1 td=$&tx2
let early_lead = min(early_lead, el2_1)
let early_max = max(early_max, abs(er2_1))
meas tran el2_2 trig v(p2e_2) val=$&vh fall=1 td=$&tx2 targ v(p2_2) val=$&vh fall=1 td=$&tx2
meas tran er2_2 trig v(p2e_2) val=$&vh rise=1 td=$&tx2 targ v(p2_2) val=$&vh rise=1 td=$&tx2
let early_lead = min(early_lead, el2_2)
let early_max = max(early_max, abs(er2_2))
meas tran tpa2 when v(pa_2)=$&vh cross=1 td=$&tx2
meas tran tp1r2 when v(p1_2)=$&vh rise=1 td=$&tx2
if tp1r2 < tpa2
  echo "error: pa toggled after p1 rose in run 2"
  let fails = fails + 1
end
let release = max(release, rel2)
let release_min = min(release_min, rel2)
let clocks = max(clocks, n2)
let clocks_min = min(clocks_min, n2)

* edges against the clock pin, run 0, one cycle after release
let tc = tx0 + period/2
meas tran cf when v(clk0)=$&vh fall=1 td=$&tx0
meas tran cr when v(clk0)=$&vh rise=1 td=$&tx0
let tn = cr + 1n
meas tran cf2 when v(clk0)=$&vh fall=1 td=$&tn
meas tran t_p1_fall when v(p1_0)=$&vh fall=1 td=$&cf
let d_p1_fall = (t_p1_fall - cf)*1e9
echo "p1_fall_after_clk_ns = $&d_p1_fall"
meas tran t_p1e_fall when v(p1e_0)=$&vh fall=1 td=$&cf
let d_p1e_fall = (t_p1e_fall - cf)*1e9
echo "p1e_fall_after_clk_ns = $&d_p1e_fall"
meas tran t_p2_rise when v(p2_0)=$&vh rise=1 td=$&cf
let d_p2_rise = (t_p2_rise - cf)*1e9
echo "p2_rise_after_clk_ns = $&d_p2_rise"
meas tran t_p2_fall when v(p2_0)=$&vh fall=1 td=$&cr
let d_p2_fall = (t_p2_fall - cr)*1e9
echo "p2_fall_after_clk_ns = $&d_p2_fall"
meas tran t_p2e_fall when v(p2e_0)=$&vh fall=1 td=$&cr
let d_p2e_fall = (t_p2e_fall - cr)*1e9
echo "p2e_fall_after_clk_ns = $&d_p2e_fall"
meas tran t_p1_rise when v(p1_0)=$&vh rise=1 td=$&cr
let d_p1_rise = (t_p1_rise - cr)*1e9
echo "p1_rise_after_clk_ns = $&d_p1_rise"
meas tran t_pa_cross when v(pa_0)=$&vh cross=1 td=$&cr
let d_pa_cross = (t_pa_cross - cr)*1e9
echo "pa_cross_after_clk_ns = $&d_pa_cross"
meas tran t_clkc_rise when v(clkc_0)=$&vh rise=1 td=$&cr
let d_clkc_rise = (t_clkc_rise - cr)*1e9
echo "clkc_rise_after_clk_ns = $&d_clkc_rise"
meas tran t_clkc_fall when v(clkc_0)=$&vh fall=1 td=$&cf2
let d_clkc_fall = (t_clkc_fall - cf2)*1e9
echo "clkc_fall_after_clk_ns = $&d_clkc_fall"

* supply power running and in power-down, run 0
let tx0b = tx0 + 2*period
meas tran irun avg i(vsup0) from=$&tx0 to=$&tx0b
meas tran vgmin min v(vddg_0) from=$&tx0 to=$&tx0b
meas tran ioff avg i(vsup2) from=300n to=705n
let phase_uw = -irun*v(sup0)[0]*1e6
let off_na = -ioff*1e9
let droop_mv = (v(sup0)[0] - vgmin)*1e3
echo "phase_uw = $&phase_uw"
echo "powerdown_na = $&off_na"
echo "vddg_droop_mv = $&droop_mv"

let nonoverlap_ns = nonoverlap*1e9
let early_lead_ns = early_lead*1e9
let early_rise_skew_ns = early_max*1e9
let release_us = release*1e6
let release_min_us = release_min*1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "early_rise_skew_ns = $&early_rise_skew_ns"
echo "release_us = $&release_us"
echo "release_min_us = $&release_min_us"
echo "release_clocks = $&clocks"
echo "release_clocks_min = $&clocks_min"
echo "startup_failures = $&fails"
rusage
.endc
.end
