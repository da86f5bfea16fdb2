* biavel_core, extracted by Magic
.subckt biavel_core vpn vref vss fs fsb ip2 vb
X0 plate_a vref sky130_fd_pr__cap_mim_m3_1 l=35 w=35
X1 plate_b vref sky130_fd_pr__cap_mim_m3_1 l=35 w=35
X2 plate_c out sky130_fd_pr__cap_mim_m3_1 l=35 w=35
C0 vpn vref 1.5f
C1 vpn vss 250a
C2 fs vpn 0.002p
C3 vpn fsb 1e-15
C4 vpn ip2 3.5e-6n
C5 vb vref 0.5f
C6 vref vb 0.25f
C7 vpn a_2415_14764# 0
.ends
