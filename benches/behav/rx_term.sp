* ============================================================================
* benches/behav/rx_term.sp : behavioural pad and 100 ohm termination
* ============================================================================
.subckt rx_term padp padn vcm vcc vss
Rp   padp vcm  50
Rn   padn vcm  50
Cp   padp vss  150f
Cn   padn vss  150f
.ends
