* ==========================================================================================
* ldo.sp  PMOS-pass regulator for the ring
* ==========================================================================================
.subckt ldo VDD VSS EN VREF VREG IBN

* ------------------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------------------
Nenp    enb  EN   VDD  VDD  pmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nenn    enb  EN   VSS  VSS  nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* The tail is switched at its drain, so the copies keep their sources at VSS and mirror IBN
* exactly. 256 fins drop about 15 mV at 0.9 mA.
Nswt    tail EN   tc   VSS  nmos_lvt  l=20n nfin=256 asej={jarea(256)} adej={jarea(256)} psej={jperim(256)} pdej={jperim(256)}
* With EN low amp goes to VDD and dn to VSS, so the driver and its mirror carry nothing.
Nampoff amp  EN   VDD  VDD  pmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndnoff  dn   enb  VSS  VSS  nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngoff   gate EN   VDD  VDD  pmos_lvt  l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndis    VREG enb  VSS  VSS  nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Start-up bypass
* ------------------------------------------------------------------------------------------
* For about 0.35 us after EN rises, the bypass shorts the tail filter so that the tail gates
* follow IBN at once. Through the filter alone they took about 20 us from 0 V, since bias
* pulls IBN low while EN is low. The pulse must outlast the start of the bias cell.
* The pulse comes from a differentiator whose node rests at VSS through Rdif, so the
* operating point has no timing node to resolve.
Nenbp   enp  enb  VDD  VDD  pmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nenbn   enp  enb  VSS  VSS  nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cdif    enp  dif  {0.5p*cspread}
Rdif    dif  VSS  {1meg*rspread}
* clamps the undershoot when EN falls
Nclamp  dif  VSS  VSS  VSS  nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndifp   bypb dif  VDD  VDD  pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndifn   bypb dif  VSS  VSS  nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbyip   byp  bypb VDD  VDD  pmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbyin   byp  bypb VSS  VSS  nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* transmission gate, 8 fins a side: a few ns with Cnb
Nbypn   IBN  byp  nb   VSS  nmos_lvt  l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nbypp   IBN  bypb nb   VDD  pmos_lvt  l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* ------------------------------------------------------------------------------------------
* Start-up hold
* ------------------------------------------------------------------------------------------
* Until the tail carries about a quarter of its current, Nhold keeps dn low and so the pass
* device off. Without it the starved amplifier turned the pass device fully on at enable,
* and VREG overshot to 0.59 V with only the light load to discharge it.
* Nlive copies four bias units against Nlref (about 9 uA at tt), which is off with EN low.
* One 160 nm fin with its gate at VSS gives 7.82 uA at VSD 0.35 V (doc/sizing/gmid_pmos.csv,
* row pmos_lvt, l_nm 160, tt, 27, 0.700 V). Nlref does not follow the bias current, so
* with two units the hold stayed partly on at ff -40 C with R at 1.2 (dead at 0.39 V).
Nlive   dead nb   VSS  VSS  nmos_lvt  l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nlref   dead enb  VDD  VDD  pmos_lvt  l=160n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold   dn   dead VSS  VSS  nmos_lvt  l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------------------
* Tail gates are filtered from IBN (160 kHz). Tail noise is 90 times that of the bias unit and
* reaches VREG through the imbalance of the mirror. Cnb is small so that IBN's 8 uA charges
* both regulators' filters within 0.1 us during the bypass.
Rnb     IBN  nb   {1meg*rspread}
Cnb     nb   VSS  {1p*cspread}

* tail, 90 bias units: 0.7 mA at tt sets the pair noise at ss
Ntail01 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail02 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail03 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail04 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail05 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail06 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail07 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail08 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail09 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail10 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail11 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail12 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail13 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail14 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail15 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail16 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail17 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail18 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail19 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail20 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail21 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail22 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail23 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail24 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail25 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail26 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail27 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail28 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail29 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail30 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail31 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail32 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail33 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail34 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail35 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail36 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail37 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail38 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail39 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail40 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail41 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail42 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail43 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail44 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail45 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail46 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail47 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail48 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail49 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail50 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail51 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail52 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail53 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail54 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail55 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail56 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail57 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail58 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail59 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail60 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail61 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail62 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail63 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail64 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail65 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail66 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail67 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail68 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail69 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail70 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail71 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail72 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail73 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail74 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail75 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail76 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail77 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail78 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail79 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail80 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail81 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail82 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail83 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail84 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail85 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail86 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail87 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail88 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail89 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail90 tc   nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* input pair, 24 units a side: 13 mV offset at 3 sigma from the pair itself
* VREG sits on the diode side, because a rising amp turns the pass device off.
Nref01  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref02  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref03  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref04  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref05  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref06  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref07  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref08  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref09  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref10  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref11  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref12  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref13  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref14  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref15  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref16  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref17  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref18  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref19  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref20  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref21  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref22  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref23  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref24  amp  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb01   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb02   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb03   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb04   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb05   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb06   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb07   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb08   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb09   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb10   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb11   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb12   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb13   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb14   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb15   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb16   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb17   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb18   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb19   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb20   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb21   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb22   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb23   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb24   mir  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}

