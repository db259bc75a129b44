# Leakage of the kit's lv devices

The power-down budget rests on these figures, so they were measured before the power-down design. The bench `benches/leakage.sp` takes each current from a transient (a failed operating point in ngspice silently becomes a transient one), with the input low and high for the inverter. The figures below are from `signoff sim` runs of that bench on the schematic at the three corners.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sg13g2_inv_1, mean of input low and high (nA) | 0.043 | 0.0016 | 5.86 |
| sg13g2_dfrbp_1 (nA) | 0.52 | 0.021 | 42.3 |
| lv NMOS 10 um / 10 um, Vgs = 0, Vds = VDD (nA) | 2.87 | 0.10 | 81.8 |
| lv NMOS, minimum length, per um of width (nA) | 0.063 | 0.0002 | 7.22 |
| lv PMOS, minimum length, per um of width (nA) | 0.035 | 0.0002 | 6.39 |

At ff_hot the inverter input-high state leaks 8.95 nA and the input-low state 2.77 nA. The long-channel NMOS leaks 8.2 nA per um, about as much as a minimum-length one, because its threshold is lower. A flip-flop leaks as much as seven inverters, so the power-down design keeps flip-flops and wide devices behind the header or in series with a minimum-length switch, and leaves only the EN buffers, the synchroniser, the clock gate and the reset gates on the always-on supply.
