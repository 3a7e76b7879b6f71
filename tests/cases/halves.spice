* halves: schematic of the extraction's test cell, drawn by halves.py beside this file

.subckt leg TOP VSS
XR1 TOP MID VSS rppd w=0.5u l=10u
XC1 MID VSS cap_cmim w=10u l=10u
.ends leg

.subckt halves IP IN VSS
XL1N IP T1 VSS inductor2 w=8u s=2.1u d=113.84u nr_r=2 lext=0.08n
XL1S T1 IN VSS inductor2 w=8u s=2.1u d=113.84u nr_r=2 lext=0.08n
XLEG1 T1 VSS leg
.ends halves
