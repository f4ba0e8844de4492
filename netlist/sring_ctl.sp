* ==========================================================================================
* sring_ctl.sp  sensor control ring of plain inverters
* ==========================================================================================
.subckt sring_ctl VSS VDDR EN OUT

* ------------------------------------------------------------------------------------------
* Enable stage
* ------------------------------------------------------------------------------------------
* NAND of OUT and EN. EN low holds c0 high and the ring rests with every node at a rail
Npe0    c0     EN     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np0a    c0     OUT    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np0b    c0     OUT    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn0a    c0     OUT    e0     VSS   nmos_lvt l=60n nfin=1
Nn0b    c0     OUT    e0     VSS   nmos_lvt l=60n nfin=1
* wide so that the series switch adds little to this stage's delay
Nne0    e0     EN     VSS    VSS   nmos_lvt l=60n nfin=4

* ------------------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------------------
* The VCO stage's device and length. 19 stages set Dc near 2 ns at tt, so the window of
* 512 periods is about 1 us. Two 1-fin units a device bring the ring's mismatch to 0.8 %.
Np1a    c1     c0     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np1b    c1     c0     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn1a    c1     c0     VSS    VSS   nmos_lvt l=60n nfin=1
Nn1b    c1     c0     VSS    VSS   nmos_lvt l=60n nfin=1
Np2a    c2     c1     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np2b    c2     c1     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn2a    c2     c1     VSS    VSS   nmos_lvt l=60n nfin=1
Nn2b    c2     c1     VSS    VSS   nmos_lvt l=60n nfin=1
Np3a    c3     c2     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np3b    c3     c2     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn3a    c3     c2     VSS    VSS   nmos_lvt l=60n nfin=1
Nn3b    c3     c2     VSS    VSS   nmos_lvt l=60n nfin=1
Np4a    c4     c3     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np4b    c4     c3     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn4a    c4     c3     VSS    VSS   nmos_lvt l=60n nfin=1
Nn4b    c4     c3     VSS    VSS   nmos_lvt l=60n nfin=1
Np5a    c5     c4     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np5b    c5     c4     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn5a    c5     c4     VSS    VSS   nmos_lvt l=60n nfin=1
Nn5b    c5     c4     VSS    VSS   nmos_lvt l=60n nfin=1
Np6a    c6     c5     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np6b    c6     c5     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn6a    c6     c5     VSS    VSS   nmos_lvt l=60n nfin=1
Nn6b    c6     c5     VSS    VSS   nmos_lvt l=60n nfin=1
Np7a    c7     c6     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np7b    c7     c6     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn7a    c7     c6     VSS    VSS   nmos_lvt l=60n nfin=1
Nn7b    c7     c6     VSS    VSS   nmos_lvt l=60n nfin=1
Np8a    c8     c7     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np8b    c8     c7     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn8a    c8     c7     VSS    VSS   nmos_lvt l=60n nfin=1
Nn8b    c8     c7     VSS    VSS   nmos_lvt l=60n nfin=1
Np9a    c9     c8     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np9b    c9     c8     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn9a    c9     c8     VSS    VSS   nmos_lvt l=60n nfin=1
Nn9b    c9     c8     VSS    VSS   nmos_lvt l=60n nfin=1
Np10a   c10    c9     VDDR   VDDR  pmos_lvt l=60n nfin=1
Np10b   c10    c9     VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn10a   c10    c9     VSS    VSS   nmos_lvt l=60n nfin=1
Nn10b   c10    c9     VSS    VSS   nmos_lvt l=60n nfin=1
Np11a   c11    c10    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np11b   c11    c10    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn11a   c11    c10    VSS    VSS   nmos_lvt l=60n nfin=1
Nn11b   c11    c10    VSS    VSS   nmos_lvt l=60n nfin=1
Np12a   c12    c11    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np12b   c12    c11    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn12a   c12    c11    VSS    VSS   nmos_lvt l=60n nfin=1
Nn12b   c12    c11    VSS    VSS   nmos_lvt l=60n nfin=1
Np13a   c13    c12    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np13b   c13    c12    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn13a   c13    c12    VSS    VSS   nmos_lvt l=60n nfin=1
Nn13b   c13    c12    VSS    VSS   nmos_lvt l=60n nfin=1
Np14a   c14    c13    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np14b   c14    c13    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn14a   c14    c13    VSS    VSS   nmos_lvt l=60n nfin=1
Nn14b   c14    c13    VSS    VSS   nmos_lvt l=60n nfin=1
Np15a   c15    c14    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np15b   c15    c14    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn15a   c15    c14    VSS    VSS   nmos_lvt l=60n nfin=1
Nn15b   c15    c14    VSS    VSS   nmos_lvt l=60n nfin=1
Np16a   c16    c15    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np16b   c16    c15    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn16a   c16    c15    VSS    VSS   nmos_lvt l=60n nfin=1
Nn16b   c16    c15    VSS    VSS   nmos_lvt l=60n nfin=1
Np17a   c17    c16    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np17b   c17    c16    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn17a   c17    c16    VSS    VSS   nmos_lvt l=60n nfin=1
Nn17b   c17    c16    VSS    VSS   nmos_lvt l=60n nfin=1
Np18a   OUT    c17    VDDR   VDDR  pmos_lvt l=60n nfin=1
Np18b   OUT    c17    VDDR   VDDR  pmos_lvt l=60n nfin=1
Nn18a   OUT    c17    VSS    VSS   nmos_lvt l=60n nfin=1
Nn18b   OUT    c17    VSS    VSS   nmos_lvt l=60n nfin=1

