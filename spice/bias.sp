* constant-gm bias
.subckt bias ib1 ib2 ena enab vdd vss

* core mirror
xm3 vbn vbp vdd vdd sg13_lv_pmos w=4u l=2u
xm4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u
xm1 vbn vbn vssb vss sg13_lv_nmos w=20u l=2u ng=2 $ wide, near weak inversion, so I = n Vt ln(K) / R
xm2 vbp vbn vsr vss sg13_lv_nmos w=160u l=2u ng=16 $ K = 8
xr vsr vssb vssb rppd w=0.5u l=60u $ about 31 kOhm for 2.5 uA; body on the floating foot, a VSS body stalls ngspice at enable

* start-up
xms2 kick enab vdd vdd sg13_lv_pmos w=0.5u l=10u $ weak pull-up, a fraction of the sink current; a longer, narrower device stalls ngspice
xms3 kick vbn vssb vss sg13_lv_nmos w=20u l=2u ng=2 $ copy of the core current pulls kick low once running
xms1 vbp kick vssb vss sg13_lv_nmos w=1u l=0.13u $ pulls vbp down from the zero state

* Sink the output currents, sources apart from the core so that the OTAs' kicks stay out of it
xm5 ib1 vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 $ 2.5 uA for the first OTA
xm6 ib2 vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 $ 2.5 uA for the second OTA

* Filter the bias lines
xcfn vbn vss cap_cmim w=18u l=18u $ 0.5 pF keeps the OTAs' kicks off the core
xcfp vbp vdd cap_cmim w=18u l=18u

* Power down
xmsw vssb ena vss vss sg13_lv_nmos w=2u l=0.13u $ series switch of every branch
xmcp vbp ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmcn vbn enab vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bias
