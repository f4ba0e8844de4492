* ==========================================================================================
* top.sp  small top level for the load generator's tests
* ==========================================================================================
.subckt pll_top VDD VSS GEAR B0 PRE
xsw   VDD VSS GEAR sw
xbank VDD VSS B0 P bank
cw1   PRE VSS {2f*cspread}
.ends pll_top
