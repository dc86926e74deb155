* amble_fa_1, X rising with Y and CI low, one point of the typical table
* run from a folder holding the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/amble_fa_1.spice
.temp 27

* SUPPLIES
vdd vdd 0 1.2
vss vss 0 0

* DRIVER (straight ramp, 329.4 ps from 20% to 80%, so 549 ps from 0 to 100%)
vx x 0 pwl(0 0 100p 0 649p 1.2)

* CELL AND LOAD (64.8 fF)
xfa x vss vss s co vdd vss amble_fa_1
cs s 0 64.8f

.tran 1p 4n 0 1p
.control
run
meas tran s_rise_delay trig v(x) val=0.6 rise=1 targ v(s) val=0.6 rise=1
meas tran s_rise_slew trig v(s) val=0.24 rise=1 targ v(s) val=0.96 rise=1
.endc
.end
