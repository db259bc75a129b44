* constant-gm bias
.subckt bias ib1 ib2 ena enab vdd vss

* supply switch
* Every core node rests at VSS in power-down, so this header is the only device
* that sees the supply, and the released core starts from vbp low by itself.
xmh vddc enab vdd vdd sg13_lv_pmos w=4u l=0.5u

* core mirror
xm3 vbn vbp vddc vddc sg13_lv_pmos w=4u l=2u
xm4 vbp vbp vddc vddc sg13_lv_pmos w=4u l=2u
xm1 vbn vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 $ wide, near weak inversion, so I = n Vt ln(K) / R
xm2 vbp vbn vsr vss sg13_lv_nmos w=160u l=2u ng=16 $ K = 8
xr vsr vss vss rppd w=0.5u l=60u $ about 31 kOhm for 2.5 uA

* start-up after a supply ramp with enable high
xms2 kick enab vddc vddc sg13_lv_pmos w=0.5u l=10u $ weak pull-up, a fraction of the sink current
xms3 kick vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 $ copy of the core current pulls kick low once running
xms1 vbp kick vss vss sg13_lv_nmos w=1u l=0.13u $ pulls vbp down from the zero state

* output sinks on their own switched foot
* The OTAs pull these drains to the supply in power-down, so the foot switch stacks
* their leakage, and it keeps the OTAs' kicks out of the core.
xm5 ib1 vbn vso vss sg13_lv_nmos w=20u l=2u ng=2 $ 2.5 uA for the first OTA
xm6 ib2 vbn vso vss sg13_lv_nmos w=20u l=2u ng=2 $ 2.5 uA for the second OTA
xmso vso ena vss vss sg13_lv_nmos w=4u l=0.13u

* filter the bias lines
xcfn vbn vss cap_cmim w=18u l=18u $ 0.5 pF keeps the OTAs' kicks off the core
xcfp vbp vdd cap_cmim w=18u l=18u

* hold both gate lines at VSS in power-down
xmcp vbp enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xmcn vbn enab vss vss sg13_lv_nmos w=0.3u l=0.13u
xmck kick enab vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bias
