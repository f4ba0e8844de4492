* a transistor line cut short
.subckt inv a y vdd vss
Nn      y      a      nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
.ends inv
