* Resistor string with power-down switch
.subckt divider vref ena t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ tmid vss

* Switch the string at its foot, where the gate has the whole supply to drive it.
* A PMOS at the top had only VREF for its gate drive: 1.65 kohm at ss_cold, 35 mV off the top of the string
* and a DAC span 4.4% short, which was the modulator's whole DC gain error. The top level is VREF itself.
* In power-down every tap rises to VREF and no current flows.
xsw t0 ena vss vss sg13_lv_nmos w=20u l=0.13u $ about 30 ohm at every corner: 0.7 mV at ss_cold, 1.5 mV at the 46 uA of ff_hot

* Divide VREF in 36 equal segments of 741 ohm, 30 uA at tt; t0 sits one switch drop above VSS
xr36 vref t35 vss rhigh w=2u l=0.93u $ 741 ohm with its heads
xr35 t35 t34 vss rhigh w=2u l=0.93u
xr34 t34 t33 vss rhigh w=2u l=0.93u
xr33 t33 t32 vss rhigh w=2u l=0.93u
xr32 t32 t31 vss rhigh w=2u l=0.93u
xr31 t31 t30 vss rhigh w=2u l=0.93u
xr30 t30 t29 vss rhigh w=2u l=0.93u
xr29 t29 t28 vss rhigh w=2u l=0.93u
xr28 t28 t27 vss rhigh w=2u l=0.93u
xr27 t27 t26 vss rhigh w=2u l=0.93u
xr26 t26 t25 vss rhigh w=2u l=0.93u
xr25 t25 t24 vss rhigh w=2u l=0.93u
xr24 t24 t23 vss rhigh w=2u l=0.93u
xr23 t23 t22 vss rhigh w=2u l=0.93u
xr22 t22 t21 vss rhigh w=2u l=0.93u
xr21 t21 t20 vss rhigh w=2u l=0.93u
xr20 t20 t19 vss rhigh w=2u l=0.93u
xr19a t19 tmid vss rhigh w=2u l=0.93u $ segment 19 as two pairs of units: tmid = 18.5 d
xr19b t19 tmid vss rhigh w=2u l=0.93u
xr19c tmid t18 vss rhigh w=2u l=0.93u
xr19d tmid t18 vss rhigh w=2u l=0.93u
xr18 t18 t17 vss rhigh w=2u l=0.93u
xr17 t17 t16 vss rhigh w=2u l=0.93u
xr16 t16 t15 vss rhigh w=2u l=0.93u
xr15 t15 t14 vss rhigh w=2u l=0.93u
xr14 t14 t13 vss rhigh w=2u l=0.93u
xr13 t13 t12 vss rhigh w=2u l=0.93u
xr12 t12 t11 vss rhigh w=2u l=0.93u
xr11 t11 t10 vss rhigh w=2u l=0.93u
xr10 t10 t9 vss rhigh w=2u l=0.93u
xr9 t9 t8 vss rhigh w=2u l=0.93u
xr8 t8 t7 vss rhigh w=2u l=0.93u
xr7 t7 t6 vss rhigh w=2u l=0.93u
xr6 t6 t5 vss rhigh w=2u l=0.93u
xr5 t5 t4 vss rhigh w=2u l=0.93u
xr4 t4 t3 vss rhigh w=2u l=0.93u
xr3 t3 t2 vss rhigh w=2u l=0.93u
xr2 t2 t1 vss rhigh w=2u l=0.93u
xr1 t1 t0 vss rhigh w=2u l=0.93u

* Add estimated wire loads on the taps
xw0 t0 vss cparasitic c=10f $ tap line to its switches
xw1 t1 vss cparasitic c=10f
xw2 t2 vss cparasitic c=10f
xw3 t3 vss cparasitic c=10f
xw4 t4 vss cparasitic c=10f
xw5 t5 vss cparasitic c=10f
xw6 t6 vss cparasitic c=10f
xw7 t7 vss cparasitic c=10f
xw8 t8 vss cparasitic c=10f
xw9 t9 vss cparasitic c=10f
xw10 t10 vss cparasitic c=10f
xw11 t11 vss cparasitic c=10f
xw12 t12 vss cparasitic c=10f
xw13 t13 vss cparasitic c=10f
xw14 t14 vss cparasitic c=10f
xw15 t15 vss cparasitic c=10f
xw16 t16 vss cparasitic c=10f
xw17 t17 vss cparasitic c=10f
xw18 t18 vss cparasitic c=10f
xw19 t19 vss cparasitic c=10f
xw20 t20 vss cparasitic c=10f
xw21 t21 vss cparasitic c=10f
xw22 t22 vss cparasitic c=10f
xw23 t23 vss cparasitic c=10f
xw24 t24 vss cparasitic c=10f
xw25 t25 vss cparasitic c=10f
xw26 t26 vss cparasitic c=10f
xw27 t27 vss cparasitic c=10f
xw28 t28 vss cparasitic c=10f
xw29 t29 vss cparasitic c=10f
xw30 t30 vss cparasitic c=10f
xw31 t31 vss cparasitic c=10f
xw32 t32 vss cparasitic c=10f
xw33 t33 vss cparasitic c=10f
xw34 t34 vss cparasitic c=10f
xw35 t35 vss cparasitic c=10f
.ends divider
