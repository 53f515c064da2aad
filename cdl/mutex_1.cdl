* written by python -m plmuller.views mutex_1
.SUBCKT mutex_1 R1 R2 G1 G2 VDD VSS
*.PININFO R1:I R2:I G1:O G2:O VDD:B VSS:B
MN0 n1 n2 x1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 x1 R1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 n1 R1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 n1 n2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 n2 n1 x2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 x2 R2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 n2 R2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP3 n2 n1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN4 f1 n1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 f1 n1 n2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 g1b f1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 g1b f1 VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MN6 G1 g1b VSS VSS sg13_lv_nmos m=1 w=860.00n l=130.00n ng=1
MP6 G1 g1b VDD VDD sg13_lv_pmos m=1 w=950.00n l=130.00n ng=1
MN7 f2 n2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 f2 n2 n1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN8 g2b f2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP8 g2b f2 VDD VDD sg13_lv_pmos m=1 w=440.00n l=130.00n ng=1
MN9 G2 g2b VSS VSS sg13_lv_nmos m=1 w=860.00n l=130.00n ng=1
MP9 G2 g2b VDD VDD sg13_lv_pmos m=1 w=950.00n l=130.00n ng=1
.ENDS
