* ==========================================================================================
* win.sp  VCTRL window ladder and clocked comparators
* ==========================================================================================
.subckt win VDD VSS CK VCTRL VLO VPRESET VHI WLO WHI

* ------------------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------------------
* 39:6:6:19 of 350 kOhm gives the taps at 39/70, 45/70 and 51/70 of VDD with 2 uA.
Rl1     VLO     VSS     {195k*rspread}
Rl2     VPRESET VLO     {30k*rspread}
Rl3     VHI     VPRESET {30k*rspread}
Rl4     VDD     VHI     {95k*rspread}
Cl1     VLO     VSS     {1p*cspread}
Cl2     VPRESET VSS     {1p*cspread}
Cl3     VHI     VSS     {1p*cspread}

* ------------------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------------------
Nck_p   ckb    CK     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nck_n   ckb    CK     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Low comparator, WLO when VCTRL is below VLO
* ------------------------------------------------------------------------------------------
* input pair, 56 one-fin units a side
* Every unit carries its own threshold offset, so 56 units a side bring the pair to 2.8 mV sigma.
Nlo_a01 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a02 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a03 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a04 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a05 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a06 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a07 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a08 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a09 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a10 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a11 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a12 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a13 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a14 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a15 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a16 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a17 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a18 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a19 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a20 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a21 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a22 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a23 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a24 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a25 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a26 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a27 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a28 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a29 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a30 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a31 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a32 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a33 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a34 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a35 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a36 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a37 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a38 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a39 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a40 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a41 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a42 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a43 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a44 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a45 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a46 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a47 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a48 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a49 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a50 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a51 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a52 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a53 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a54 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a55 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_a56 lo_fm  VLO    lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b01 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b02 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b03 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b04 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b05 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b06 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b07 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b08 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b09 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b10 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b11 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b12 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b13 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b14 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b15 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b16 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b17 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b18 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b19 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b20 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b21 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b22 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b23 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b24 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b25 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b26 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b27 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b28 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b29 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b30 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b31 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b32 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b33 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b34 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b35 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b36 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b37 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b38 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b39 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b40 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b41 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b42 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b43 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b44 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b45 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b46 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b47 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b48 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b49 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b50 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b51 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b52 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b53 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b54 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b55 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_b56 lo_fp  VCTRL  lo_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* integrating first stage
* A narrow long tail moves the pair toward weak inversion, which raises the gain ahead
* of the latch. One 40 nm fin at full gate drive carries 30.5 uA (doc/sizing/gmid_nmos.csv,
* row nmos_lvt, l_nm 40, tt, 27, 0.700 V), about 0.27 uA for each of the 112 pair fins. That
* lies between the rows at VGS 0.200 and 0.250 V of nmos_lvt, l_nm 20 (0.18 and 0.87 uA a
* fin, gm/ID 34.6 and 27.5 /V).
Nlo_t   lo_t   CK     VSS    VSS   nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* The tail node is pulled to VDD in reset because a floating tail stops the operating point.
Nlo_pt  lo_t   CK     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_pa  lo_fm  CK     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo_pb  lo_fp  CK     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* latch
* Eight one-fin SRAM-threshold inputs (phig 4.45 against 4.372 eV of rvt) release the
* latch while the first stage still has gain. With rvt inputs both first-stage outputs
* reached the tail at ff 125 C before release, and the latch's own offset decided.
Nlo_s   lo_s   ckb    VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo_lpa lo_y   lo_n   lo_s   VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_lpb lo_n   lo_y   lo_s   VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_lna lo_y   lo_n   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_lnb lo_n   lo_y   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ia1 lo_y   lo_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ia2 lo_y   lo_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ia3 lo_y   lo_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ia4 lo_y   lo_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ia5 lo_y   lo_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ia6 lo_y   lo_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ia7 lo_y   lo_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ia8 lo_y   lo_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ib1 lo_n   lo_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ib2 lo_n   lo_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ib3 lo_n   lo_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ib4 lo_n   lo_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ib5 lo_n   lo_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ib6 lo_n   lo_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ib7 lo_n   lo_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_ib8 lo_n   lo_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* set-reset hold
* QB pulls up harder than the flag, so the operating point settles with the flag low
* (a symmetric latch lands on its metastable point at ff -40 C).
Nlo_qp1 lo_qa  lo_n   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_qp2 WLO    lo_qb  lo_qa  VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nlo_qn1 WLO    lo_n   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_qn2 WLO    lo_qb  VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_qp3 lo_qc  lo_y   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(4)} psej={jperim(1)} pdej={jperim(4)}
Nlo_qp4 lo_qb  WLO    lo_qc  VDD   pmos_lvt l=20n nfin=4 asej=0 adej={jarea(4)} psej=0 pdej={jperim(4)}
Nlo_qn3 lo_qb  lo_y   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlo_qn4 lo_qb  WLO    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* High comparator, WHI when VCTRL is above VHI
* ------------------------------------------------------------------------------------------
* input pair, 56 one-fin units a side
* Every unit carries its own threshold offset, so 56 units a side bring the pair to 2.8 mV sigma.
Nhi_a01 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a02 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a03 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a04 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a05 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a06 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a07 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a08 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a09 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a10 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a11 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a12 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a13 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a14 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a15 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a16 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a17 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a18 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a19 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a20 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a21 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a22 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a23 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a24 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a25 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a26 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a27 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a28 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a29 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a30 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a31 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a32 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a33 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a34 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a35 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a36 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a37 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a38 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a39 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a40 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a41 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a42 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a43 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a44 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a45 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a46 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a47 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a48 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a49 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a50 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a51 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a52 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a53 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a54 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a55 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_a56 hi_fm  VCTRL  hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b01 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b02 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b03 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b04 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b05 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b06 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b07 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b08 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b09 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b10 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b11 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b12 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b13 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b14 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b15 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b16 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b17 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b18 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b19 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b20 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b21 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b22 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b23 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b24 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b25 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b26 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b27 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b28 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b29 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b30 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b31 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b32 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b33 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b34 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b35 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b36 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b37 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b38 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b39 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b40 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b41 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b42 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b43 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b44 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b45 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b46 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b47 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b48 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b49 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b50 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b51 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b52 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b53 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b54 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b55 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_b56 hi_fp  VHI    hi_t   VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* integrating first stage
* A narrow long tail moves the pair toward weak inversion, which raises the gain ahead
* of the latch. One 40 nm fin at full gate drive carries 30.5 uA (doc/sizing/gmid_nmos.csv,
* row nmos_lvt, l_nm 40, tt, 27, 0.700 V), about 0.27 uA for each of the 112 pair fins. That
* lies between the rows at VGS 0.200 and 0.250 V of nmos_lvt, l_nm 20 (0.18 and 0.87 uA a
* fin, gm/ID 34.6 and 27.5 /V).
Nhi_t   hi_t   CK     VSS    VSS   nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* The tail node is pulled to VDD in reset because a floating tail stops the operating point.
Nhi_pt  hi_t   CK     VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_pa  hi_fm  CK     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhi_pb  hi_fp  CK     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* latch
* Eight one-fin SRAM-threshold inputs (phig 4.45 against 4.372 eV of rvt) release the
* latch while the first stage still has gain. With rvt inputs both first-stage outputs
* reached the tail at ff 125 C before release, and the latch's own offset decided.
Nhi_s   hi_s   ckb    VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhi_lpa hi_y   hi_n   hi_s   VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_lpb hi_n   hi_y   hi_s   VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_lna hi_y   hi_n   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_lnb hi_n   hi_y   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ia1 hi_y   hi_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ia2 hi_y   hi_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ia3 hi_y   hi_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ia4 hi_y   hi_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ia5 hi_y   hi_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ia6 hi_y   hi_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ia7 hi_y   hi_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ia8 hi_y   hi_fm  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ib1 hi_n   hi_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ib2 hi_n   hi_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ib3 hi_n   hi_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ib4 hi_n   hi_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ib5 hi_n   hi_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ib6 hi_n   hi_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ib7 hi_n   hi_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_ib8 hi_n   hi_fp  VSS    VSS   nmos_sram l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* set-reset hold
* QB pulls up harder than the flag, so the operating point settles with the flag low
* (a symmetric latch lands on its metastable point at ff -40 C).
Nhi_qp1 hi_qa  hi_n   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_qp2 WHI    hi_qb  hi_qa  VDD   pmos_lvt l=20n nfin=1 asej=0 adej={jarea(1)} psej=0 pdej={jperim(1)}
Nhi_qn1 WHI    hi_n   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_qn2 WHI    hi_qb  VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_qp3 hi_qc  hi_y   VDD    VDD   pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(4)} psej={jperim(1)} pdej={jperim(4)}
Nhi_qp4 hi_qb  WHI    hi_qc  VDD   pmos_lvt l=20n nfin=4 asej=0 adej={jarea(4)} psej=0 pdej={jperim(4)}
Nhi_qn3 hi_qb  hi_y   VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhi_qn4 hi_qb  WHI    VSS    VSS   nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ------------------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------------------
Cw01    ckb    VSS    {cwire}
Cw02    lo_fm  VSS    {cwire}
Cw03    lo_fp  VSS    {cwire}
Cw04    lo_t   VSS    {cwire}
Cw05    lo_s   VSS    {cwire}
Cw06    lo_y   VSS    {cwire}
Cw07    lo_n   VSS    {cwire}
Cw08    lo_qa  VSS    {cwire}
Cw09    lo_qb  VSS    {cwire}
Cw10    lo_qc  VSS    {cwire}
Cw11    hi_fm  VSS    {cwire}
Cw12    hi_fp  VSS    {cwire}
Cw13    hi_t   VSS    {cwire}
Cw14    hi_s   VSS    {cwire}
Cw15    hi_y   VSS    {cwire}
Cw16    hi_n   VSS    {cwire}
Cw17    hi_qa  VSS    {cwire}
Cw18    hi_qb  VSS    {cwire}
Cw19    hi_qc  VSS    {cwire}
.ends win
