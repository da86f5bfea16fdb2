* biavel_core, extracted by Magic
.subckt biavel_core vpn vref vss
.ends
