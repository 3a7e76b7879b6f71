* qvco: schematic netlist written by routedtank.build from params/qvco.toml

.subckt switch_pair VDD VSS XP XN A B
Xdummy_left VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XA_left XP XN VDD A sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XB_left XN XP VDD B sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XB_right XN XP VDD B sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XA_right XP XN VDD A sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
Xdummy_right VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
.ends switch_pair

.subckt varactor_pair VTUNE IP IN C D VSS
Xc_var0 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var1 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var2 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var3 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var4 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var5 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var6 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var7 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var8 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var9 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var10 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var11 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var12 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var13 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xc_var14 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var0 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var1 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var2 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var3 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var4 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var5 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var6 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var7 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var8 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var9 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var10 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var11 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var12 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var13 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
Xd_var14 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
.ends varactor_pair

.subckt qvco VDD VSS EN IBIAS VTUNE IP IN QP QN
XSW1 VDD VSS X1P X1N A B switch_pair
XVAR1 VTUNE IP IN C D VSS varactor_pair
XM1_0 IP VB1 X1P X1P sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XM1_1 IP VB1 X1P X1P sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XC1P1 IP X1P cap_cmim w=28.01u l=28.01u
XC2P1 X1P VSS cap_cmim w=9.34u l=9.34u
XM2_0 IN VB1 X1N X1N sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XM2_1 IN VB1 X1N X1N sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XC1N1 IN X1N cap_cmim w=28.01u l=28.01u
XC2N1 X1N VSS cap_cmim w=9.34u l=9.34u
XL1 IP T1 IN VSS inductor3 w=8u s=2.1u d=204.61u nr_r=2
XMEN1 T1 ENB S1 VSS sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XMT1 S1 NB VSS VSS sg13_lv_nmos w=1060.8u l=0.5u ng=221
XMS1 VB1 NB VSS VSS sg13_lv_nmos w=4.8u l=0.5u ng=1 rfmode=1
XRS1 T1 VB1 VSS rppd w=0.5u l=13.655u
XCB1 VB1 T1 cap_cmim w=36.5u l=36.5u
XSW2 VDD VSS X2P X2N C D switch_pair
XVAR2 VTUNE QP QN B A VSS varactor_pair
XM3_0 QP VB2 X2P X2P sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XM3_1 QP VB2 X2P X2P sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XC1P2 QP X2P cap_cmim w=28.01u l=28.01u
XC2P2 X2P VSS cap_cmim w=9.34u l=9.34u
XM4_0 QN VB2 X2N X2N sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XM4_1 QN VB2 X2N X2N sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XC1N2 QN X2N cap_cmim w=28.01u l=28.01u
XC2N2 X2N VSS cap_cmim w=9.34u l=9.34u
XL2 QP T2 QN VSS inductor3 w=8u s=2.1u d=204.61u nr_r=2
XMEN2 T2 ENB S2 VSS sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XMT2 S2 NB VSS VSS sg13_lv_nmos w=1060.8u l=0.5u ng=221
XMS2 VB2 NB VSS VSS sg13_lv_nmos w=4.8u l=0.5u ng=1 rfmode=1
XRS2 T2 VB2 VSS rppd w=0.5u l=13.655u
XCB2 VB2 T2 cap_cmim w=36.5u l=36.5u
XRREF IBIAS DREF VSS rppd w=0.5u l=19.23u
XMREF DREF NB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=5
XMF VDD IBIAS NB VSS sg13_lv_nmos w=40u l=0.13u ng=10
XMSF NB NB VSS VSS sg13_lv_nmos w=192u l=0.5u ng=40
XCIB IBIAS VSS cap_cmim w=12u l=12u
XMBP1 ENN EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBN1 ENN EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBP2 ENB ENN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMBN2 ENB ENN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRWA A VDD VSS rppd w=0.5u l=38.46u
XRTA A VTUNE VSS rppd w=0.5u l=115.385u
XRWB B VDD VSS rppd w=0.5u l=38.46u
XRTB B VTUNE VSS rppd w=0.5u l=115.385u
XRWC C VDD VSS rppd w=0.5u l=38.46u
XRTC C VTUNE VSS rppd w=0.5u l=115.385u
XRWD D VDD VSS rppd w=0.5u l=38.46u
XRTD D VTUNE VSS rppd w=0.5u l=115.385u
.ends qvco
