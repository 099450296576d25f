* bagel_fa14_1 at point ${tag}
.subckt bagel_fa14_1 A B CI CO S VDD VSS
* H = A^B, HN = !(A^B)
XMP1 H A B VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMP2 H B A VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMN3 HN A B VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
XMN4 HN B A VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
* feedback pair
XMP5 HN H VDD VDD sg13_lv_pmos w=${w5}u l=${l5}u ng=1 m=1
XMN6 H HN VSS VSS sg13_lv_nmos w=${w6}u l=${l6}u ng=1 m=1
* S = H ^ CI
XMP7 S H CI VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMN8 S HN CI VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
XMP9 S CI H VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMN10 S CI HN VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
* CO = H ? CI : A
XMN11 CO H CI VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
XMP12 CO HN CI VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMN13 CO HN A VSS sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1
XMP14 CO H A VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
.ends
