* ==========================================================================================
* sldo.sp  sensor supply regulator, light load
* ==========================================================================================
.subckt sldo VDD VSS EN VREF VREG IBN

* ------------------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------------------
* inverter, drives three gates only
Nenp    enb  EN   VDD  VDD  pmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nenn    enb  EN   VSS  VSS  nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* The tail is switched at its drain, so the copies keep their sources at VSS and mirror IBN
* exactly. 8 fins drop 20 mV (ss -40 C) to 34 mV (ff 125 C) at the tail current.
Nswt    tail EN   tc   VSS  nmos_lvt  l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
* pass gate to VDD while off, against the pair's leakage only
Ngoff   amp  EN   VDD  VDD  pmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* 2 fins, since nothing waits on VREG to fall
Ndis    VREG enb  VSS  VSS  nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------------------
* tail, 4 bias units: 32 uA at tt
Ntail01 tc   IBN  VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail02 tc   IBN  VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail03 tc   IBN  VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail04 tc   IBN  VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* input pair, 32 one-fin units a side: 3.8 mV offset sigma from the pair
* At 0.5 uA a fin the pair runs near VGS 0.27 V, in weak inversion (doc/sizing/gmid_nmos.csv,
* row nmos_lvt, l_nm 40, tt, 27), so the tail node stays above 0.1 V down to VREF 0.43 V.
* VREG sits on the diode side, because the amplifier drives the pass gate directly.
Nfb01   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb02   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb03   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb04   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb05   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb06   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb07   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb08   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb09   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb10   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb11   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb12   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb13   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb14   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb15   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb16   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb17   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb18   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb19   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb20   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb21   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb22   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb23   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb24   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb25   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb26   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb27   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb28   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb29   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb30   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb31   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb32   mir  VREG tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref01  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref02  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref03  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref04  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref05  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref06  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref07  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref08  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref09  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref10  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref11  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref12  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref13  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref14  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref15  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref16  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref17  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref18  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref19  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref20  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref21  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref22  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref23  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref24  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref25  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref26  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref27  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref28  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref29  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref30  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref31  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref32  amp  VREF tail VSS  nmos_lvt  l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* mirror load, 16 units a side, same device and length as the pass device so that the
* pass gate rests near the diode voltage at the rings' load
Nld01   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld02   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld03   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld04   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld05   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld06   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld07   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld08   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld09   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld10   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld11   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld12   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld13   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld14   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld15   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nld16   mir  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo01   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo02   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo03   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo04   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo05   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo06   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo07   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo08   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo09   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo10   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo11   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo12   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo13   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo14   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo15   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlo16   amp  mir  VDD  VDD  pmos_lvt  l=80n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------------------
* 64 fins, 0.4 to 0.7 uA a fin for the rings' 25 to 46 uA at 125 C, close to the load's
* 0.5 uA a fin
Npass01 VREG amp  VDD  VDD  pmos_lvt  l=80n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Npass02 VREG amp  VDD  VDD  pmos_lvt  l=80n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Npass03 VREG amp  VDD  VDD  pmos_lvt  l=80n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Npass04 VREG amp  VDD  VDD  pmos_lvt  l=80n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}

* One bias unit of minimum load holds the loop if the rings stop, since the pass device's
* leakage alone lifts VREG by 0.2 V at 27 C. It draws nothing with EN low, where VREG is 0.
Nmin    VREG IBN  VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* dominant pole of the loop, and the rings' ripple held to 0.6 mV
Cout    VREG VSS  {100p*cspread}

* ------------------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------------------
Cwenb   enb  VSS  {cwire}
Cwtc    tc   VSS  {cwire}
Cwtail  tail VSS  {cwire}
Cwmir   mir  VSS  {cwire}
Cwamp   amp  VSS  {cwire}
.ends sldo