* ------------------------------------------------------------------------------------------
* Bank loads
* ------------------------------------------------------------------------------------------
* A unit of the VCO's bank on every node, channel on the node and gate on EN (at VDD
* while running). The bank carries most of a VCO stage's load and its capacitance moves
* with process and temperature unlike the devices, so this ring's delay follows the band
* codes and not only the inverters. 3 fins at 160n give the load share of a mid code.
* Note that these units leave the kit model's internal nodes without a DC path while EN
* is low, so decks find their operating point with EN high.
Nb0     c0     EN     c0     VSS   nmos_lvt l=160n nfin=3
Nb1     c1     EN     c1     VSS   nmos_lvt l=160n nfin=3
Nb2     c2     EN     c2     VSS   nmos_lvt l=160n nfin=3
Nb3     c3     EN     c3     VSS   nmos_lvt l=160n nfin=3
Nb4     c4     EN     c4     VSS   nmos_lvt l=160n nfin=3
Nb5     c5     EN     c5     VSS   nmos_lvt l=160n nfin=3
Nb6     c6     EN     c6     VSS   nmos_lvt l=160n nfin=3
Nb7     c7     EN     c7     VSS   nmos_lvt l=160n nfin=3
Nb8     c8     EN     c8     VSS   nmos_lvt l=160n nfin=3
Nb9     c9     EN     c9     VSS   nmos_lvt l=160n nfin=3
Nb10    c10    EN     c10    VSS   nmos_lvt l=160n nfin=3
Nb11    c11    EN     c11    VSS   nmos_lvt l=160n nfin=3
Nb12    c12    EN     c12    VSS   nmos_lvt l=160n nfin=3
Nb13    c13    EN     c13    VSS   nmos_lvt l=160n nfin=3
Nb14    c14    EN     c14    VSS   nmos_lvt l=160n nfin=3
Nb15    c15    EN     c15    VSS   nmos_lvt l=160n nfin=3
Nb16    c16    EN     c16    VSS   nmos_lvt l=160n nfin=3
Nb17    c17    EN     c17    VSS   nmos_lvt l=160n nfin=3
Nb18    OUT    EN     OUT    VSS   nmos_lvt l=160n nfin=3

* wire load
Ce0     e0     VSS    {cwire}
Cc0     c0     VSS    {cwire}
Cc1     c1     VSS    {cwire}
Cc2     c2     VSS    {cwire}
Cc3     c3     VSS    {cwire}
Cc4     c4     VSS    {cwire}
Cc5     c5     VSS    {cwire}
Cc6     c6     VSS    {cwire}
Cc7     c7     VSS    {cwire}
Cc8     c8     VSS    {cwire}
Cc9     c9     VSS    {cwire}
Cc10    c10    VSS    {cwire}
Cc11    c11    VSS    {cwire}
Cc12    c12    VSS    {cwire}
Cc13    c13    VSS    {cwire}
Cc14    c14    VSS    {cwire}
Cc15    c15    VSS    {cwire}
Cc16    c16    VSS    {cwire}
Cc17    c17    VSS    {cwire}
.ends sring_ctl
