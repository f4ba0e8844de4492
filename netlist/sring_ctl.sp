* ==========================================================================================
* sring_ctl.sp  sensor control ring, a scaled replica of the VCO stage
* ==========================================================================================
.subckt sring_ctl VSS VDDR EN OUT

* ------------------------------------------------------------------------------------------
* Enable stage
* ------------------------------------------------------------------------------------------
* NAND of OUT and EN. EN low holds c0 high and the ring rests with every node at a rail
Npe0    c0     EN     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np0     c0     OUT    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn0     c0     OUT    e0     VSS   nmos_lvt l=60n nfin=4 asej={jarea(16)} adej={jarea(4)} psej={jperim(16)} pdej={jperim(4)}
* wide so that the series switch adds little to this stage's delay
Nne0    e0     EN     VSS    VSS   nmos_lvt l=20n nfin=16 asej={jarea(16)} adej=0 psej={jperim(16)} pdej=0

* ------------------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------------------
* The VCO stage at 1/66 scale: its device and length with 4 of its 264 fins. 33 stages
* set Dc near 2.6 ns at tt, so 128 SCKC periods outlast the regulators' start even with
* VDDR at VDD, and Nr near 280.
Np1     c1     c0     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn1     c1     c0     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np2     c2     c1     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn2     c2     c1     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np3     c3     c2     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn3     c3     c2     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np4     c4     c3     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn4     c4     c3     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np5     c5     c4     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn5     c5     c4     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np6     c6     c5     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn6     c6     c5     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np7     c7     c6     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn7     c7     c6     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np8     c8     c7     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn8     c8     c7     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np9     c9     c8     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn9     c9     c8     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np10    c10    c9     VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn10    c10    c9     VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np11    c11    c10    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn11    c11    c10    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np12    c12    c11    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn12    c12    c11    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np13    c13    c12    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn13    c13    c12    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np14    c14    c13    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn14    c14    c13    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np15    c15    c14    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn15    c15    c14    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np16    c16    c15    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn16    c16    c15    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np17    c17    c16    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn17    c17    c16    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np18    c18    c17    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn18    c18    c17    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np19    c19    c18    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn19    c19    c18    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np20    c20    c19    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn20    c20    c19    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np21    c21    c20    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn21    c21    c20    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np22    c22    c21    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn22    c22    c21    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np23    c23    c22    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn23    c23    c22    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np24    c24    c23    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn24    c24    c23    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np25    c25    c24    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn25    c25    c24    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np26    c26    c25    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn26    c26    c25    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np27    c27    c26    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn27    c27    c26    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np28    c28    c27    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn28    c28    c27    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np29    c29    c28    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn29    c29    c28    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np30    c30    c29    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn30    c30    c29    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np31    c31    c30    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn31    c31    c30    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np32    OUT    c31    VDDR   VDDR  pmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn32    OUT    c31    VSS    VSS   nmos_lvt l=60n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* Bank loads
* ------------------------------------------------------------------------------------------
* The VCO's bank at code 15 on the same scale: 270 fins on and 288 off a stage become 4
* on (gate on EN, at VDD like a set bit) and 4 off (gate on VSS), both at 160n.
* The bank carries most of a VCO stage's load, so this ring follows the VCO over
* temperature and supply only with it.
Nbn0    c0     EN     c0     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn1    c1     EN     c1     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn2    c2     EN     c2     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn3    c3     EN     c3     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn4    c4     EN     c4     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn5    c5     EN     c5     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn6    c6     EN     c6     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn7    c7     EN     c7     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn8    c8     EN     c8     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn9    c9     EN     c9     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn10   c10    EN     c10    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn11   c11    EN     c11    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn12   c12    EN     c12    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn13   c13    EN     c13    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn14   c14    EN     c14    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn15   c15    EN     c15    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn16   c16    EN     c16    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn17   c17    EN     c17    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn18   c18    EN     c18    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn19   c19    EN     c19    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn20   c20    EN     c20    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn21   c21    EN     c21    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn22   c22    EN     c22    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn23   c23    EN     c23    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn24   c24    EN     c24    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn25   c25    EN     c25    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn26   c26    EN     c26    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn27   c27    EN     c27    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn28   c28    EN     c28    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn29   c29    EN     c29    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn30   c30    EN     c30    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn31   c31    EN     c31    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn32   OUT    EN     OUT    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf0    c0     VSS    c0     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf1    c1     VSS    c1     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf2    c2     VSS    c2     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf3    c3     VSS    c3     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf4    c4     VSS    c4     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf5    c5     VSS    c5     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf6    c6     VSS    c6     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf7    c7     VSS    c7     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf8    c8     VSS    c8     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf9    c9     VSS    c9     VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf10   c10    VSS    c10    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf11   c11    VSS    c11    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf12   c12    VSS    c12    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf13   c13    VSS    c13    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf14   c14    VSS    c14    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf15   c15    VSS    c15    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf16   c16    VSS    c16    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf17   c17    VSS    c17    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf18   c18    VSS    c18    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf19   c19    VSS    c19    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf20   c20    VSS    c20    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf21   c21    VSS    c21    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf22   c22    VSS    c22    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf23   c23    VSS    c23    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf24   c24    VSS    c24    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf25   c25    VSS    c25    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf26   c26    VSS    c26    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf27   c27    VSS    c27    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf28   c28    VSS    c28    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf29   c29    VSS    c29    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf30   c30    VSS    c30    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf31   c31    VSS    c31    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf32   OUT    VSS    OUT    VSS   nmos_lvt l=160n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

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
Cc18    c18    VSS    {cwire}
Cc19    c19    VSS    {cwire}
Cc20    c20    VSS    {cwire}
Cc21    c21    VSS    {cwire}
Cc22    c22    VSS    {cwire}
Cc23    c23    VSS    {cwire}
Cc24    c24    VSS    {cwire}
Cc25    c25    VSS    {cwire}
Cc26    c26    VSS    {cwire}
Cc27    c27    VSS    {cwire}
Cc28    c28    VSS    {cwire}
Cc29    c29    VSS    {cwire}
Cc30    c30    VSS    {cwire}
Cc31    c31    VSS    {cwire}
.ends sring_ctl
