* Planted swing case, a test input and never a cell of the library: an inverter whose output
* passes through a single NMOS pass device (gate at VDD), so that a 1 settles a threshold below VDD.
* Slow corner, 1.08 V, 125 C. Input states 0 1 0 1 0, 2 ns each; the output is the input's inverse.
* Run from a folder holding the kit's .spiceinit.
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0 6n 0 6.02n {vdd} 8n {vdd} 8.02n 0)
xn mid in 0 0 sg13_lv_nmos w=0.74u l=0.13u
xp mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xpass out vdd mid 0 sg13_lv_nmos w=0.74u l=0.13u
xln load out 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlp load out vdd vdd sg13_lv_pmos w=1.12u l=0.13u
cout out 0 2f
.tran 10p 10n
.control
run
wrdata swing_samples.txt v(out)
meas tran out_one find v(out) at=5.999n
meas tran out_zero find v(out) at=3.999n
.endc
.end
