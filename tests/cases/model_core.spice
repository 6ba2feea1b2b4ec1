* Core subcircuit in the form of the extraction, for the model's netlist readers
.subckt core VDD VSS IREF INP INN VINT IBUF ISTEER
X1 INP n1 VSS rppd l=0.181m w=0.5u
X2 n1 inpf VSS rppd l=0.181m w=0.5u
X3 innf n2 VSS rppd l=0.181m w=0.5u
X4 n2 INN VSS rppd l=0.181m w=0.5u
X5 inpf VSS cap_cmim l=36.5u w=36.5u
X6 innf VSS cap_cmim l=36.5u w=36.5u
X7 VINT VSS cap_cmim l=57.7u w=57.7u
X8 VSS VINT cap_cmim l=57.7u
+ w=57.7u
Cw1 VINT VSS 1.5e-16
Cw2 IBUF VINT 2e-17
Cw3 inpf innf 1e-17
X9 VDD VINT xota_pd VDD sg13_hv_pmos w=8u l=6.5u
.ends core
