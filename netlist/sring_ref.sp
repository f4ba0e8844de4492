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
Np0a    p0     OUT    VDDR   VDDR  pmos_slvt l=90n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np0b    r0     OUT    p0     VDDR  pmos_slvt l=90n nfin=2 asej=0 adej={jarea(2)} psej=0 pdej={jperim(2)}
Nn0b    r0     OUT    n0     VSS   nmos_lvt  l=90n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn0a    n0     OUT    e0     VSS   nmos_lvt  l=90n nfin=2 asej={jarea(4)} adej=0 psej={jperim(4)} pdej=0
Nne0    e0     EN     VSS    VSS   nmos_lvt  l=20n nfin=4 asej={jarea(4)} adej=0 psej={jperim(4)} pdej=0

* ------------------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------------------
* Two-high stacks of lvt NMOS and slvt PMOS at 90 nm. From ff to ss and from -40 to 125 C
* they slow more than the control ring by nearly the same share, so that one curve of Nr
* against Dc serves process and temperature. Stacks of 20 to 60 nm speed up hot against
* the control ring and left the 27 C fit 8 to 21 % off at -40 C, and stacks of 110 nm or
* more slow too much hot. 2 fins keep the restorer's input a small part of the last
* stage's load. Three stages put Nr near 270 at tt and within 246 to 298 over the nine
* points.
Np1a    p1     r0     VDDR   VDDR  pmos_slvt l=90n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np1b    r1     r0     p1     VDDR  pmos_slvt l=90n nfin=2 asej=0 adej={jarea(2)} psej=0 pdej={jperim(2)}
Nn1b    r1     r0     n1     VSS   nmos_lvt  l=90n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn1a    n1     r0     VSS    VSS   nmos_lvt  l=90n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0
Np2a    p2     r1     VDDR   VDDR  pmos_slvt l=90n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np2b    OUT    r1     p2     VDDR  pmos_slvt l=90n nfin=2 asej=0 adej={jarea(2)} psej=0 pdej={jperim(2)}
Nn2b    OUT    r1     n2     VSS   nmos_lvt  l=90n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn2a    n2     r1     VSS    VSS   nmos_lvt  l=90n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0

* wire load
Ce0     e0     VSS    {cwire}
Cp0     p0     VSS    {cwire}
Cn0     n0     VSS    {cwire}
Cp1     p1     VSS    {cwire}
Cn1     n1     VSS    {cwire}
Cp2     p2     VSS    {cwire}
Cn2     n2     VSS    {cwire}
Cr0     r0     VSS    {cwire}
Cr1     r1     VSS    {cwire}
.ends sring_ref
