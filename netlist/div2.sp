* ==========================================================================================
* div2.sp  TSPC divide-by-two
* ==========================================================================================
.subckt div2 VDD VSS CK RSTB Q QB

* ------------------------------------------------------------------------------------------
* Toggle flop
* ------------------------------------------------------------------------------------------
* input stage, clocked NAND of the fed-back state and RSTB
* RSTB also holds A high here, so the first toggle after release waits for a CK edge.
Nmp1    ta     s      VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmp2    a      RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmp3    a      CK     ta     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nmn1    a      s      na     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmn2    na     RSTB   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0

* precharged stage
Nmp4    b      CK     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmn3    b      a      nb     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmn4    nb     CK     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0

* output stage with static reset
* 2 fins in the stack of three, to pull down about as fast as the single PMOS pulls up
Nmp5    s      b      VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmp6    s      RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmn5    s      b      ns     VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmn6    ns     CK     nr     VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0
Nmn7    nr     RSTB   VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0

* ------------------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------------------
* 2 fins on Q, which clocks pdiv. QB follows Q through one more inverter.
Nmp8    Q      s      VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmn8    Q      s      VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmp9    QB     Q      VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nmn9    QB     Q      VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* wire load
Cta     ta     VSS    {cwire}
Ca      a      VSS    {cwire}
Cna     na     VSS    {cwire}
Cb      b      VSS    {cwire}
Cnb     nb     VSS    {cwire}
Cs      s      VSS    {cwire}
Cns     ns     VSS    {cwire}
Cnr     nr     VSS    {cwire}
.ends div2
