* written by python -m plmuller.views c2asym_1
.SUBCKT c2asym_1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MN0 n1 B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 s A n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 s Q n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 s B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 s Q p1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 p1 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 Q s VSS VSS sg13_lv_nmos m=1 w=860.00n l=130.00n ng=1
MP3 Q s VDD VDD sg13_lv_pmos m=1 w=950.00n l=130.00n ng=1
.ENDS
