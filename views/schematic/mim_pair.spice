* mim_pair: schematic netlist written by routedtank.build from params/qvco.toml

.subckt mim_pair IP IN XP XN VSS
Xdummy_c1p_0 VSS VSS cap_cmim w=9.34u l=9.34u
Xdummy_c1n_0 VSS VSS cap_cmim w=9.34u l=9.34u
Xdummy_c1p_1 VSS VSS cap_cmim w=9.34u l=9.34u
Xdummy_c1n_1 VSS VSS cap_cmim w=9.34u l=9.34u
Xdummy_c1p_2 VSS VSS cap_cmim w=9.34u l=9.34u
Xdummy_c1n_2 VSS VSS cap_cmim w=9.34u l=9.34u
Xc1p_0_0 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_0_0 IN XN cap_cmim w=9.34u l=9.34u
Xc1p_0_1 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_0_1 IN XN cap_cmim w=9.34u l=9.34u
Xc1p_0_2 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_0_2 IN XN cap_cmim w=9.34u l=9.34u
Xc1p_1_0 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_1_0 IN XN cap_cmim w=9.34u l=9.34u
Xc1p_1_1 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_1_1 IN XN cap_cmim w=9.34u l=9.34u
Xc1p_1_2 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_1_2 IN XN cap_cmim w=9.34u l=9.34u
Xc1p_2_0 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_2_0 IN XN cap_cmim w=9.34u l=9.34u
Xc1p_2_1 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_2_1 IN XN cap_cmim w=9.34u l=9.34u
Xc1p_2_2 IP XP cap_cmim w=9.34u l=9.34u
Xc1n_2_2 IN XN cap_cmim w=9.34u l=9.34u
Xdummy_c2p_0 VSS VSS cap_cmim w=9.34u l=9.34u
Xdummy_c2n_0 VSS VSS cap_cmim w=9.34u l=9.34u
Xc2p_0_0 XP VSS cap_cmim w=9.34u l=9.34u
Xc2n_0_0 XN VSS cap_cmim w=9.34u l=9.34u
.ends mim_pair
