* Cross-check of the compare bench's leakage: amble_ha_1 at 27 C with both inputs held low and then
* high from the kit's sg13g2_buf_1 and each output driving one sg13g2_inv_1 and 2 fF, as in the bench.
* The test fills in the paths of the extracted netlists.
.lib cornerMOSlv.lib mos_tt
.include EXTRACTED_DUT
.include EXTRACTED_BUF
.include EXTRACTED_INV
.temp 27
vdd vdd 0 1.2
vss vss 0 0
vdut dut 0 1.2
vin in 0 0
xbx x in vdd vss sg13g2_buf_1
xby y in vdd vss sg13g2_buf_1
xdut x y s co dut vss amble_ha_1
xls sl s vdd vss sg13g2_inv_1
xlc cl co vdd vss sg13g2_inv_1
cs s 0 2f
cc co 0 2f
.control
op
print i(vdut)
alter vin dc = 1.2
op
print i(vdut)
.endc
.end
