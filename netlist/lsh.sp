* ==========================================================================================
* lsh.sp  level restorer from a ring node to VDD
* ==========================================================================================
.subckt lsh VDD VSS VREG IN OUT

* ------------------------------------------------------------------------------------------
* Input buffer on the ring supply
* ------------------------------------------------------------------------------------------
* Its trip point follows the ring's own, and its sharp edges keep the coupled stage away
* from its threshold for most of a slow sensor-ring cycle
Nmp0    a      IN     VREG   VREG  pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmn0    a      IN     VSS    VSS   nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* Coupling and self-biased inverter
* ------------------------------------------------------------------------------------------
* Rf*Cc near 5 ns holds x off the trip point for a whole half cycle of a 300 MHz sensor
* ring; 0.8 ns let x settle to the trip point and gave extra edges. The coupling needs
* about 8 ns after the ring starts before the duty is within 1 %.
Cc      a      x      {5f*cspread}
Nmp1    y      x      VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmn1    y      x      VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rf      y      x      {1meg*rspread}

* ------------------------------------------------------------------------------------------
* Stopped-ring detector
* ------------------------------------------------------------------------------------------
* Without it a stopped ring leaves x and y at the trip point and OUT at mid-rail, where the
* next stages draw crowbar current. det charges towards VDD with 20 ns and is reset while a
* is high. A half cycle of a 300 MHz sensor ring lifts it by under 0.1 V.
Rdet    VDD    det    {2meg*rspread}
Cdet    det    VSS    {10f*cspread}
Nrst    det    a      VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Restoring stages
* ------------------------------------------------------------------------------------------
* NOR of y and det, so OUT goes to VDD once det is high. x is left at its own bias, so the
* restorer runs from the first edge when the ring starts again. 4 fins throughout keep the
* duty within 47 to 54 % from ss -40 C to ff 125 C (6-fin PMOS gave 45.5 % at ss -40 C).
Nmp2a   zp     det    VDD    VDD   pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmp2b   z      y      zp     VDD   pmos_lvt l=20n nfin=4 asej=0 adej={jarea(4)} psej=0 pdej={jperim(4)}
Nmn2a   z      y      VSS    VSS   nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
* rvt, so that a partly charged det does not pull on z while the ring runs
Nmn2b   z      det    VSS    VSS   nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* 6 fins: drives the div2 clock input and the buf input together
Nmp3    OUT    z      VDD    VDD   pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nmn3    OUT    z      VSS    VSS   nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}

* wire load
Ca      a      VSS    {cwire}
Cx      x      VSS    {cwire}
Cy      y      VSS    {cwire}
Cz      z      VSS    {cwire}
Czp     zp     VSS    {cwire}
.ends lsh
