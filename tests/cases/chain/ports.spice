* port lists in the order of the kit netlist, devices made up
.subckt sg13g2_inv_8 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130.00n
.ends

.SUBCKT sg13g2_nor2_2 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130.00n
.ends

.subckt sg13g2_xor2_1 X A B VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=1u l=130.00n
.ends

.subckt sg13g2_a22oi_1 Y A1 A2 B1 B2 VDD VSS
XN0 Y A1 VSS VSS sg13_lv_nmos w=1u l=130.00n
.ends
