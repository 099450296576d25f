* bagel_fa14_2 output stage options

* option a: S and CO each through a small inverter and an inv_2
.subckt fa14_2_a A B CI CO S VDD VSS
XMP1 H A B VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP2 H B A VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN3 HN A B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN4 HN B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 HN H VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 m=1
XMN6 H HN VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
XMP7 SP H CI VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN8 SP HN CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP9 SP CI H VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN10 SP CI HN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN11 COP H CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP12 COP HN CI VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN13 COP HN A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP14 COP H A VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP15 SN SP VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN16 SN SP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP17 S SN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN18 S SN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP19 CON COP VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN20 CON COP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP21 CO CON VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN22 CO CON VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ends

* option b: module 2 with H and HN exchanged gives SN for one inv_2, CO as in option a
.subckt fa14_2_b A B CI CO S VDD VSS
XMP1 H A B VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP2 H B A VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN3 HN A B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN4 HN B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 HN H VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 m=1
XMN6 H HN VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
XMP7 SN HN CI VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN8 SN H CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP9 SN CI HN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN10 SN CI H VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN11 COP H CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP12 COP HN CI VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN13 COP HN A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP14 COP H A VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP17 S SN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN18 S SN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP19 CON COP VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN20 CON COP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP21 CO CON VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN22 CO CON VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ends

* option c: S as in option a, COB = H ? CIN : AN from module 3 for one inv_2
.subckt fa14_2_c A B CI CO S VDD VSS
XMP1 H A B VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP2 H B A VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN3 HN A B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN4 HN B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 HN H VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 m=1
XMN6 H HN VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
XMP7 SP H CI VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN8 SP HN CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP9 SP CI H VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN10 SP CI HN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN11 COB H CIN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP12 COB HN CIN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN13 COB HN AN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP14 COB H AN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP15 SN SP VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN16 SN SP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP17 S SN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN18 S SN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP21 CO COB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN22 CO COB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP23 CIN CI VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN24 CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP25 AN A VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN26 AN A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends

* option cs: S as in option a, COB = H ? SP : AN, because SP is !CI while H = 1
.subckt fa14_2_cs A B CI CO S VDD VSS
XMP1 H A B VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP2 H B A VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN3 HN A B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN4 HN B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 HN H VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 m=1
XMN6 H HN VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
XMP7 SP H CI VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN8 SP HN CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP9 SP CI H VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN10 SP CI HN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN11 COB H SP VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP12 COB HN SP VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN13 COB HN AN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP14 COB H AN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP15 SN SP VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN16 SN SP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP17 S SN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN18 S SN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP21 CO COB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN22 CO COB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP25 AN A VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN26 AN A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends

* option d: CIN and AN from small inverters, SN = H ^ CIN from module 2 as in bagel_fa14_1,
* COB = H ? CIN : AN, each through one inv_2
.subckt fa14_2_d A B CI CO S VDD VSS
XMP1 H A B VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP2 H B A VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN3 HN A B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN4 HN B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 HN H VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 m=1
XMN6 H HN VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
XMP7 SN H CIN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN8 SN HN CIN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP9 SN CIN H VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN10 SN CIN HN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN11 COB H CIN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP12 COB HN CIN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN13 COB HN AN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP14 COB H AN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP17 S SN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN18 S SN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP21 CO COB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN22 CO COB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP23 CIN CI VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN24 CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP25 AN A VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN26 AN A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends

* option e: CIN and AN from small inverters, SN = H ? CI : CIN and COB = H ? CIN : AN as
* transmission-gate pairs, so H and HN drive gates only, each output through one inv_2
.subckt fa14_2_e A B CI CO S VDD VSS
XMP1 H A B VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP2 H B A VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN3 HN A B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN4 HN B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 HN H VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 m=1
XMN6 H HN VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
XMN7 SN H CI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP8 SN HN CI VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN9 SN HN CIN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP10 SN H CIN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN11 COB H CIN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP12 COB HN CIN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN13 COB HN AN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP14 COB H AN VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMP17 S SN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN18 S SN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP21 CO COB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN22 CO COB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP23 CIN CI VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN24 CIN CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP25 AN A VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN26 AN A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
