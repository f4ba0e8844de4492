* ==========================================================================================
* junction.sp  source and drain junction geometry of every transistor
* ==========================================================================================
* The ASAP7 model cards set no junction parameters, so BSIM-CMG takes its defaults
* (CJS 5e-4 F/m2, CJSWS 5e-10 F/m) and a device line without areas has no junction at all.
* Each source and drain is a diffusion nfin fin pitches wide and half a contacted gate pitch
* long, the share of one device where two gates at contacted pitch sit on either side. Fin
* pitch 27 nm and contacted gate pitch 54 nm are from "ASAP7: A 7-nm FinFET Predictive
* Process Design Kit", section on front-end design rules.
*
* Every transistor in netlist/ gives asej, adej, psej and pdej from these two functions. Two
* devices of a stack that share a diffusion count it once: the first device in the file
* carries it, sized by the wider of the two, and the second gives 0 on that side.
.param fin_pitch  = 27n
.param gate_pitch = 54n
.param diff_len   = {gate_pitch/2}

.func jarea(nfin)  {nfin*fin_pitch*diff_len}
.func jperim(nfin) {2*(nfin*fin_pitch + diff_len)}
