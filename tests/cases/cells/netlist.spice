* subcircuits for the netlist reader
.SUBCKT unit_inv_1 Y A VDD VSS
* pull-down
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n
+ l=130.00n ng=1 m=1
XP0 Y A VDD VDD
+ sg13_lv_pmos w=1.12u l=130.00n
.ENDS unit_inv_1

.subckt unit_open_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n

.subckt unit_twice_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt unit_twice_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends

.subckt unit_param_1 Y A VDD VSS wn=1u
XN0 Y A VSS VSS sg13_lv_nmos w=wn l=130.00n
.ends
