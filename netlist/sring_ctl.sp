* ==========================================================================================
* sring_ctl.sp  sensor control ring, a scaled replica of the VCO stage
* ==========================================================================================
.subckt sring_ctl VSS VDDR EN OUT

* ------------------------------------------------------------------------------------------
* Enable stage
* ------------------------------------------------------------------------------------------
* NAND of OUT and EN. EN low holds c0 high and the ring rests with every node at a rail.
* One fin of pull-up is enough to hold c0, and it loads c0 least.
Npe0    c0     EN     VDDR   VDDR  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np0     c0     OUT    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn0     c0     OUT    e0     VSS   nmos_slvt l=80n nfin=4 asej={jarea(16)} adej={jarea(4)} psej={jperim(16)} pdej={jperim(4)}
* wide so that the series switch adds little to this stage's delay
Nne0    e0     EN     VSS    VSS   nmos_lvt  l=20n nfin=16 asej={jarea(16)} adej=0 psej={jperim(16)} pdej=0

* ------------------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------------------
* The VCO stage at 1/48 scale, its device kind and length with 4 of its 192 fins.
* 33 stages put Dc near 2.7 ns at tt, so 128 SCKC periods outlast the regulators' start
* even with VDDR at VDD.
Np1     c1     c0     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn1     c1     c0     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np2     c2     c1     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn2     c2     c1     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np3     c3     c2     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn3     c3     c2     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np4     c4     c3     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn4     c4     c3     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np5     c5     c4     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn5     c5     c4     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np6     c6     c5     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn6     c6     c5     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np7     c7     c6     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn7     c7     c6     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np8     c8     c7     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn8     c8     c7     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np9     c9     c8     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn9     c9     c8     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np10    c10    c9     VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn10    c10    c9     VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np11    c11    c10    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn11    c11    c10    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np12    c12    c11    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn12    c12    c11    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np13    c13    c12    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn13    c13    c12    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np14    c14    c13    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn14    c14    c13    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np15    c15    c14    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn15    c15    c14    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np16    c16    c15    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn16    c16    c15    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np17    c17    c16    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn17    c17    c16    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np18    c18    c17    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn18    c18    c17    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np19    c19    c18    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn19    c19    c18    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np20    c20    c19    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn20    c20    c19    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np21    c21    c20    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn21    c21    c20    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np22    c22    c21    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn22    c22    c21    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np23    c23    c22    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn23    c23    c22    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np24    c24    c23    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn24    c24    c23    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np25    c25    c24    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn25    c25    c24    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np26    c26    c25    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn26    c26    c25    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np27    c27    c26    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn27    c27    c26    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np28    c28    c27    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn28    c28    c27    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np29    c29    c28    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn29    c29    c28    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np30    c30    c29    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn30    c30    c29    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np31    c31    c30    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn31    c31    c30    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np32    OUT    c31    VDDR   VDDR  pmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn32    OUT    c31    VSS    VSS   nmos_slvt l=80n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* Bank loads
* ------------------------------------------------------------------------------------------
* The VCO's bank at code 15 on the same scale, gate on the node and source, drain and
* well on the bit level, so no diffusion sits on a stage node. The VCO's 150 fins on and
* 160 off a stage become 3 or 4 fins on (at EN, which is at VDD like a set bit line) and
* 3 or 4 off (at VSS). Four of the on units and eleven of the off units have 4 fins, so
* the ring's total is the VCO's to the fin (103 and 110 fins for 33 stages).
Nbn0    EN     c0     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn1    EN     c1     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn2    EN     c2     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn3    EN     c3     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn4    EN     c4     EN     EN    pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn5    EN     c5     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn6    EN     c6     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn7    EN     c7     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn8    EN     c8     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn9    EN     c9     EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn10   EN     c10    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn11   EN     c11    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn12   EN     c12    EN     EN    pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn13   EN     c13    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn14   EN     c14    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn15   EN     c15    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn16   EN     c16    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn17   EN     c17    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn18   EN     c18    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn19   EN     c19    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn20   EN     c20    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn21   EN     c21    EN     EN    pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn22   EN     c22    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn23   EN     c23    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn24   EN     c24    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn25   EN     c25    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn26   EN     c26    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn27   EN     c27    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn28   EN     c28    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn29   EN     c29    EN     EN    pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn30   EN     c30    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn31   EN     c31    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbn32   EN     OUT    EN     EN    pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf0    VSS    c0     VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf1    VSS    c1     VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf2    VSS    c2     VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf3    VSS    c3     VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf4    VSS    c4     VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf5    VSS    c5     VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf6    VSS    c6     VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf7    VSS    c7     VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf8    VSS    c8     VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf9    VSS    c9     VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf10   VSS    c10    VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf11   VSS    c11    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf12   VSS    c12    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf13   VSS    c13    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf14   VSS    c14    VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf15   VSS    c15    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf16   VSS    c16    VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf17   VSS    c17    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf18   VSS    c18    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf19   VSS    c19    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf20   VSS    c20    VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf21   VSS    c21    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf22   VSS    c22    VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf23   VSS    c23    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf24   VSS    c24    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf25   VSS    c25    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf26   VSS    c26    VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf27   VSS    c27    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf28   VSS    c28    VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbf29   VSS    c29    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf30   VSS    c30    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf31   VSS    c31    VSS    VSS   pmos_lvt  l=240n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nbf32   VSS    OUT    VSS    VSS   pmos_lvt  l=240n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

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
