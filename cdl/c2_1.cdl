* written by python -m plmuller.views c2_1
.SUBCKT c2_1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MN0 s B n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 s B p1 VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MN2 m1 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 m1 B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 s Q m1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 q1 A VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MP3 q1 B VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MP4 s Q q1 VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MN5 Q s VSS VSS sg13_lv_nmos m=1 w=860.00n l=130.00n ng=1
MP5 Q s VDD VDD sg13_lv_pmos m=1 w=950.00n l=130.00n ng=1
.ENDS
