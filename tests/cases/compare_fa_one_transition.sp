* Cross-check of the compare bench: amble_fa_1 at 27 C, X rising at 2 ns with Y and CI low, as the
* bench drives and loads it (kit sg13g2_buf_1 in front, sg13g2_inv_1 and 2 fF behind), with the step
* given as STEP. Run from a folder holding the kit's .spiceinit; the test fills in the paths.
.lib cornerMOSlv.lib mos_tt
.include EXTRACTED
.include KITCELLS
.temp 27
.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
vdut dut 0 {vdd}
vdrv drv 0 {vdd}
vxs xs 0 pwl(0 0 2n 0 2.02n {vdd})
xbx x xs drv vss sg13g2_buf_1
xby y vss drv vss sg13g2_buf_1
xbc ci vss drv vss sg13g2_buf_1
xdut x y ci s co dut vss amble_fa_1
xls sl s vdd vss sg13g2_inv_1
xlc cl co vdd vss sg13g2_inv_1
cs s 0 2f
cc co 0 2f
.tran STEP 4n
.control
run
wrdata compare_case.txt v(x) v(s) i(vdut)
meas tran delay trig v(x) val=0.6 rise=1 targ v(s) val=0.6 rise=1
meas tran dutq integ i(vdut) from=2n to=4n
.endc
.end
