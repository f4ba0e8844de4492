* ==========================================================================================
* sring_ref.sp  sensor reference ring of stacked inverters
* ==========================================================================================
.subckt sring_ref VSS VDDR EN OUT

* ------------------------------------------------------------------------------------------
* Enable stage
* ------------------------------------------------------------------------------------------
* NAND of OUT and EN with the stacks of the inverters. EN low holds r0 high and the ring
* rests with every node at a rail.
Npe0    r0     EN     VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np0a    p0     OUT    VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np0b    r0     OUT    p0     VDDR  pmos_lvt  l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn0b    r0     OUT    n0     VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn0a    n0     OUT    e0     VSS   nmos_rvt  l=20n nfin=1 asej={jarea(4)} adej=0 psej={jperim(4)} pdej=0
Nne0    e0     EN     VSS    VSS   nmos_lvt  l=20n nfin=4 asej={jarea(4)} adej=0 psej={jperim(4)} pdej=0

* ------------------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------------------
* Two-high stacks at minimum length, so that the reference ring slows about twice as
* much as the control ring from ff to ss. Most stages pair an rvt NMOS stack with an lvt
* PMOS stack. Stages 4 and 8 (lvt NMOS, slvt PMOS) carry 15 % of the period and
* flatten the ring's temperature slope, so that the 27 C fit holds at -40 and 125 C.
* 9 stages put Nr near 280 at tt and within 220 to 340 over every corner.
Np1a    p1     r0     VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np1b    r1     r0     p1     VDDR  pmos_lvt  l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn1b    r1     r0     n1     VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn1a    n1     r0     VSS    VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Np2a    p2     r1     VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np2b    r2     r1     p2     VDDR  pmos_lvt  l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn2b    r2     r1     n2     VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn2a    n2     r1     VSS    VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Np3a    p3     r2     VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np3b    r3     r2     p3     VDDR  pmos_lvt  l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn3b    r3     r2     n3     VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn3a    n3     r2     VSS    VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Np4a    p4     r3     VDDR   VDDR  pmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np4b    r4     r3     p4     VDDR  pmos_slvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn4b    r4     r3     n4     VSS   nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn4a    n4     r3     VSS    VSS   nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Np5a    p5     r4     VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np5b    r5     r4     p5     VDDR  pmos_lvt  l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn5b    r5     r4     n5     VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn5a    n5     r4     VSS    VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Np6a    p6     r5     VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np6b    r6     r5     p6     VDDR  pmos_lvt  l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn6b    r6     r5     n6     VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn6a    n6     r5     VSS    VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Np7a    p7     r6     VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np7b    r7     r6     p7     VDDR  pmos_lvt  l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn7b    r7     r6     n7     VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn7a    n7     r6     VSS    VSS   nmos_rvt  l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Np8a    p8     r7     VDDR   VDDR  pmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np8b    OUT    r7     p8     VDDR  pmos_slvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn8b    OUT    r7     n8     VSS   nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn8a    n8     r7     VSS    VSS   nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0

* wire load
Ce0     e0     VSS    {cwire}
Cp0     p0     VSS    {cwire}
Cn0     n0     VSS    {cwire}
Cp1     p1     VSS    {cwire}
Cn1     n1     VSS    {cwire}
Cp2     p2     VSS    {cwire}
Cn2     n2     VSS    {cwire}
Cp3     p3     VSS    {cwire}
Cn3     n3     VSS    {cwire}
Cp4     p4     VSS    {cwire}
Cn4     n4     VSS    {cwire}
Cp5     p5     VSS    {cwire}
Cn5     n5     VSS    {cwire}
Cp6     p6     VSS    {cwire}
Cn6     n6     VSS    {cwire}
Cp7     p7     VSS    {cwire}
Cn7     n7     VSS    {cwire}
Cp8     p8     VSS    {cwire}
Cn8     n8     VSS    {cwire}
Cr0     r0     VSS    {cwire}
Cr1     r1     VSS    {cwire}
Cr2     r2     VSS    {cwire}
Cr3     r3     VSS    {cwire}
Cr4     r4     VSS    {cwire}
Cr5     r5     VSS    {cwire}
Cr6     r6     VSS    {cwire}
Cr7     r7     VSS    {cwire}
.ends sring_ref
