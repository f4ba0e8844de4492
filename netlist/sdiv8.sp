* ==========================================================================================
* sdiv8.sp  TSPC divide-by-eight for the sensor rings
* ==========================================================================================
.subckt sdiv8 VDD VSS CK RSTB Q

* ------------------------------------------------------------------------------------------
* Toggle stage 1
* ------------------------------------------------------------------------------------------
* input stage, clocked NAND of the state and RSTB for a release on a CK edge
N1p1    t1     z1     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1p2    a1     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1p3    a1     CK     t1     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
N1n1    a1     z1     u1     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1n2    u1     RSTB   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* precharged stage
N1p4    b1     CK     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1n3    b1     a1     m1     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1n4    m1     CK     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held high in reset whether or not CK runs
N1p5    z1     b1     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1p6    z1     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1n5    z1     b1     n1     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1n6    n1     CK     r1     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
N1n7    r1     RSTB   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output
N1p8    c2     z1     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N1n8    c2     z1     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Toggle stage 2
* ------------------------------------------------------------------------------------------
* input stage
N2p1    t2     z2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N2p3    a2     c2     t2     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
N2n1    a2     z2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* precharged stage
N2p4    b2     c2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N2n3    b2     a2     m2     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N2n4    m2     c2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held high in reset while its clock is held low
N2p5    z2     b2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N2p6    z2     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N2n5    z2     b2     n2     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N2n6    n2     c2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output
N2p8    c3     z2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N2n8    c3     z2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Toggle stage 3
* ------------------------------------------------------------------------------------------
* input stage
N3p1    t3     z3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N3p3    a3     c3     t3     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
N3n1    a3     z3     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* precharged stage
N3p4    b3     c3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N3n3    b3     a3     m3     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N3n4    m3     c3     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held high in reset while its clock is held low
N3p5    z3     b3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N3p6    z3     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N3n5    z3     b3     n3     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
N3n6    n3     c3     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output
N3p8    Q      z3     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
N3n8    Q      z3     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------------------
Ct1     t1     VSS    {cwire}
Ca1     a1     VSS    {cwire}
Cu1     u1     VSS    {cwire}
Cb1     b1     VSS    {cwire}
Cm1     m1     VSS    {cwire}
Cz1     z1     VSS    {cwire}
Cn1     n1     VSS    {cwire}
Cr1     r1     VSS    {cwire}
Cc2     c2     VSS    {cwire}
Ct2     t2     VSS    {cwire}
Ca2     a2     VSS    {cwire}
Cb2     b2     VSS    {cwire}
Cm2     m2     VSS    {cwire}
Cz2     z2     VSS    {cwire}
Cn2     n2     VSS    {cwire}
Cc3     c3     VSS    {cwire}
Ct3     t3     VSS    {cwire}
Ca3     a3     VSS    {cwire}
Cb3     b3     VSS    {cwire}
Cm3     m3     VSS    {cwire}
Cz3     z3     VSS    {cwire}
Cn3     n3     VSS    {cwire}
.ends sdiv8
