* Stand-in for ueno_vref whose node jump rises by 2 V at 1.205 V of supply, as in dcstart_restart.spice, but
* with 1 mF on the node, so that a ramp of the supply carries it over the jump within about 2 ms.
.subckt ueno_vref VDD VSS VREF IBIAS
RJUMP jump VSS 1t
CJUMP jump VSS 1m
BJUMP VSS jump I = atan((v(VDD, VSS) > 1.205 ? 2 : 0) - v(jump, VSS))
.nodeset v(jump)=1
BREF VREF VSS V = 0.6 + 1e-3 * v(jump, VSS)
IOUT VDD IBIAS 100n
.ends
