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
* IBN copies of two kinds. The lvt copies carry 2 uA a unit at every temperature. The rvt
* copies sit in weak inversion at the lvt diode's VGS, so their current rises with
* temperature (0.67, 1.00 and 1.41 times the 27 C value at -40, 27 and 125 C, alike at tt,
* ss and ff). The ring's Kvco/f falls by about as much from -40 to 125 C, so the loop
* bandwidth keeps its value over temperature. Icp times R carries VDD and temperature
* but not the resistor spread. Every device of this chain is a one-fin unit, since the
* kit draws mismatch per instance whatever its fins.
Nref1 rsw IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref2 rsw IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref3 rsw IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref4 rsw IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref5 rsw IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref6 rsw IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref7 rsw IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref8 rsw IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt1 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt2 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt3 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt4 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt5 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt6 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt7 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt8 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt9 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt10 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt11 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt12 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt13 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt14 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt15 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt16 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt17 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt18 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt19 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt20 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt21 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt22 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt23 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt24 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt25 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt26 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt27 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt28 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt29 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt30 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt31 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt32 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt33 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt34 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt35 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt36 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt37 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt38 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt39 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt40 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt41 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt42 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt43 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrvt44 rsw IBN VSS VSS nmos_rvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrsw pd EN rsw VSS nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* 24:12 PMOS turn into the sink diode, one-fin units
Npd1 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd2 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd3 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd4 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd5 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd6 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd7 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd8 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd9 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd10 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd11 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd12 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd13 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd14 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd15 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd16 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd17 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd18 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd19 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd20 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd21 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd22 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd23 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npd24 pd pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc1 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc2 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc3 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc4 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc5 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc6 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc7 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc8 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc9 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc10 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc11 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npc12 vbn pd VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbn1 vbn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbn2 vbn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbn3 vbn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbn4 vbn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbnoff vbn enb VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cbn vbn VSS {0.5p*cspread}

* gear copy of the sink gate
Ngnn vbng GEAR vbn VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngnp vbng gearb vbn VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngnoff vbng gearb VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Sink, 16 one-fin units, 12 four-fin units more in gear
* ------------------------------------------------------------------------------------------
Nsk1 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk2 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk3 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk4 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk5 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk6 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk7 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk8 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk9 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk10 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk11 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk12 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk13 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk14 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk15 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsk16 sn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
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
* Source, 16 two-fin units, 12 eight-fin units more in gear
* ------------------------------------------------------------------------------------------
* 32 fins keep 64 uA (tt 27 C) in moderate inversion for 0.1 V of headroom. At 2 uA a
* fin this lies between the rows at VSG 0.300 and 0.350 V, 1.13 and 2.48 uA a fin with gm/ID
* 18.3 and 13.5 /V (doc/sizing/gmid_pmos.csv, rows pmos_lvt, l_nm 40, tt, 27).
Nso1 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso2 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso3 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso4 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso5 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso6 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso7 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso8 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso9 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso10 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso11 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso12 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso13 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso14 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso15 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nso16 sp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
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
Nrk1 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk2 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk3 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk4 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk5 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk6 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk7 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk8 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk9 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk10 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk11 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk12 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk13 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk14 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk15 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrk16 rn vbn VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrdn rep VDD rn VSS nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nrup rep VSS rp VDD pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nro1 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro2 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro3 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro4 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro5 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro6 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro7 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro8 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro9 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro10 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro11 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro12 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro13 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro14 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro15 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nro16 rp vbp VDD VDD pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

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
