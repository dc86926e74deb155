* a subcircuit that never ends
.SUBCKT amble_inxa2_1 X Y CI S CO VDD VSS
xmn0 b X VSS VSS sg13_lv_nmos w='640n' l='130n'
