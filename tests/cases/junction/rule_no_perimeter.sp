* junction rule without its perimeter function
.param fin_pitch  = 27n
.param gate_pitch = 54n
.param diff_len   = {gate_pitch/2}
.func jarea(nfin)  {nfin*fin_pitch*diff_len}
