* Test pins parked for conversion
rrstl rstl 0 1k
rtest test 0 1k
vat atmid 0 0.4
ratp atp atmid 1k
ratn atn atmid 1k
