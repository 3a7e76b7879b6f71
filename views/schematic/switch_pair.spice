* switch_pair: schematic netlist written by routedtank.build from params/qvco.toml

.subckt switch_pair VDD VSS XP XN A B
Xdummy_left VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XA_left XP XN VDD A sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XB_left XN XP VDD B sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XB_right XN XP VDD B sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XA_right XP XN VDD A sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
Xdummy_right VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
.ends switch_pair
