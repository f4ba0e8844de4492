* a zero side on a node whose other device does not carry it
.subckt nand a b y vdd vss
Nn1     y      a      mid    vss   nmos_lvt l=20n nfin=2 asej=0 adej={jarea(2)} psej=0 pdej={jperim(2)}
Nn2     mid    b      vss    vss   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0
Np1     y      a      vdd    vdd   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np2     y      b      vdd    vdd   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0
.ends nand
