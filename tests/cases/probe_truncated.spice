* biavel_core, extracted by Magic
.subckt biavel_core vpn vref vss
C0 vpn vref 1.5f
C1 vpn vss
