* Complex-gate output: Y = !(A & B) from a two-high NMOS stack of width {wn} a device.
.SUBCKT nand
+ A B Y VDD VSS
xmn0
+ Y A k VSS
+ sg13_lv_nmos
+ w='{wn}' l='130n' ng='1' m='1'
xmn1
+ k B VSS VSS
+ sg13_lv_nmos
+ w='{wn}' l='130n' ng='1' m='1'
xmp2
+ Y A VDD VDD
+ sg13_lv_pmos
+ w='1120n' l='130n' ng='1' m='1'
xmp3
+ Y B VDD VDD
+ sg13_lv_pmos
+ w='1120n' l='130n' ng='1' m='1'
.ENDS
