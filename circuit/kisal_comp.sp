.subckt kisal_comp gate out vss
* 9 pF sets the main-loop UGF near 2.2 MHz, for PSRR at slow
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=67 l=67
* nulling resistor, about 2.3 kohm: its left-half-plane zero sits near the 50 uA UGF
* at low passives, while its pole with Cgate stays above the 5 mA local-loop crossing
xrz gate mid vss sky130_fd_pr__res_high_po w=1.41 l=9
.ends kisal_comp
