* ==========================================================================================
* bias.sp  reference current from VDD over a filter resistor
* ==========================================================================================
.subckt bias VDD VSS EN IBP IBN

* enable inverter
Nenbp enb EN VDD VDD pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nenbn enb EN VSS VSS nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* ratio divider, 0.45 VDD
* 1 Mohm total keeps the switch's 2 kohm at 0.2 % of the ratio
Nsdiv divtop enb VDD VDD pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rtop divtop vref {550k*rspread}
Rbot vref VSS {450k*rspread}

* amplifier tail bias
* Taken from its own resistor, so the loop has no zero-current state and needs no start-up.
Nstail rbtop enb VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rtail rbtop tbias {200k*rspread}
Ntbias tbias tbias VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntboff tbias enb VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* error amplifier
* slvt input pair
* The 2.1 uA tail gives each of the 32 fins about 0.07 uA, which needs a VGS between 0.100
* and 0.150 V (0.021 and 0.135 uA a fin in doc/sizing/gmid_nmos.csv, rows nmos_slvt, l_nm 40,
* tt, 27). With vref at 0.315 V the tail node sits near 0.18 V.
Ntail tail tbias VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninp1 load x tail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninp2 load x tail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninp3 load x tail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninp4 load x tail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninm1 gate vref tail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninm2 gate vref tail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninm3 gate vref tail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninm4 gate vref tail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nld1 load load VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nld2 load load VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlo1 gate load VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlo2 gate load VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
* dominant pole, to VDD so the gate follows the supply
Cc gate VDD {0.3p*cspread}
Ngoff gate EN VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* reference branch, 0.45 VDD across Rref gives 8.1 uA at tt
* Icp follows this current through the pump's own ratio (Icp*R near 39 mV at tt 27 C), so
* Icp*R carries VDD but not the resistor spread. The pump sets Icp's temperature slope.
* The 8 fins run at 1 uA a fin, close to the 1.13 uA and gm/ID 18.3 /V at VSG 0.300 V
* (doc/sizing/gmid_pmos.csv, row pmos_lvt, l_nm 40, tt, 27, 0.300 V). Mismatch is drawn per
* instance whatever its fins, so the mirror and the diode below are one-fin units.
Nref1 x gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref2 x gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref3 x gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref4 x gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref5 x gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref6 x gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref7 x gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref8 x gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rref x VSS {39k*rspread}

* copy into the IBN diode
* Vref near the diode's Vgs keeps the two PMOS pairs at equal Vds. At 2 uA a fin the diode
* sits just above VGS 0.300 V, where a fin carries 1.62 uA (doc/sizing/gmid_nmos.csv, row
* nmos_lvt, l_nm 40, tt, 27, 0.300 V).
Ncpy1 IBN gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncpy2 IBN gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncpy3 IBN gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncpy4 IBN gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncpy5 IBN gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncpy6 IBN gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncpy7 IBN gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncpy8 IBN gate VDD VDD pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nibn1 IBN IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nibn2 IBN IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nibn3 IBN IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nibn4 IBN IBN VSS VSS nmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nibnoff IBN enb VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* IBP diode
Nsink IBP IBN VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nibp IBP IBP VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nibpoff IBP EN VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* wire load
Cw1 enb VSS {cwire}
Cw2 divtop VSS {cwire}
Cw3 vref VSS {cwire}
Cw4 rbtop VSS {cwire}
Cw5 tbias VSS {cwire}
Cw6 tail VSS {cwire}
Cw7 load VSS {cwire}
Cw8 gate VSS {cwire}
Cw9 x VSS {cwire}
.ends bias
