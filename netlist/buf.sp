* ==========================================================================================
* buf.sp  clock buffer into the sampling switches
* ==========================================================================================
.subckt buf VDD VSS IN OUT

* taper of three
* The first stage is kept at two fins because it loads the level shifter next to the ring.
* The last stage drives about 26 fF (eight 16-fin switch gates and the clock wire), and its
* PMOS is wider to keep the rise under 20 ps at ss. A 64-fin stage rises in 7.7 ps into
* 16 fF and 24.4 ps into 64 fF at ss 125 C (doc/sizing/inverter_delay.csv, rows l_nm 20,
* nfin 64, load_ff 16 and 64, ss, 125).
Nb1_p   s1     IN     VDD    VDD   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nb1_n   s1     IN     VSS    VSS   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nb2_p   s2     s1     VDD    VDD   pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nb2_n   s2     s1     VSS    VSS   nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nb3_p   s3     s2     VDD    VDD   pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Nb3_n   s3     s2     VSS    VSS   nmos_lvt l=20n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)}
Nb4_p   OUT    s3     VDD    VDD   pmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Nb4_n   OUT    s3     VSS    VSS   nmos_lvt l=20n nfin=54 asej={jarea(54)} adej={jarea(54)} psej={jperim(54)} pdej={jperim(54)}

* wire load
Cw1     s1     VSS    {cwire}
Cw2     s2     VSS    {cwire}
Cw3     s3     VSS    {cwire}
.ends buf
