* ==========================================================================================
* pll_top.sp  loop, output buffer and sensor of ammratioring
* ==========================================================================================
* Not a listed cell: decks include it after the cells, so that every block below is the
* netlist that signoff supplies. VCOEN is the logic's enable of the ring, kept low while
* the sensor measures so that the sensor rings see no supply noise from the VCO. The PFD
* is enabled with the pump (CPEN), and the logic releases CPEN and DIVRSTB together.

* ------------------------------------------------------------------------------------------
* Loop, output buffer, bias and window
* ------------------------------------------------------------------------------------------
.subckt pll_core VDD VSS EN VCOEN REF B0 B1 B2 B3 B4 S0 S1 S2 S3 PRE GEAR CPEN DIVRSTB
+ WCK CKOUT FB WLO WHI VPRESET IBN
xbias   VDD VSS EN IBP IBN                                   bias
xwin    VDD VSS WCK VCTRL VLO VPRESET VHI WLO WHI            win
xpfd    VDD VSS REF FB CPEN UP UPB DN DNB                    pfd
xcp     VDD VSS UP UPB DN DNB CPEN GEAR IBN VCTRL            cp
xlpf    VDD VSS VCTRL PRE GEAR VPRESET IBN                   lpf
xldo    VDD VSS EN VCTRL VREG IBN                            ldo
xvco    VREG VSS VCOEN B0 B1 B2 B3 B4 P0 P1 P2               vco
xlsh    VDD VSS VREG P0 CKV                                  lsh
xbuf    VDD VSS CKV CKOUT                                    buf
xdiv2   VDD VSS CKV DIVRSTB Q2 Q2B                           div2
xpdiv   VDD VSS Q2 DIVRSTB S0 S1 S2 S3 FB                    pdiv

* wire load
cw1  IBP     VSS {cwire}
cw2  VCTRL   VSS {cwire}
cw3  VLO     VSS {cwire}
cw4  VHI     VSS {cwire}
cw5  UP      VSS {cwire}
cw6  UPB     VSS {cwire}
cw7  DN      VSS {cwire}
cw8  DNB     VSS {cwire}
cw9  VREG    VSS {cwire}
cw10 P1      VSS {cwire}
cw11 P2      VSS {cwire}
cw12 CKV     VSS {cwire}
cw13 Q2      VSS {cwire}
cw14 Q2B     VSS {cwire}
cw15 P0      VSS {cwire}
.ends pll_core

* ------------------------------------------------------------------------------------------
* Relative delay ratio sensor
* ------------------------------------------------------------------------------------------
.subckt pll_sensor VDD VSS SEN SRSTB VPRESET IBN SCKC SCKR
xsldo   VDD VSS SEN VPRESET VDDR IBN                         sldo
xsctl   VSS VDDR SEN SCTL                                    sring_ctl
xsref   VSS VDDR SEN SREF                                    sring_ref
xslshc  VDD VSS VDDR SCTL SCTLL                              lsh
xslshr  VDD VSS VDDR SREF SREFL                              lsh
xsdivc  VDD VSS SCTLL SRSTB SCKC                             sdiv8
xsdivr  VDD VSS SREFL SRSTB SCKR                             sdiv8

* wire load
cw1  VDDR    VSS {cwire}
cw2  SCTL    VSS {cwire}
cw3  SREF    VSS {cwire}
cw4  SCTLL   VSS {cwire}
cw5  SREFL   VSS {cwire}
.ends pll_sensor

* ------------------------------------------------------------------------------------------
* Whole IP
* ------------------------------------------------------------------------------------------
.subckt pll_top VDD VSS EN VCOEN REF B0 B1 B2 B3 B4 S0 S1 S2 S3 PRE GEAR CPEN DIVRSTB
+ SEN SRSTB WCK CKOUT FB SCKC SCKR WLO WHI
xcore   VDD VSS EN VCOEN REF B0 B1 B2 B3 B4 S0 S1 S2 S3 PRE GEAR CPEN DIVRSTB
+ WCK CKOUT FB WLO WHI VPRESET IBN                           pll_core
xsensor VDD VSS SEN SRSTB VPRESET IBN SCKC SCKR              pll_sensor
cw1  VPRESET VSS {cwire}
cw2  IBN     VSS {cwire}
.ends pll_top
