* a two-device stack whose shared diffusion is counted once
.subckt nand a b y vdd vss
Nn1     y      a      mid    vss   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn2     mid    b      vss    vss   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej=0 psej={jperim(2)} pdej=0
Np1     y      a      vdd    vdd   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np2     y      b      vdd    vdd   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
.ends nand
