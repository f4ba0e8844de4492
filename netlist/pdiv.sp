* ==========================================================================================
* pdiv.sp  programmable divide by 7 to 12
* ==========================================================================================
.subckt pdiv VDD VSS CK RSTB S0 S1 S2 S3 FB

* Devices are 1 fin where not noted. Every flop-to-flop path has a whole input period, and
* at 1 fin the divider still runs at 10 GHz at ss, against the 4.3 GHz it needs.

* ------------------------------------------------------------------------------------------
* Clock and reset buffers
* ------------------------------------------------------------------------------------------
* 2 fins, the whole load on div2 Q
Nck1p   ckb    CK     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nck1n   ckb    CK     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* 4 fins for the 24 clock gates
Nck2p   cki    ckb    VDD    VDD   pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nck2n   cki    ckb    VSS    VSS   nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrstp   rst    RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrstn   rst    RSTB   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Tap enables
* ------------------------------------------------------------------------------------------
* taps for each P: 7 q2 q3, 8 q3, 9 q3 q4, 10 q4, 11 q4 q5, 12 q5
* codes outside 7 to 12 are don't-cares in these terms
* e2 = !S3
Ne2p    e2     S3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne2n    e2     S3     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* e3 = !((S1 + S2) S3)
Ne3p1   e3     S3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne3p2   e3p    S1     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne3p3   e3     S2     e3p    VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Ne3n1   e3     S3     e3n    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne3n2   e3n    S1     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne3n3   e3n    S2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* e4 = !S2 (S1 + S0)
Nn10p1  n10p   S1     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn10p2  n10    S0     n10p   VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn10n1  n10    S1     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn10n2  n10    S0     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne4p1   e4p    S2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne4p2   e4     n10    e4p    VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Ne4n1   e4     S2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne4n2   e4     n10    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* e5 = !e3 (S0 + S2)
Nn02p1  n02p   S0     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn02p2  n02    S2     n02p   VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nn02n1  n02    S0     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn02n2  n02    S2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne5p1   e5p    e3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne5p2   e5     n02    e5p    VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Ne5n1   e5     e3     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ne5n2   e5     n02    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Feedback taps
* ------------------------------------------------------------------------------------------
* x = !(q2 e2 + q3 e3) and y = !(q4 e4 + q5 e5), so x y is the Johnson feedback
Nxp1    xp     o2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nxp2    xp     e2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nxp3    x      q3     xp     VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nxp4    x      e3     xp     VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nxn1    x      o2     xa     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nxn2    xa     e2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nxn3    x      q3     xb     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nxn4    xb     e3     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nyp1    yp     o4     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nyp2    yp     e4     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nyp3    y      q5     yp     VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nyp4    y      e5     yp     VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nyn1    y      o4     ya     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nyn2    ya     e4     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nyn3    y      q5     yb     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nyn4    yb     e5     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0

* ------------------------------------------------------------------------------------------
* Flop 0, input x y RSTB
* ------------------------------------------------------------------------------------------
* RSTB in the input stage makes the release synchronous
Nf0p1   t0     x      VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0p2   t0     y      VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0p6   a0     cki    t0     VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0p7   a0     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0n1   a0     x      u0     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0n2   u0     y      v0     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nf0n8   v0     RSTB   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* precharged stage
Nf0p3   b0     cki    VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0n3   b0     a0     m0     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0n4   m0     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held high in reset whether or not CK runs
Nf0p4   o0     b0     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0p5   o0     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0n5   o0     b0     n0     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf0n6   n0     cki    r0     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nf0n7   r0     RSTB   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output, also the input of flop 1
* 3 fins for the PFD clock input and its wire
Nfbp    FB     o0     VDD    VDD   pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nfbn    FB     o0     VSS    VSS   nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}

