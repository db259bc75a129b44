* Injection network
.subckt injection v2p v2n injp injn vcm vgp vgn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ pa pab rstb vddg vdd vss

* Direct path: sample V2, then its Y/2 level into the virtual ground
xdsp v2p adp p1 p1b vdd vss tgate
xdsn v2n adn p1 p1b vdd vss tgate
xdlp adp injp p2 p2b vdd vss tgate
xdln adn injn p2 p2b vdd vss tgate
xdgp gdp vcm p1e p1eb vdd vss tgate
xdgn gdn vcm p1e p1eb vdd vss tgate
xdvp gdp vgp p2e p2eb vdd vss tgate
xdvn gdn vgn p2e p2eb vdd vss tgate
xcdp1 gdp adp cap_cmim w=10.33u l=10.33u $ 4Cu adds e[n] at unity gain
xcdp2 gdp adp cap_cmim w=10.33u l=10.33u
xcdn1 gdn adn cap_cmim w=10.33u l=10.33u
xcdn2 gdn adn cap_cmim w=10.33u l=10.33u

* Decode capacitor A's phases
xnsa sab p1 pa vddg vss sg13g2_nand2_1 $ samples V2 on its signal plate
xisa sa sab vddg vss sg13g2_inv_1
xnta tab p1e pa rstb vddg vss sg13g2_nand3_1 $ and the Y/2 tap on its tap plate, opened first
xita ta tab vddg vss sg13g2_inv_1
xnka ka p1 pa rstb vddg vss sg13g2_nand3_1 $ parks the tap plate on t18 once the signal plate floats
xika kab ka vddg vss sg13g2_inv_1
xnda dab p2e pab vddg vss sg13g2_nand2_1 $ dumps the signal plate one cycle later
xida da dab vddg vss sg13g2_inv_1
xasp v2p sap sa sab vdd vss tgate
xavp sap vgp da dab vdd vss tgate $ plates crossed: the signal plate goes to the virtual ground, -e[n-1]
xatp injp tap ta tab vdd vss tgate
xakp vcm tap ka kab vdd vss tgate $ parked tap plate holds the floating plate within e of the common mode
xcap1 sap tap cap_cmim w=10.33u l=10.33u $ 4Cu stores C e[n] between V2 and its Y/2 tap
xcap2 sap tap cap_cmim w=10.33u l=10.33u
xasn v2n san sa sab vdd vss tgate
xavn san vgn da dab vdd vss tgate $ plates crossed: the signal plate goes to the virtual ground, -e[n-1]
xatn injn tan ta tab vdd vss tgate
xakn vcm tan ka kab vdd vss tgate $ parked tap plate holds the floating plate within e of the common mode
xcan1 san tan cap_cmim w=10.33u l=10.33u
xcan2 san tan cap_cmim w=10.33u l=10.33u

* Decode capacitor B's phases
xnsb sbb p1 pab vddg vss sg13g2_nand2_1 $ samples V2 on its signal plate
xisb sb sbb vddg vss sg13g2_inv_1
xntb tbb p1e pab rstb vddg vss sg13g2_nand3_1 $ and the Y/2 tap on its tap plate, opened first
xitb tb tbb vddg vss sg13g2_inv_1
xnkb kb p1 pab rstb vddg vss sg13g2_nand3_1 $ parks the tap plate on t18 once the signal plate floats
xikb kbb kb vddg vss sg13g2_inv_1
xndb dbb p2e pa vddg vss sg13g2_nand2_1 $ dumps the signal plate one cycle later
xidb db dbb vddg vss sg13g2_inv_1
xbsp v2p sbp sb sbb vdd vss tgate
xbvp sbp vgp db dbb vdd vss tgate $ plates crossed: the signal plate goes to the virtual ground, -e[n-1]
xbtp injp tbp tb tbb vdd vss tgate
xbkp vcm tbp kb kbb vdd vss tgate $ parked tap plate holds the floating plate within e of the common mode
xcbp1 sbp tbp cap_cmim w=10.33u l=10.33u $ 4Cu stores C e[n] between V2 and its Y/2 tap
xcbp2 sbp tbp cap_cmim w=10.33u l=10.33u
xbsn v2n sbn sb sbb vdd vss tgate
xbvn sbn vgn db dbb vdd vss tgate $ plates crossed: the signal plate goes to the virtual ground, -e[n-1]
xbtn injn tbn tb tbb vdd vss tgate
xbkn vcm tbn kb kbb vdd vss tgate $ parked tap plate holds the floating plate within e of the common mode
xcbn1 sbn tbn cap_cmim w=10.33u l=10.33u
xcbn2 sbn tbn cap_cmim w=10.33u l=10.33u

* Add estimated wire loads
xwdp adp vss cparasitic c=5f
xwdn adn vss cparasitic c=5f
xwgdp gdp vss cparasitic c=5f
xwgdn gdn vss cparasitic c=5f
xwsap sap vss cparasitic c=5f $ floating plate: its charge is the stored error
xwsan san vss cparasitic c=5f
xwtap tap vss cparasitic c=5f
xwtan tan vss cparasitic c=5f
xwsbp sbp vss cparasitic c=5f
xwsbn sbn vss cparasitic c=5f
xwtbp tbp vss cparasitic c=5f
xwtbn tbn vss cparasitic c=5f
.ends injection
