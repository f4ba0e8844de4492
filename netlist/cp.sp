* ==========================================================================================
* cp.sp  current-steering charge pump
* ==========================================================================================
.subckt cp VDD VSS UP UPB DN DNB EN GEAR IBN VCTRL

* ------------------------------------------------------------------------------------------
* Enable and gear
* ------------------------------------------------------------------------------------------
Nenbp enb EN VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nenbn enb EN VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngrbp gearb GEAR VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngrbn gearb GEAR VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Sink bias
* ------------------------------------------------------------------------------------------
* IBN copies of two kinds. The lvt copies carry 8 uA a unit at every temperature. The rvt
* copies sit in weak inversion at the lvt diode's VGS, so their current rises with
* temperature (0.67, 1.00 and 1.41 times the 27 C value at -40, 27 and 125 C, alike at tt,
* ss and ff). The ring's Kvco/f falls by about as much from -40 to 125 C, so the loop
* bandwidth keeps its value over temperature. Icp times R carries VDD and temperature
* but not the resistor spread.
Nref1 rsw IBN VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nref2 rsw IBN VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt1 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt2 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt3 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt4 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt5 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt6 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt7 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt8 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt9 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt10 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrvt11 rsw IBN VSS VSS nmos_rvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrsw pd EN rsw VSS nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* 6:3 PMOS turn into the sink diode
Npd1 pd pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npd2 pd pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npd3 pd pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npd4 pd pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npd5 pd pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npd6 pd pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npc1 vbn pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npc2 vbn pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npc3 vbn pd VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbn vbn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbnoff vbn enb VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cbn vbn VSS {0.5p*cspread}

* gear copy of the sink gate
Ngnn vbng GEAR vbn VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngnp vbng gearb vbn VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngnoff vbng gearb VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Sink, 4 units, 12 more in gear as 12 devices of 1
* ------------------------------------------------------------------------------------------
Nsk1 sn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsk2 sn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsk3 sn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsk4 sn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg1 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg2 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg3 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg4 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg5 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg6 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg7 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg8 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg9 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg10 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg11 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsg12 sn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ------------------------------------------------------------------------------------------
* Source, 4 units, 12 more in gear as 12 devices of 1
* ------------------------------------------------------------------------------------------
* 8 fins a unit keep 16 uA (tt 27 C) in moderate inversion for 0.1 V of headroom. At 2 uA a
* fin this lies between the rows at VSG 0.300 and 0.350 V, 1.13 and 2.48 uA a fin with gm/ID
* 18.3 and 13.5 /V (doc/sizing/gmid_pmos.csv, rows pmos_lvt, l_nm 40, tt, 27).
Nso1 sp vbp VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nso2 sp vbp VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nso3 sp vbp VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nso4 sp vbp VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp1 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp2 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp3 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp4 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp5 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp6 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp7 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp8 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp9 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp10 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp11 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsp12 sp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* gear copy of the source gate
Ngpn vbpg GEAR vbp VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngpp vbpg gearb vbp VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngpoff vbpg GEAR VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------------------
* 24 PMOS fins drop about 25 mV at 65 uA against 0.155 V of headroom at VCTRL 0.51 V
Nup VCTRL UPB sp VDD pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nupd vdum UP sp VDD pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Ndn VCTRL DN sn VSS nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Ndnd vdum DNB sn VSS nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}

* ------------------------------------------------------------------------------------------
* Replica branch
* ------------------------------------------------------------------------------------------
* Both switches are held on. The amplifier sets the source gate so that this branch balances
* at VCTRL, which matches UP to DN at any VCTRL.
Nrk1 rn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrk2 rn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrk3 rn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrk4 rn vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrdn rep VDD rn VSS nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nrup rep VSS rp VDD pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nro1 rp vbp VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nro2 rp vbp VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nro3 rp vbp VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nro4 rp vbp VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* gear units of the replica, so its switches carry the same current as the main ones
Nrkg1 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg2 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg3 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg4 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg5 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg6 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg7 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg8 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg9 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg10 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg11 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrkg12 rn vbng VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrog1 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog2 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog3 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog4 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog5 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog6 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog7 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog8 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog9 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog10 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog11 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrog12 rp vbpg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* ------------------------------------------------------------------------------------------
* Replica amplifier: rep onto VCTRL by the source gate
* ------------------------------------------------------------------------------------------
* Symmetric OTA, so vbp can swing well below the input common mode.
Nat1 atail vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nam1 apm VCTRL atail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nam2 apm VCTRL atail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nap1 app rep atail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nap2 app rep atail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nalm apm apm VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nalp app app VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nacm anm apm VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nadn anm anm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Naon vbp anm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Naop vbp app VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cbp vbp VDD {2p*cspread}
Nbpoff vbp EN VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Dummy buffer: vdum follows VCTRL
* ------------------------------------------------------------------------------------------
* Symmetric OTA with 2x output mirrors, load compensated by Cdum.
Nbt1 btail vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbt2 btail vbn VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbm1 bpm vdum btail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbm2 bpm vdum btail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbp1 bpp VCTRL btail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbp2 bpp VCTRL btail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nblm bpm bpm VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nblp bpp bpp VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbcm bnm bpm VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbdn bnm bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbon1 vdum bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbon2 vdum bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbop1 vdum bpp VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbop2 vdum bpp VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cdum vdum VSS {2p*cspread}

* ------------------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------------------
Cw1  enb   VSS {cwire}
Cw2  gearb VSS {cwire}
Cw3  rsw   VSS {cwire}
Cw4  pd    VSS {cwire}
Cw5  vbn   VSS {cwire}
Cw6  vbng  VSS {cwire}
Cw7  sn    VSS {cwire}
Cw8  sp    VSS {cwire}
Cw9  vbp   VSS {cwire}
Cw10 vbpg  VSS {cwire}
Cw11 vdum  VSS {cwire}
Cw12 rn    VSS {cwire}
Cw13 rep   VSS {cwire}
Cw14 rp    VSS {cwire}
Cw15 atail VSS {cwire}
Cw16 apm   VSS {cwire}
Cw17 app   VSS {cwire}
Cw18 anm   VSS {cwire}
Cw19 btail VSS {cwire}
Cw20 bpm   VSS {cwire}
Cw21 bpp   VSS {cwire}
Cw22 bnm   VSS {cwire}
.ends cp
