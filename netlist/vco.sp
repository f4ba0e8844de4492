* ==========================================================================================
* vco.sp  three-stage regulated ring with 5-bit bank
* ==========================================================================================
.subckt vco VREG VSS EN B0 B1 B2 B3 B4 P0 P1 P2

* ------------------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------------------
* 264 fins: 0.8 mA from VREG at tt, 0.5 mA at ss -40 C. The ring has speed to spare, so
* the stages use three times the minimum length, and the larger gate area lowers flicker.
* At 60 nm a fin carries 8.6 uA (NMOS) and 5.1 uA (PMOS) with VPRESET on the gate at
* tt 27 C (doc/sizing/gmid_nmos.csv and gmid_pmos.csv, rows l_nm 60, tt, 27, 0.450 V).
Nn0     P0     P2     VSS    VSS   nmos_lvt l=60n nfin=264 asej={jarea(264)} adej={jarea(264)} psej={jperim(264)} pdej={jperim(264)}
Np0     P0     P2     VREG   VREG  pmos_lvt l=60n nfin=264 asej={jarea(264)} adej={jarea(264)} psej={jperim(264)} pdej={jperim(264)}
Nn1     P1     P0     mid    VSS   nmos_lvt l=60n nfin=264 asej={jarea(264)} adej={jarea(264)} psej={jperim(264)} pdej={jperim(264)}
Np1     P1     P0     VREG   VREG  pmos_lvt l=60n nfin=264 asej={jarea(264)} adej={jarea(264)} psej={jperim(264)} pdej={jperim(264)}
Nn2     P2     P1     VSS    VSS   nmos_lvt l=60n nfin=264 asej={jarea(264)} adej={jarea(264)} psej={jperim(264)} pdej={jperim(264)}
Np2     P2     P1     VREG   VREG  pmos_lvt l=60n nfin=264 asej={jarea(264)} adej={jarea(264)} psej={jperim(264)} pdej={jperim(264)}

* ------------------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------------------
* EN low opens the footer of stage 1 and pulls P1 to VREG, so the ring stops with P0 and
* P1 high and P2 low, draws no crowbar current, and starts from that state at once.
* The footer sits on the source side, so its drain capacitance does not load P1.
Nen     mid    EN     VSS    VSS   nmos_lvt l=20n nfin=264 asej={jarea(264)} adej=0 psej={jperim(264)} pdej=0
Npu     P1     EN     VREG   VREG  pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* Capacitor bank
* ------------------------------------------------------------------------------------------
* Each bit is an NMOS with its channel on the stage node and its gate on the bit, inverted
* when the bit is high and left with its overlap capacitance when low. The 160 nm channel
* gives an on/off ratio near 14. The kit model is quasi-static; the channel time constant
* estimated by hand is about 2 ps, small against the 25 ps edges at 9 GHz.
* 18 fins a unit: codes 0 to 31 span 3.4:1 at VPRESET, tt
Nc00    P0     B0     P0     VSS   nmos_lvt l=160n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)}
Nc01    P0     B1     P0     VSS   nmos_lvt l=160n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nc02    P0     B2     P0     VSS   nmos_lvt l=160n nfin=72 asej={jarea(72)} adej={jarea(72)} psej={jperim(72)} pdej={jperim(72)}
Nc03    P0     B3     P0     VSS   nmos_lvt l=160n nfin=144 asej={jarea(144)} adej={jarea(144)} psej={jperim(144)} pdej={jperim(144)}
Nc04    P0     B4     P0     VSS   nmos_lvt l=160n nfin=288 asej={jarea(288)} adej={jarea(288)} psej={jperim(288)} pdej={jperim(288)}
Nc10    P1     B0     P1     VSS   nmos_lvt l=160n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)}
Nc11    P1     B1     P1     VSS   nmos_lvt l=160n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nc12    P1     B2     P1     VSS   nmos_lvt l=160n nfin=72 asej={jarea(72)} adej={jarea(72)} psej={jperim(72)} pdej={jperim(72)}
Nc13    P1     B3     P1     VSS   nmos_lvt l=160n nfin=144 asej={jarea(144)} adej={jarea(144)} psej={jperim(144)} pdej={jperim(144)}
Nc14    P1     B4     P1     VSS   nmos_lvt l=160n nfin=288 asej={jarea(288)} adej={jarea(288)} psej={jperim(288)} pdej={jperim(288)}
Nc20    P2     B0     P2     VSS   nmos_lvt l=160n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)}
Nc21    P2     B1     P2     VSS   nmos_lvt l=160n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nc22    P2     B2     P2     VSS   nmos_lvt l=160n nfin=72 asej={jarea(72)} adej={jarea(72)} psej={jperim(72)} pdej={jperim(72)}
Nc23    P2     B3     P2     VSS   nmos_lvt l=160n nfin=144 asej={jarea(144)} adej={jarea(144)} psej={jperim(144)} pdej={jperim(144)}
Nc24    P2     B4     P2     VSS   nmos_lvt l=160n nfin=288 asej={jarea(288)} adej={jarea(288)} psej={jperim(288)} pdej={jperim(288)}

* wire load
Cmid    mid    VSS    {cwire}
.ends vco
