* ==========================================================================================
* lsh.sp  level restorer from a ring node to VDD
* ==========================================================================================
.subckt lsh VDD VSS VREG IN OUT

* ------------------------------------------------------------------------------------------
* Input buffer on the ring supply
* ------------------------------------------------------------------------------------------
* Its trip point follows the ring's own, and its sharp edges keep the coupled stage away
* from its threshold for most of a slow sensor-ring cycle
Nmp0    a      IN     VREG   VREG  pmos_lvt l=20n nfin=4
Nmn0    a      IN     VSS    VSS   nmos_lvt l=20n nfin=4

* ------------------------------------------------------------------------------------------
* Coupling and self-biased inverter
* ------------------------------------------------------------------------------------------
* Rf*Cc near 5 ns holds x off the trip point for a whole half cycle of a 300 MHz sensor
* ring; 0.8 ns let x settle to the trip point and gave extra edges. The coupling needs
* about 8 ns after the ring starts before the duty is within 1 %.
Cc      a      x      {5f*cspread}
Nmp1    y      x      VDD    VDD   pmos_lvt l=20n nfin=2
Nmn1    y      x      VSS    VSS   nmos_lvt l=20n nfin=2
Rf      y      x      {1meg*rspread}

* ------------------------------------------------------------------------------------------
* Restoring inverters
* ------------------------------------------------------------------------------------------
Nmp2    z      y      VDD    VDD   pmos_lvt l=20n nfin=3
Nmn2    z      y      VSS    VSS   nmos_lvt l=20n nfin=3
* 6 fins: drives the div2 clock input and the buf input together
Nmp3    OUT    z      VDD    VDD   pmos_lvt l=20n nfin=6
Nmn3    OUT    z      VSS    VSS   nmos_lvt l=20n nfin=6

* wire load
Ca      a      VSS    {cwire}
Cx      x      VSS    {cwire}
Cy      y      VSS    {cwire}
Cz      z      VSS    {cwire}
.ends lsh
