* junction rule with an unreadable pitch
.param fin_pitch  = 27nm?
.param gate_pitch = 54n
.param diff_len   = {gate_pitch/2}
.func jarea(nfin)  {nfin*fin_pitch*diff_len}
.func jperim(nfin) {2*(nfin*fin_pitch + diff_len)}
