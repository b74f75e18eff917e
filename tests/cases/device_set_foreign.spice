* a cell with one device of each foreign kind
.subckt foreign a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
XM2 a b vss vss sg13_hv_nmos w=1u l=1u
R1 a b 1meg
M3 a b vss vss nmos w=1u l=1u
XC1 a b cap_cmim w=5u l=5u
.ends foreign
