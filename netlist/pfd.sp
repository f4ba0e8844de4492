* ==========================================================================================
* pfd.sp  TSPC tri-state phase-frequency detector
* ==========================================================================================
.subckt pfd VDD VSS REF FB EN UP UPB DN DNB

* ------------------------------------------------------------------------------------------
* UP flop, clocked by REF
* ------------------------------------------------------------------------------------------
* XU precharges high while REF is low, YU falls on the REF edge and stays low until reset
Nup_p1  up_a   rst    VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_p2  xu     REF    up_a   VDD   pmos_lvt l=20n nfin=2 asej=0 adej={jarea(2)} psej=0 pdej={jperim(2)}
Nup_n1  xu     rst    VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_p3  yu     xu     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_n2  yu     REF    up_b   VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_n3  up_b   xu     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0

* keeper on YU
* YU floats low for whole REF periods during frequency acquisition, so a weak NMOS holds it.
Nup_k   yu     wu     VSS    VSS   nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* UP outputs
* UPB goes through an always-on pass gate, so it has the same two-stage delay as UP.
* The 4-fin output stages drive the pump's switch gates (24 PMOS fins on UP and UPB, 16 NMOS
* fins on DN and DNB).
Nup_p4  wu     yu     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_n4  wu     yu     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_p5  ui     wu     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_n5  ui     wu     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_p6  UP     ui     VDD    VDD   pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nup_n6  UP     ui     VSS    VSS   nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nup_tn  wu     VDD    wut    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_tp  wut    VSS    wu     VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_p7  UPB    wut    VDD    VDD   pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nup_n7  UPB    wut    VSS    VSS   nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* DN flop, clocked by FB
* ------------------------------------------------------------------------------------------
Ndn_p1  dn_a   rst    VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_p2  xd     FB     dn_a   VDD   pmos_lvt l=20n nfin=2 asej=0 adej={jarea(2)} psej=0 pdej={jperim(2)}
Ndn_n1  xd     rst    VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_p3  yd     xd     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_n2  yd     FB     dn_b   VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_n3  dn_b   xd     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0
Ndn_k   yd     wd     VSS    VSS   nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* DN outputs
Ndn_p4  wd     yd     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_n4  wd     yd     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_p5  di     wd     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_n5  di     wd     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_p6  DN     di     VDD    VDD   pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndn_n6  DN     di     VSS    VSS   nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndn_tn  wd     VDD    wdt    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_tp  wdt    VSS    wd     VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_p7  DNB    wdt    VDD    VDD   pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndn_n7  DNB    wdt    VSS    VSS   nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------------------
* both asserted, active low
* The reset is taken from WU and WD, two stages ahead of the outputs, so the loop through
* the flops sets the overlap (45 ps at ss) with no extra delay cells.
Nrs_p1  bothb  wu     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrs_p2  bothb  wd     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrs_n1  bothb  wu     rs_a   VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrs_n2  rs_a   wd     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0

* reset, forced while EN is low
Nrs_p3  rst    bothb  VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrs_p4  rst    EN     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrs_n3  rst    bothb  rs_b   VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrs_n4  rs_b   EN     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0

* ------------------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------------------
Cw01    up_a   VSS    {cwire}
Cw02    xu     VSS    {cwire}
Cw03    yu     VSS    {cwire}
Cw04    up_b   VSS    {cwire}
Cw05    wu     VSS    {cwire}
Cw06    ui     VSS    {cwire}
Cw07    wut    VSS    {cwire}
Cw08    dn_a   VSS    {cwire}
Cw09    xd     VSS    {cwire}
Cw10    yd     VSS    {cwire}
Cw11    dn_b   VSS    {cwire}
Cw12    wd     VSS    {cwire}
Cw13    di     VSS    {cwire}
Cw14    wdt    VSS    {cwire}
Cw15    rs_a   VSS    {cwire}
Cw16    bothb  VSS    {cwire}
Cw17    rst    VSS    {cwire}
Cw18    rs_b   VSS    {cwire}
.ends pfd
