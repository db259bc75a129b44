* Transmission gate
.subckt tgate a b on onb vdd vss wn=4u wp=8u l=0.3u
xn a on b vss sg13_lv_nmos w={wn} l={l} $ 0.3u halves the mid-rail dead zone of 0.13u at ss_cold
xp a onb b vdd sg13_lv_pmos w={wp} l={l} $ twice wn, carries the upper taps
.ends
