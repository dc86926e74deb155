* Complex-gate output: Y = !MAJ(A, B, C) from a mirror stage at the pin. The test fills in the width
* of the stage's first NMOS (wn), its first PMOS (wp) and the rest (w_n, w_p).
.SUBCKT complex
+ A B C Y VDD VSS
xmn0
+ b A VSS VSS
+ sg13_lv_nmos
+ w='{wn}' l='130n' ng='1' m='1'
xmn1
+ Y B b VSS
+ sg13_lv_nmos
+ w='{w_n}' l='130n' ng='1' m='1'
xmn2
+ a C Y VSS
+ sg13_lv_nmos
+ w='{w_n}' l='130n' ng='1' m='1'
xmn3
+ VSS A a VSS
+ sg13_lv_nmos
+ w='{w_n}' l='130n' ng='1' m='1'
xmn4
+ a B VSS VSS
+ sg13_lv_nmos
+ w='{w_n}' l='130n' ng='1' m='1'
xmp5
+ e A VDD VDD
+ sg13_lv_pmos
+ w='{wp}' l='130n' ng='1' m='1'
xmp6
+ Y B e VDD
+ sg13_lv_pmos
+ w='{w_p}' l='130n' ng='1' m='1'
xmp7
+ d C Y VDD
+ sg13_lv_pmos
+ w='{w_p}' l='130n' ng='1' m='1'
xmp8
+ VDD A d VDD
+ sg13_lv_pmos
+ w='{w_p}' l='130n' ng='1' m='1'
xmp9
+ d B VDD VDD
+ sg13_lv_pmos
+ w='{w_p}' l='130n' ng='1' m='1'
.ENDS
