* ==========================================================================================
* bench_parts.sp  bench drivers, pin loads and reference clock
* ==========================================================================================

* ------------------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------------------
* Clocks and logic levels reach the IP through inverters of kit-cell size (INVx2, two 3-fin
* fingers a side) on the bench supply VDDB, so their edges are real and their current is
* not counted in the IP's power. Parallel fingers are one kit device with m=, which the
* model takes exactly, because every instance costs as much as a large one.
.subckt kitinv a y vddb vss
Nn      y      a      vss    vss   nmos_rvt l=20n nfin=3 m=2 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Np      y      a      vddb   vddb  pmos_rvt l=20n nfin=3 m=2 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
.ends kitinv

.subckt drive a y vddb vss
Xi1     a      ab     vddb   vss   kitinv
Xi2     ab     y      vddb   vss   kitinv
Cab     ab     vss    {cwire}
.ends drive

* ------------------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------------------
* logic clock input
.subckt clockpin a vdd vss
Np      y      a      vdd    vdd   pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn      y      a      vss    vss   nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cy      y      vss    {cwire}
.ends clockpin

* converter sampling switches over their held input, and the 20 fF clock wire
.subckt sampling_load ck vss params: vhold={vdd/2}
Vhold   hold   vss    {vhold}
Nsw     hold   ck     hold   vss   nmos_lvt l=20n nfin=16 m=8 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Cwire   ck     vss    20f
.ends sampling_load

* ------------------------------------------------------------------------------------------
* Reference clock
* ------------------------------------------------------------------------------------------
* 250 MHz with 20 ps edges, through 50 Ohm into a driver pair
.subckt refclock out vddb vss params: delay=0
Vsrc    src    vss    pulse(0 {vdd} {delay} 20p 20p 1.98n 4n)
Rsrc    src    srcr   50
Xdrv    srcr   out    vddb   vss   drive
.ends refclock
