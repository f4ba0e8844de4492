* a 4-fin device whose drain is sized for 2 fins
.subckt inv a y vdd vss
Nn      y      a      vss    vss   nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(2)} psej={jperim(4)} pdej={jperim(2)}
Np      y      a      vdd    vdd   pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
.ends inv
