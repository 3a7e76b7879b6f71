* qvco: schematic netlist written by routedtank.build from params/qvco.toml

.subckt qvco VDD VSS EN IBIAS VTUNE IP IN QP QN
XP1_var0 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var1 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var2 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var3 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var4 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var5 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var6 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var7 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var8 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var9 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var10 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var11 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var12 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var13 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_var14 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP1_sw0 X1P X1N VDD A sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XP1_sw1 X1P X1N VDD A sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XP1_sw_dummy0 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XP1_sw_dummy1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XP1_cg0 IP VB1 X1P X1P sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XP1_cg1 IP VB1 X1P X1P sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XP1_cg_dummy0 VB1 VB1 VB1 VB1 sg13_lv_pmos w=8u l=0.13u ng=2 rfmode=1
XP1_cg_dummy1 VB1 VB1 VB1 VB1 sg13_lv_pmos w=8u l=0.13u ng=2 rfmode=1
XP1_C1 IP X1P cap_cmim w=28.01u l=28.01u
XP1_C2 X1P VSS cap_cmim w=9.34u l=9.34u
XN1_var0 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var1 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var2 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var3 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var4 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var5 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var6 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var7 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var8 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var9 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var10 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var11 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var12 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var13 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_var14 VTUNE IN VTUNE D sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN1_sw0 X1N X1P VDD B sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XN1_sw1 X1N X1P VDD B sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XN1_sw_dummy0 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XN1_sw_dummy1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XN1_cg0 IN VB1 X1N X1N sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XN1_cg1 IN VB1 X1N X1N sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XN1_cg_dummy0 VB1 VB1 VB1 VB1 sg13_lv_pmos w=8u l=0.13u ng=2 rfmode=1
XN1_cg_dummy1 VB1 VB1 VB1 VB1 sg13_lv_pmos w=8u l=0.13u ng=2 rfmode=1
XN1_C1 IN X1N cap_cmim w=28.01u l=28.01u
XN1_C2 X1N VSS cap_cmim w=9.34u l=9.34u
XL1N IP T1 VSS inductor2 w=8u s=2.1u d=97.05u nr_r=2 lext=0.168913n rext=0.2475
XL1S T1 IN VSS inductor2 w=8u s=2.1u d=97.05u nr_r=2 lext=0.168913n rext=0.2475
XMEN1 T1 ENB S1 VSS sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XMT1_0 S1 NB VSS VSS sg13_lv_nmos w=264u l=0.5u ng=55
XMT1_1 S1 NB VSS VSS sg13_lv_nmos w=264u l=0.5u ng=55
XMT1_2 S1 NB VSS VSS sg13_lv_nmos w=264u l=0.5u ng=55
XMT1_3 S1 NB VSS VSS sg13_lv_nmos w=268.8u l=0.5u ng=56
XMS1 VB1 NB VSS VSS sg13_lv_nmos w=4.8u l=0.5u ng=1 rfmode=1
XRS1 T1 VB1 VSS rppd w=0.5u l=13.655u
XCB1 VB1 T1 cap_cmim w=36.5u l=36.5u
XP2_var0 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var1 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var2 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var3 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var4 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var5 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var6 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var7 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var8 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var9 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var10 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var11 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var12 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var13 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_var14 VTUNE QP VTUNE B sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XP2_sw0 X2P X2N VDD C sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XP2_sw1 X2P X2N VDD C sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XP2_sw_dummy0 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XP2_sw_dummy1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XP2_cg0 QP VB2 X2P X2P sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XP2_cg1 QP VB2 X2P X2P sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XP2_cg_dummy0 VB2 VB2 VB2 VB2 sg13_lv_pmos w=8u l=0.13u ng=2 rfmode=1
XP2_cg_dummy1 VB2 VB2 VB2 VB2 sg13_lv_pmos w=8u l=0.13u ng=2 rfmode=1
XP2_C1 QP X2P cap_cmim w=28.01u l=28.01u
XP2_C2 X2P VSS cap_cmim w=9.34u l=9.34u
XN2_var0 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var1 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var2 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var3 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var4 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var5 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var6 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var7 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var8 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var9 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var10 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var11 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var12 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var13 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_var14 VTUNE QN VTUNE A sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
XN2_sw0 X2N X2P VDD D sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XN2_sw1 X2N X2P VDD D sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XN2_sw_dummy0 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XN2_sw_dummy1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XN2_cg0 QN VB2 X2N X2N sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XN2_cg1 QN VB2 X2N X2N sg13_lv_pmos w=64u l=0.13u ng=16 rfmode=1
XN2_cg_dummy0 VB2 VB2 VB2 VB2 sg13_lv_pmos w=8u l=0.13u ng=2 rfmode=1
XN2_cg_dummy1 VB2 VB2 VB2 VB2 sg13_lv_pmos w=8u l=0.13u ng=2 rfmode=1
XN2_C1 QN X2N cap_cmim w=28.01u l=28.01u
XN2_C2 X2N VSS cap_cmim w=9.34u l=9.34u
XL2E QP T2 VSS inductor2 w=8u s=2.1u d=97.05u nr_r=2 lext=0.168913n rext=0.2475
XL2W T2 QN VSS inductor2 w=8u s=2.1u d=97.05u nr_r=2 lext=0.168913n rext=0.2475
XMEN2 T2 ENB S2 VSS sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XMT2_0 S2 NB VSS VSS sg13_lv_nmos w=264u l=0.5u ng=55
XMT2_1 S2 NB VSS VSS sg13_lv_nmos w=264u l=0.5u ng=55
XMT2_2 S2 NB VSS VSS sg13_lv_nmos w=264u l=0.5u ng=55
XMT2_3 S2 NB VSS VSS sg13_lv_nmos w=268.8u l=0.5u ng=56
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
