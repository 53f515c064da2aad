* written by python -m plmuller.views c2r_1
.SUBCKT c2r_1 A B RESET_B Q VDD VSS
*.PININFO A:I B:I RESET_B:I Q:O VDD:B VSS:B
MN0 s B n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 n1 A f VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 s B p1 VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MN2 m1 A f VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 m1 B f VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 s Q m1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 q1 A VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MP3 q1 B VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MP4 s Q q1 VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MN5 f RESET_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 f RESET_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 s RESET_B VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MN7 Q s VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP6 Q s VDD VDD sg13_lv_pmos m=1 w=1.10u l=130.00n ng=1
.ENDS
