* written by python -m plmuller.views c2_1
.SUBCKT c2_1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN1 s B n1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP1 s B p1 VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MN2 k s VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 k s VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 s k VSS VSS sg13_lv_nmos m=1 w=300.00n l=800.00n ng=1
MP3 s k VDD VDD sg13_lv_pmos m=1 w=300.00n l=800.00n ng=1
MN4 Q s VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 Q s VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
