* ==========================================================================================
* cells.sp  two cells for the load generator's tests
* ==========================================================================================
.subckt sw VDD VSS G
N1 x G VSS VSS nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
N2 y G VSS VSS nmos_lvt l=20n nfin=10 m=2
+ asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
N3 x y VSS VSS nmos_lvt l=20n nfin=4
C1 G G 1f
.ends sw

.subckt bank VDD VSS B P
* bit line on source, drain and well
Nc1 B P B B pmos_lvt l=240n nfin=5
Nc2 B P B B pmos_lvt l=240n nfin=5
.ends bank
