* cg_pair: schematic netlist written by routedtank.build from params/qvco.toml

.subckt cg_pair IP IN XP XN VB VSS
Xdummy_left VB VB VB VB sg13_lv_pmos w=8u l=0.13u ng=2
XM1_left IP VB XP XP sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XM2_left IN VB XN XN sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XM2_right IN VB XN XN sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XM1_right IP VB XP XP sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
Xdummy_right VB VB VB VB sg13_lv_pmos w=8u l=0.13u ng=2
.ends cg_pair