* mirror load, 8 units a side: slvt keeps mir near 0.4 V for VREF up to 0.545 V at ss
* A fin carries 1.63 uA at VSG 0.300 V (doc/sizing/gmid_pmos.csv, row pmos_slvt, l_nm 80,
* tt, 27, 0.300 V), so the 288 fins a side hold mir near 0.4 V up to about 0.47 mA a side.
Nld01   mir  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nld02   mir  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nld03   mir  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nld04   mir  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nld05   mir  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nld06   mir  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nld07   mir  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nld08   mir  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nlo01   amp  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nlo02   amp  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nlo03   amp  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nlo04   amp  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nlo05   amp  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nlo06   amp  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nlo07   amp  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nlo08   amp  mir  VDD  VDD  pmos_slvt l=80n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}

* ------------------------------------------------------------------------------------------
* Gate driver and pass device
* ------------------------------------------------------------------------------------------
* The amplifier's output can't fall below its tail (about 0.28 V), so an NMOS driver on amp
* never turned off at ff 125 C. The driver is a PMOS, turned off by amp rising towards VDD,
* and its current is mirrored 1:32 onto the pass gate. At 2 mA it carries 19 uA at VSG
* 0.30 V, 0.6 uA a fin (doc/sizing/gmid_pmos.csv, row pmos_lvt, l_nm 80, tt, 27, 0.300 V).
Npdrv   dn   amp  VDD  VDD  pmos_lvt  l=80n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nmd     dn   dn   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmg     gate dn   VSS  VSS  nmos_lvt  l=40n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
* Ndead takes the first 2 to 3 uA of the driver's current, so the driver's leakage with amp
* high never reaches the mirror and the pass device turns off at no load when hot. rvt on the
* lvt bias gate gives about twice the current at 125 C as at -40 C, which keeps the light-load
* error down hot without raising the loop gain cold.
Ndead   dn   nb   VSS  VSS  nmos_rvt  l=40n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Rg      VDD  gate {5k*rspread}

* Lag network on amp: above about 30 MHz it lowers the amplifier's gain by about three and
* raises its output pole, so the loop keeps 45 deg at ff -40 C and 2 mA.
Rlag    amp  lag  {2k*rspread}
Clag    lag  VDD  {3p*cspread}

* diode 1:8 with the pass device
Ndio1   gate gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Ndio2   gate gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Ndio3   gate gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}

* pass device, 480 fins: 2 mA at 0.12 V dropout at ss
Npass01 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass02 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass03 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass04 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass05 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass06 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass07 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass08 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass09 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass10 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass11 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass12 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass13 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass14 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass15 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass16 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass17 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass18 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass19 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass20 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass21 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass22 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass23 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Npass24 VREG gate VDD  VDD  pmos_lvt  l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}

* Minimum load, 16 bias units (about 0.13 mA at tt). With the VCO stopped it is all that
* pulls VREG down after the overshoot at enable, so it sets the settling there (enable
* bench, 1.1 mV still drifting at ss -40 C with 10 units).
Nmin01  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin02  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin03  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin04  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin05  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin06  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin07  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin08  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin09  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin10  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin11  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin12  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin13  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin14  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin15  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin16  VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* VREG decoupling, dominant pole of the loop, sized with the lag network for 45 deg at
* ff -40 C and 2 mA and a 100 MHz closed loop at ss 125 C and 0.3 mA
Cout    VREG VSS  {350p*cspread}

* ------------------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------------------
Cwenb    enb  VSS  {cwire}
Cwtc     tc   VSS  {cwire}
Cwnb     nb   VSS  {cwire}
Cwtail   tail VSS  {cwire}
Cwmir    mir  VSS  {cwire}
Cwamp    amp  VSS  {cwire}
Cwgate   gate VSS  {cwire}
Cwdn     dn   VSS  {cwire}
Cwlag    lag  VSS  {cwire}
Cwenp    enp  VSS  {cwire}
Cwdif    dif  VSS  {cwire}
Cwbypb   bypb VSS  {cwire}
Cwbyp    byp  VSS  {cwire}
Cwdead   dead VSS  {cwire}
.ends ldo
