* ==========================================================================================
* vco.sp  three-stage regulated ring with 5-bit bank
* ==========================================================================================
.subckt vco VREG VSS EN B0 B1 B2 B3 B4 P0 P1 P2

* ------------------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------------------
* slvt at 80 nm, four times the minimum length. At VPRESET the slvt ring spreads 1.67:1 in
* speed over the corner and temperature points against 1.84:1 for lvt, and the bank's
* ratio has to cover that spread. Its speed leaves room for the longer length, which
* lowers flicker. 192 fins draw about 0.78 mA from VREG at tt 27 C, near the earlier ring's
* load on the regulator.
Nn0     P0     P2     VSS    VSS   nmos_slvt l=80n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Np0     P0     P2     VREG   VREG  pmos_slvt l=80n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nn1     P1     P0     mid    VSS   nmos_slvt l=80n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Np1     P1     P0     VREG   VREG  pmos_slvt l=80n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nn2     P2     P1     VSS    VSS   nmos_slvt l=80n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Np2     P2     P1     VREG   VREG  pmos_slvt l=80n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}

* ------------------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------------------
* EN low opens the footer of stage 1 and pulls P1 to VREG, so the ring stops with P0 and
* P1 high and P2 low, draws no crowbar current, and starts from that state at once.
* The footer sits on the source side, so its drain capacitance does not load P1. It stays
* at 20 nm because it sits in triode with its gate at VDD, where its noise is small, and a
* longer one would slow stage 1's pull-down.
Nen     mid    EN     VSS    VSS   nmos_lvt l=20n nfin=192 asej={jarea(192)} adej=0 psej={jperim(192)} pdej=0
Npu     P1     EN     VREG   VREG  pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* Capacitor bank
* ------------------------------------------------------------------------------------------
* Each bit is a PMOS with its gate on the stage node and source, drain and well on the bit
* line, so no diffusion sits on a ring node. A high bit inverts the channel over the whole
* swing (VSG from VDD - VREG to VDD), a low bit leaves only the overlap and fringe. Each
* bit's well is its own and sits at the bit's level, so the source and drain junctions
* carry no bias, and the well's junction to the substrate, which the model leaves out,
* loads only the driven bit line.
* 240 nm gives an on/off ratio near 16. The kit model is quasi-static; the channel's time
* constant estimated by hand is about 2 ps, small against the 45 ps edges at 6.5 GHz.
* 10 fins a unit put code 31 near 3.26 GHz at ff -40 C and code 0 near 6.46 GHz at ss 125 C,
* each about 7 % beyond the target range.
* The three stages share each bit line, so the bit line carries the bank's current at three
* times the ring frequency (about 140 mV peak to peak on B4 at ff -40 C through the kit-size
* driver). Its driver's impedance sets about 1 % of the frequency.
Nc00    B0     P0     B0     B0    pmos_lvt l=240n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nc01    B1     P0     B1     B1    pmos_lvt l=240n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Nc02    B2     P0     B2     B2    pmos_lvt l=240n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Nc03    B3     P0     B3     B3    pmos_lvt l=240n nfin=80 asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)}
Nc04    B4     P0     B4     B4    pmos_lvt l=240n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}
Nc10    B0     P1     B0     B0    pmos_lvt l=240n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nc11    B1     P1     B1     B1    pmos_lvt l=240n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Nc12    B2     P1     B2     B2    pmos_lvt l=240n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Nc13    B3     P1     B3     B3    pmos_lvt l=240n nfin=80 asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)}
Nc14    B4     P1     B4     B4    pmos_lvt l=240n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}
Nc20    B0     P2     B0     B0    pmos_lvt l=240n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nc21    B1     P2     B1     B1    pmos_lvt l=240n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Nc22    B2     P2     B2     B2    pmos_lvt l=240n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Nc23    B3     P2     B3     B3    pmos_lvt l=240n nfin=80 asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)}
Nc24    B4     P2     B4     B4    pmos_lvt l=240n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}

* wire load
Cmid    mid    VSS    {cwire}
.ends vco