* Flops 1 to 5 pass their output stage node on, so the node is the true state in even
* flops and its complement in odd ones, and reset pulls each to its own zero level. This
* reset holds only while CK is low, as div2 keeps it in reset. With CK running, these nodes
* glitch at each edge but the state after release and FB are still right.
* ------------------------------------------------------------------------------------------
* Flop 1
* ------------------------------------------------------------------------------------------
* input stage
Nf1p1   t1     FB     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf1p2   a1     cki    t1     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nf1n1   a1     FB     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* precharged stage
Nf1p3   b1     cki    VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf1n3   b1     a1     m1     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf1n4   m1     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held high in reset
Nf1p4   o1     b1     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf1n5   o1     b1     n1     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf1n6   n1     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nf1p5   o1     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Flop 2
* ------------------------------------------------------------------------------------------
* input stage
Nf2p1   t2     o1     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf2p2   a2     cki    t2     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nf2n1   a2     o1     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* precharged stage
Nf2p3   b2     cki    VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf2n3   b2     a2     m2     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf2n4   m2     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held low in reset
Nf2p4   o2     b2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf2n5   o2     b2     n2     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf2n6   n2     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nf2n7   o2     rst    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Flop 3
* ------------------------------------------------------------------------------------------
* input stage
Nf3p1   t3     o2     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf3p2   a3     cki    t3     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nf3n1   a3     o2     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* precharged stage
Nf3p3   b3     cki    VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf3n3   b3     a3     m3     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf3n4   m3     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held high in reset
Nf3p4   o3     b3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf3n5   o3     b3     n3     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf3n6   n3     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nf3p5   o3     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* true state for the taps
Nq3p    q3     o3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq3n    q3     o3     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Flop 4
* ------------------------------------------------------------------------------------------
* input stage
Nf4p1   t4     o3     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf4p2   a4     cki    t4     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nf4n1   a4     o3     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* precharged stage
Nf4p3   b4     cki    VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf4n3   b4     a4     m4     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf4n4   m4     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held low in reset
Nf4p4   o4     b4     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf4n5   o4     b4     n4     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf4n6   n4     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nf4n7   o4     rst    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Flop 5
* ------------------------------------------------------------------------------------------
* input stage
Nf5p1   t5     o4     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf5p2   a5     cki    t5     VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nf5n1   a5     o4     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* precharged stage
Nf5p3   b5     cki    VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf5n3   b5     a5     m5     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf5n4   m5     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
* output stage, held high in reset
Nf5p4   o5     b5     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf5n5   o5     b5     n5     VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nf5n6   n5     cki    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej=0 psej={jperim(1)} pdej=0
Nf5p5   o5     RSTB   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* true state for the taps
Nq5p    q5     o5     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq5n    q5     o5     VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------------------
Cckb    ckb    VSS    {cwire}
Ccki    cki    VSS    {cwire}
Crst    rst    VSS    {cwire}
Ce2     e2     VSS    {cwire}
Ce3     e3     VSS    {cwire}
Ce3p    e3p    VSS    {cwire}
Ce3n    e3n    VSS    {cwire}
Cn10    n10    VSS    {cwire}
Cn10p   n10p   VSS    {cwire}
Ce4     e4     VSS    {cwire}
Ce4p    e4p    VSS    {cwire}
Cn02    n02    VSS    {cwire}
Cn02p   n02p   VSS    {cwire}
Ce5     e5     VSS    {cwire}
Ce5p    e5p    VSS    {cwire}
Cx      x      VSS    {cwire}
Cxp     xp     VSS    {cwire}
Cxa     xa     VSS    {cwire}
Cxb     xb     VSS    {cwire}
Cy      y      VSS    {cwire}
Cyp     yp     VSS    {cwire}
Cya     ya     VSS    {cwire}
Cyb     yb     VSS    {cwire}
Ct0     t0     VSS    {cwire}
Ca0     a0     VSS    {cwire}
Cu0     u0     VSS    {cwire}
Cv0     v0     VSS    {cwire}
Cb0     b0     VSS    {cwire}
Cm0     m0     VSS    {cwire}
Co0     o0     VSS    {cwire}
Cn0     n0     VSS    {cwire}
Cr0     r0     VSS    {cwire}
Ct1     t1     VSS    {cwire}
Ca1     a1     VSS    {cwire}
Cb1     b1     VSS    {cwire}
Cm1     m1     VSS    {cwire}
Co1     o1     VSS    {cwire}
Cn1     n1     VSS    {cwire}
Ct2     t2     VSS    {cwire}
Ca2     a2     VSS    {cwire}
Cb2     b2     VSS    {cwire}
Cm2     m2     VSS    {cwire}
Co2     o2     VSS    {cwire}
Cn2     n2     VSS    {cwire}
Ct3     t3     VSS    {cwire}
Ca3     a3     VSS    {cwire}
Cb3     b3     VSS    {cwire}
Cm3     m3     VSS    {cwire}
Co3     o3     VSS    {cwire}
Cn3     n3     VSS    {cwire}
Cq3     q3     VSS    {cwire}
Ct4     t4     VSS    {cwire}
Ca4     a4     VSS    {cwire}
Cb4     b4     VSS    {cwire}
Cm4     m4     VSS    {cwire}
Co4     o4     VSS    {cwire}
Cn4     n4     VSS    {cwire}
Ct5     t5     VSS    {cwire}
Ca5     a5     VSS    {cwire}
Cb5     b5     VSS    {cwire}
Cm5     m5     VSS    {cwire}
Co5     o5     VSS    {cwire}
Cn5     n5     VSS    {cwire}
Cq5     q5     VSS    {cwire}
.ends pdiv
