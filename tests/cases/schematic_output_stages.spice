* Output rules: a buffer A -> m -> Y, and a second output Z. The test fills in the Y stage's widths
* and the gate of Z's stage (m keeps every rule, Y breaks the one that no output drives a gate).
.SUBCKT case
+ A Y Z VDD VSS
xmn0
+ m A VSS VSS
+ sg13_lv_nmos
+ w='640n' l='130n' ng='1' m='1'
xmp1
+ m A VDD VDD
+ sg13_lv_pmos
+ w='1000n' l='130n' ng='1' m='1'
xmn2
+ Y m VSS VSS
+ sg13_lv_nmos
+ w='{wn}' l='130n' ng='1' m='1'
xmp3
+ Y m VDD VDD
+ sg13_lv_pmos
+ w='{wp}' l='130n' ng='1' m='1'
xmn4
+ Z {zgate} VSS VSS
+ sg13_lv_nmos
+ w='740n' l='130n' ng='1' m='1'
xmp5
+ Z {zgate} VDD VDD
+ sg13_lv_pmos
+ w='1120n' l='130n' ng='1' m='1'
.ENDS
