* CI of an adder reaches a source
.SUBCKT amble_inxa2_1
+ X Y CI S CO VDD VSS
xmn0
+ c Y CI VSS
+ sg13_lv_nmos
+ w='640n' l='130n' ng='1' m='1'
xmp1
+ S CI VDD VDD
+ sg13_lv_pmos
+ w='1120n' l='130n' ng='1' m='1'
xmn2
+ S X VSS VSS
+ sg13_lv_nmos
+ w='740n' l='130n' ng='1' m='1'
.ENDS
