* Stand-in for ueno_vref with VREF held at VSS, so that no box figure can be computed
.subckt ueno_vref VDD VSS VREF IBIAS
VHOLD VREF VSS 0
RBIAS VDD IBIAS 10meg
.ends
