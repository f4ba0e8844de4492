* ==========================================================================================
* sring_ref.sp  sensor reference ring of rvt and slvt inverters
* ==========================================================================================
.subckt sring_ref VSS VDDR EN OUT

* ------------------------------------------------------------------------------------------
* Enable stage
* ------------------------------------------------------------------------------------------
* NAND of OUT and EN. EN low holds r0 high and the ring rests with every node at a rail
Npe0    r0     EN     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np0a    r0     OUT    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np0b    r0     OUT    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn0a    r0     OUT    e0     VSS   nmos_rvt  l=20n nfin=1
Nn0b    r0     OUT    e0     VSS   nmos_rvt  l=20n nfin=1
Nne0    e0     EN     VSS    VSS   nmos_lvt  l=20n nfin=4

* ------------------------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------------------------
* rvt pull-down and slvt pull-up at minimum length. At 0.45 V the rvt NMOS sits near
* threshold, so this ring slows about twice as much as the control ring from ff to ss
* while the two move alike with temperature, and R = Dr/Dc follows the process state.
* 25 stages put its period near a fifth of the control ring's (Nr near 300). Two 1-fin
* units a device bring its mismatch to 0.7 %.
Np1a    r1     r0     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np1b    r1     r0     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn1a    r1     r0     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn1b    r1     r0     VSS    VSS   nmos_rvt  l=20n nfin=1
Np2a    r2     r1     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np2b    r2     r1     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn2a    r2     r1     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn2b    r2     r1     VSS    VSS   nmos_rvt  l=20n nfin=1
Np3a    r3     r2     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np3b    r3     r2     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn3a    r3     r2     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn3b    r3     r2     VSS    VSS   nmos_rvt  l=20n nfin=1
Np4a    r4     r3     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np4b    r4     r3     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn4a    r4     r3     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn4b    r4     r3     VSS    VSS   nmos_rvt  l=20n nfin=1
Np5a    r5     r4     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np5b    r5     r4     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn5a    r5     r4     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn5b    r5     r4     VSS    VSS   nmos_rvt  l=20n nfin=1
Np6a    r6     r5     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np6b    r6     r5     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn6a    r6     r5     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn6b    r6     r5     VSS    VSS   nmos_rvt  l=20n nfin=1
Np7a    r7     r6     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np7b    r7     r6     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn7a    r7     r6     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn7b    r7     r6     VSS    VSS   nmos_rvt  l=20n nfin=1
Np8a    r8     r7     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np8b    r8     r7     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn8a    r8     r7     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn8b    r8     r7     VSS    VSS   nmos_rvt  l=20n nfin=1
Np9a    r9     r8     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np9b    r9     r8     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn9a    r9     r8     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn9b    r9     r8     VSS    VSS   nmos_rvt  l=20n nfin=1
Np10a   r10    r9     VDDR   VDDR  pmos_slvt l=20n nfin=1
Np10b   r10    r9     VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn10a   r10    r9     VSS    VSS   nmos_rvt  l=20n nfin=1
Nn10b   r10    r9     VSS    VSS   nmos_rvt  l=20n nfin=1
Np11a   r11    r10    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np11b   r11    r10    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn11a   r11    r10    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn11b   r11    r10    VSS    VSS   nmos_rvt  l=20n nfin=1
Np12a   r12    r11    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np12b   r12    r11    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn12a   r12    r11    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn12b   r12    r11    VSS    VSS   nmos_rvt  l=20n nfin=1
Np13a   r13    r12    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np13b   r13    r12    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn13a   r13    r12    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn13b   r13    r12    VSS    VSS   nmos_rvt  l=20n nfin=1
Np14a   r14    r13    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np14b   r14    r13    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn14a   r14    r13    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn14b   r14    r13    VSS    VSS   nmos_rvt  l=20n nfin=1
Np15a   r15    r14    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np15b   r15    r14    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn15a   r15    r14    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn15b   r15    r14    VSS    VSS   nmos_rvt  l=20n nfin=1
Np16a   r16    r15    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np16b   r16    r15    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn16a   r16    r15    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn16b   r16    r15    VSS    VSS   nmos_rvt  l=20n nfin=1
Np17a   r17    r16    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np17b   r17    r16    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn17a   r17    r16    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn17b   r17    r16    VSS    VSS   nmos_rvt  l=20n nfin=1
Np18a   r18    r17    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np18b   r18    r17    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn18a   r18    r17    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn18b   r18    r17    VSS    VSS   nmos_rvt  l=20n nfin=1
Np19a   r19    r18    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np19b   r19    r18    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn19a   r19    r18    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn19b   r19    r18    VSS    VSS   nmos_rvt  l=20n nfin=1
Np20a   r20    r19    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np20b   r20    r19    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn20a   r20    r19    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn20b   r20    r19    VSS    VSS   nmos_rvt  l=20n nfin=1
Np21a   r21    r20    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np21b   r21    r20    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn21a   r21    r20    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn21b   r21    r20    VSS    VSS   nmos_rvt  l=20n nfin=1
Np22a   r22    r21    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np22b   r22    r21    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn22a   r22    r21    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn22b   r22    r21    VSS    VSS   nmos_rvt  l=20n nfin=1
Np23a   r23    r22    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np23b   r23    r22    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn23a   r23    r22    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn23b   r23    r22    VSS    VSS   nmos_rvt  l=20n nfin=1
Np24a   OUT    r23    VDDR   VDDR  pmos_slvt l=20n nfin=1
Np24b   OUT    r23    VDDR   VDDR  pmos_slvt l=20n nfin=1
Nn24a   OUT    r23    VSS    VSS   nmos_rvt  l=20n nfin=1
Nn24b   OUT    r23    VSS    VSS   nmos_rvt  l=20n nfin=1

* wire load
Ce0     e0     VSS    {cwire}
Cr0     r0     VSS    {cwire}
Cr1     r1     VSS    {cwire}
Cr2     r2     VSS    {cwire}
Cr3     r3     VSS    {cwire}
Cr4     r4     VSS    {cwire}
Cr5     r5     VSS    {cwire}
Cr6     r6     VSS    {cwire}
Cr7     r7     VSS    {cwire}
Cr8     r8     VSS    {cwire}
Cr9     r9     VSS    {cwire}
Cr10    r10    VSS    {cwire}
Cr11    r11    VSS    {cwire}
Cr12    r12    VSS    {cwire}
Cr13    r13    VSS    {cwire}
Cr14    r14    VSS    {cwire}
Cr15    r15    VSS    {cwire}
Cr16    r16    VSS    {cwire}
Cr17    r17    VSS    {cwire}
Cr18    r18    VSS    {cwire}
Cr19    r19    VSS    {cwire}
Cr20    r20    VSS    {cwire}
Cr21    r21    VSS    {cwire}
Cr22    r22    VSS    {cwire}
Cr23    r23    VSS    {cwire}
.ends sring_ref
