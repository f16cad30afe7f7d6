* transmission-gate latch node into a two-stage buffer, with a second output off the latch inverter
.subckt stage_cut_cell Z ZN D EN CK VDD VSS
* clock phases
XN1 ckb CK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP1 ckb CK VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
XN2 ck2 ckb VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP2 ck2 ckb VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
* transmission gate
XN3 D ck2 lat VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP3 D ckb lat VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
* latch inverter and clocked feedback
XN4 latb lat VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 latb lat VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN5 lat ckb fbn VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 ng=1 m=1
XN6 fbn latb VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 ng=1 m=1
XP5 lat ck2 fbp VDD sg13_lv_pmos w=4.2e-07 l=1.3e-07 ng=1 m=1
XP6 fbp latb VDD VDD sg13_lv_pmos w=4.2e-07 l=1.3e-07 ng=1 m=1
* first buffer stage, a nand with the enable
XN7 mid latb n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN8 n1 EN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP7 mid latb VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP8 mid EN VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* output stages
XN9 Z mid VSS VSS	sg13_lv_nmos w=1.48u l=130.00n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XP9 Z mid VDD VDD	sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XN10 ZN latb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP10 ZN latb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
