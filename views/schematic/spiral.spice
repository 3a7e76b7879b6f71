* spiral: schematic netlist written by routedtank.build from params/qvco.toml

.subckt spiral LA LB LC VSS
XL1 LA LC LB VSS inductor3 w=8u s=2.1u d=204.61u nr_r=2
.ends spiral
