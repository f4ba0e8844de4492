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
Nampoff amp  enb  VSS  VSS  nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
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
* Until the tail carries about half its current, Nhold keeps amp low and so the pass
* device off. Without it the starved amplifier let amp float high at enable, the pass device
* turned fully on, and VREG overshot to 0.59 V with only the light load to discharge it.
* Nlive copies two bias units against Nlref (about 9 uA at tt), which is off with EN low.
* One 160 nm fin with its gate at VSS gives 7.82 uA at VSD 0.35 V (doc/sizing/gmid_pmos.csv,
* row pmos_lvt, l_nm 160, tt, 27, 0.700 V).
Nlive   dead nb   VSS  VSS  nmos_lvt  l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlref   dead enb  VDD  VDD  pmos_lvt  l=160n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold   amp  dead VSS  VSS  nmos_lvt  l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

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
Nref01  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref02  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref03  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref04  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref05  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref06  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref07  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref08  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref09  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref10  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref11  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref12  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref13  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref14  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref15  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref16  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref17  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref18  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref19  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref20  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref21  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref22  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref23  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nref24  mir  VREF tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb01   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb02   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb03   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb04   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb05   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb06   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb07   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb08   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb09   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb10   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb11   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb12   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb13   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb14   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb15   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb16   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb17   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb18   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb19   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb20   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb21   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb22   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb23   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfb24   amp  VREG tail VSS  nmos_lvt  l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}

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
* rvt driver holds amp above the tail; Rg keeps the gate pole up at light load
* A fin carries 1.87 uA at VGS 0.350 V (doc/sizing/gmid_nmos.csv, row nmos_rvt, l_nm 20,
* tt, 27, 0.350 V), so 96 fins hold amp near 0.35 V for the driver's 0.18 mA.
Rg      VDD  gate {5k*rspread}
Ndrv    gate amp  VSS  VSS  nmos_rvt  l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}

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

* Minimum load of 50 uA at tt against the pass leakage at ss 125 C
Nmin1   VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin2   VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin3   VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin4   VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nmin5   VREG nb   VSS  VSS  nmos_lvt  l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* VREG decoupling, dominant pole of the loop
Cout    VREG VSS  {150p*cspread}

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
Cwenp    enp  VSS  {cwire}
Cwdif    dif  VSS  {cwire}
Cwbypb   bypb VSS  {cwire}
Cwbyp    byp  VSS  {cwire}
Cwdead   dead VSS  {cwire}
.ends ldo
