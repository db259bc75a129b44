* Injection network
.subckt injection v2p v2n injp injn vcm vgp vgn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ pa pab rstb vddg vdd vss
* Direct path: sample V2, then its Y/2 level into the virtual ground
xdsp v2p p1 adp vss sg13_lv_nmos w=2u l=0.5u $ L = 0.5 um conducts up to 0.6 V at ss_cold
xdsn v2n p1 adn vss sg13_lv_nmos w=2u l=0.5u
xdlp adp p2 injp vss sg13_lv_nmos w=2u l=0.5u
xdln adn p2 injn vss sg13_lv_nmos w=2u l=0.5u
xdgp gdp p1e vcm vss sg13_lv_nmos w=1u l=0.3u $ top plates stay near the 0.4 V common mode
xdgn gdn p1e vcm vss sg13_lv_nmos w=1u l=0.3u
xdvp gdp p2e vgp vss sg13_lv_nmos w=1u l=0.3u
xdvn gdn p2e vgn vss sg13_lv_nmos w=1u l=0.3u
xcdp1 gdp adp cap_cmim w=10.33u l=10.33u $ 4Cu adds e[n] at unity gain
xcdp2 gdp adp cap_cmim w=10.33u l=10.33u
xcdn1 gdn adn cap_cmim w=10.33u l=10.33u
xcdn2 gdn adn cap_cmim w=10.33u l=10.33u

* Decode capacitor A's phases from the always-on supply
* The park switch opens when the toggle moves, before the tap switch closes, and closes when phase 2 closes, after the sampling switch has opened.
xsan1 sa p1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xsan2 sa pab vss vss sg13_lv_nmos w=0.5u l=0.13u
xsap1 sa p1b sax vdd sg13_lv_pmos w=1u l=0.13u
xsap2 sax pab vdd vdd sg13_lv_pmos w=1u l=0.13u
xean1 ea pa eax vss sg13_lv_nmos w=0.5u l=0.13u
xean2 eax rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xeap1 ea pa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xeap2 ea rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtan1 ta p1eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtan2 ta ea vss vss sg13_lv_nmos w=0.5u l=0.13u
xtap1 ta p1eb tax vdd sg13_lv_pmos w=1u l=0.13u
xtap2 tax ea vdd vdd sg13_lv_pmos w=1u l=0.13u
xkan1 ka pa kax vss sg13_lv_nmos w=0.75u l=0.13u
xkan2 kax p2b kay vss sg13_lv_nmos w=0.75u l=0.13u
xkan3 kay rstb vss vss sg13_lv_nmos w=0.75u l=0.13u
xkap1 ka pa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkap2 ka p2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkap3 ka rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdan1 da p2eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdan2 da pa vss vss sg13_lv_nmos w=0.5u l=0.13u
xdap1 da p2eb dax vdd sg13_lv_pmos w=1u l=0.13u
xdap2 dax pa vdd vdd sg13_lv_pmos w=1u l=0.13u

* Capacitor A: sample V2 and its own Y/2 tap, park the tap plate, dump the signal plate a cycle later
xasp v2p sa sap vss sg13_lv_nmos w=2u l=0.5u
xatp injp ta tap vss sg13_lv_nmos w=2u l=0.5u
xakp vcm ka tap vss sg13_lv_nmos w=1u l=0.3u $ parked tap plate holds the floating plate within e of the common mode
xadp sap da vgp vss sg13_lv_nmos w=1u l=0.3u $ plates crossed: the signal plate goes to the virtual ground, -e[n-1]
xcap1 sap tap cap_cmim w=10.33u l=10.33u $ 4Cu stores C e[n] between V2 and its Y/2 tap
xcap2 sap tap cap_cmim w=10.33u l=10.33u
xasn v2n sa san vss sg13_lv_nmos w=2u l=0.5u
xatn injn ta tan vss sg13_lv_nmos w=2u l=0.5u
xakn vcm ka tan vss sg13_lv_nmos w=1u l=0.3u
xadn san da vgn vss sg13_lv_nmos w=1u l=0.3u
xcan1 san tan cap_cmim w=10.33u l=10.33u
xcan2 san tan cap_cmim w=10.33u l=10.33u

* Decode capacitor B's phases from the always-on supply
xsbn1 sb p1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xsbn2 sb pa vss vss sg13_lv_nmos w=0.5u l=0.13u
xsbp1 sb p1b sbx vdd sg13_lv_pmos w=1u l=0.13u
xsbp2 sbx pa vdd vdd sg13_lv_pmos w=1u l=0.13u
xebn1 eb pab ebx vss sg13_lv_nmos w=0.5u l=0.13u
xebn2 ebx rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xebp1 eb pab vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xebp2 eb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtbn1 tb p1eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtbn2 tb eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtbp1 tb p1eb tbx vdd sg13_lv_pmos w=1u l=0.13u
xtbp2 tbx eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xkbn1 kb pab kbx vss sg13_lv_nmos w=0.75u l=0.13u
xkbn2 kbx p2b kby vss sg13_lv_nmos w=0.75u l=0.13u
xkbn3 kby rstb vss vss sg13_lv_nmos w=0.75u l=0.13u
xkbp1 kb pab vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkbp2 kb p2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkbp3 kb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdbn1 db p2eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdbn2 db pab vss vss sg13_lv_nmos w=0.5u l=0.13u
xdbp1 db p2eb dbx vdd sg13_lv_pmos w=1u l=0.13u
xdbp2 dbx pab vdd vdd sg13_lv_pmos w=1u l=0.13u

* Capacitor B: sample V2 and its own Y/2 tap, park the tap plate, dump the signal plate a cycle later
xbsp v2p sb sbp vss sg13_lv_nmos w=2u l=0.5u
xbtp injp tb tbp vss sg13_lv_nmos w=2u l=0.5u
xbkp vcm kb tbp vss sg13_lv_nmos w=1u l=0.3u
xbdp sbp db vgp vss sg13_lv_nmos w=1u l=0.3u
xcbp1 sbp tbp cap_cmim w=10.33u l=10.33u
xcbp2 sbp tbp cap_cmim w=10.33u l=10.33u
xbsn v2n sb sbn vss sg13_lv_nmos w=2u l=0.5u
xbtn injn tb tbn vss sg13_lv_nmos w=2u l=0.5u
xbkn vcm kb tbn vss sg13_lv_nmos w=1u l=0.3u
xbdn sbn db vgn vss sg13_lv_nmos w=1u l=0.3u
xcbn1 sbn tbn cap_cmim w=10.33u l=10.33u
xcbn2 sbn tbn cap_cmim w=10.33u l=10.33u

* Tie the floating plates to the common mode while the gated supply is down
xodp adp vddg vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xodn adn vddg vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xogp gdp vddg vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xogn gdn vddg vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xoap sap vddg vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xoan san vddg vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xobp sbp vddg vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xobn sbn vddg vcm vdd sg13_lv_pmos w=0.3u l=0.13u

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
