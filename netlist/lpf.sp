* ==========================================================================================
* lpf.sp  loop filter with gear switch and preset buffer
* ==========================================================================================
.subckt lpf VDD VSS VCTRL PRE GEAR VPRESET IBN

* ------------------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------------------
R1  VCTRL nc1 {600*rspread}
C1  nc1   VSS {400p*cspread}
C2  VCTRL VSS {10p*cspread}

* gear path, a third of R in parallel, so R in gear is R/4
* The gear quarters the time constant of R and C1, which sets the tail of a lock from a
* preset far inside the window (a VCTRL move near 57 mV at ss -40 C). With four times Icp
* the gear's damping is half the normal one, about 0.9 at tt.
Rg  VCTRL ng  {200*rspread}

* gear switch
* 8 x 192 lvt PMOS fins keep R in gear within 2 % of R/4 (at most 0.254 R, lpf bench).
* slvt would halve that but leaks a few kohm across R when off at 125 C. The NMOS side
* carries little at VCTRL near VDD - 0.25 V. Its fins are set so that its gate's fall on ng
* cancels the rise of the PMOS gate after the PMOS has turned off, which would otherwise
* pass through Rg and R1 into C1 and put about 5 mV.ns on VCTRL. With 216 against 192 fins
* the exit leaves 0.23 mV.ns at most at VPRESET over the nine points, and 0.43 mV.ns at the
* window ends of ss and ff at -40 and 125 C.
Ngp1 ng gp nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ngp2 ng gp nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ngp3 ng gp nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ngp4 ng gp nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ngp5 ng gp nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ngp6 ng gp nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ngp7 ng gp nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ngp8 ng gp nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ngn1 ng gn nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ngn2 ng gn nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ngn3 ng gn nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ngn4 ng gn nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ngn5 ng gn nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ngn6 ng gn nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ngn7 ng gn nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ngn8 ng gn nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}

* dummies on C1, gates swapped
* Each switch device has a twin on C1 whose gate swings the other way, so the channel and
* overlap charge of the exit is taken back from the filter as a whole (9 fC without them).
* On C1 their own transient leaves no mark on VCTRL. The PMOS twins are on in lock, and with
* the larger NMOS side the filter leaks 1.4 nA (tt 27 C) to 2.9 nA (ff 125 C) more than the
* plain switch did.
Ndp1 nc1 gn nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ndp2 nc1 gn nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ndp3 nc1 gn nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ndp4 nc1 gn nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ndp5 nc1 gn nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ndp6 nc1 gn nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ndp7 nc1 gn nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ndp8 nc1 gn nc1 VDD pmos_lvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Ndn1 nc1 gp nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ndn2 nc1 gp nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ndn3 nc1 gp nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ndn4 nc1 gp nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ndn5 nc1 gp nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ndn6 nc1 gp nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ndn7 nc1 gp nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}
Ndn8 nc1 gp nc1 VSS nmos_lvt l=20n nfin=216 asej={jarea(216)} adej={jarea(216)} psej={jperim(216)} pdej={jperim(216)}

* gate ramps
* The two gate lines ramp through equal RC (about 2.4 ns), so the PMOS channel drains into
* C1 while the switch still conducts and the lines stay in step within a few per cent. The
* 1 pF caps swamp the gates' own capacitance, which differs between the lines in time.
* GEAR sees one 2-fin inverter.
Ngip gearb GEAR VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngin gearb GEAR VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngbp gearp gearb VDD VDD pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ngbn gearp gearb VSS VSS nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
* 24-fin drivers keep their own resistance near a tenth of the 2 kohm
Nrnp dn gearb VDD VDD pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nrnn dn gearb VSS VSS nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nrpp dp gearp VDD VDD pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nrpn dp gearp VSS VSS nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Rrn dn gn  {2k*rspread}
Crn gn VSS {1p*cspread}
Rrp dp gp  {2k*rspread}
Crp gp VSS {1p*cspread}

* ------------------------------------------------------------------------------------------
* Preset control
* ------------------------------------------------------------------------------------------
* The buffer is turned off two inverters after the switches open, so its output
* never moves while still connected to the filter.
Np1p preb  PRE   VDD VDD pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Np1n preb  PRE   VSS VSS nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Np2p pred  preb  VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np2n pred  preb  VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np3p predb pred  VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Np3n predb pred  VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* preset switches
* 128 fins a side into C1, because their on resistance with C1 sets much of the last
* millivolts of the preset at ss.
Nsc1p vpb preb nc1 VDD pmos_lvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nsc1n vpb PRE  nc1 VSS nmos_lvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nsc2p vpb preb VCTRL VDD pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nsc2n vpb PRE  VCTRL VSS nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}

* ------------------------------------------------------------------------------------------
* Preset buffer
* ------------------------------------------------------------------------------------------
* tail gate line
* The tail switches with PRE, and its drain step couples into the gate line. The RC keeps
* that kick off IBN, which the pump, regulator and comparators share.
Rtb IBN ibt {20k*rspread}
Ctb ibt VSS {1p*cspread}

* Symmetric OTA with 16x output mirrors, compensated by the filter itself.
* 30 uA tail gives up to 480 uA of slew current into C1.
Nt1 tsw ibt VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nt2 tsw ibt VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nt3 tsw ibt VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntsw ptail pred tsw VSS nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* input pair, 8 units a side
Nip1 bppg VPRESET ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nip2 bppg VPRESET ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nip3 bppg VPRESET ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nip4 bppg VPRESET ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nip5 bppg VPRESET ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nip6 bppg VPRESET ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nip7 bppg VPRESET ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nip8 bppg VPRESET ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nim1 bpmg vpb ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nim2 bpmg vpb ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nim3 bpmg vpb ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nim4 bpmg vpb ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nim5 bpmg vpb ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nim6 bpmg vpb ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nim7 bpmg vpb ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nim8 bpmg vpb ptail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* PMOS mirrors
* Each diode's gate sits 50 to 90 mV below its drain, so the diode runs at the Vsd of the
* device it feeds and the buffer keeps its systematic offset under 1 mV.
Nlp  bpp bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rlp  bpp bppg {3.5k*rspread}
Nlm  bpm bpmg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rlm  bpm bpmg {6k*rspread}
Nop1 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop2 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop3 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop4 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop5 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop6 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop7 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop8 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop9 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop10 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop11 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop12 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop13 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop14 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop15 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nop16 vpb bppg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* NMOS mirror, self-biased cascode
* Rnm sets the drain of Ncm, which copies Nlm. 14 kohm centres the buffer's offset between
* 125 C, where Ncm runs at the larger drain voltage, and -40 C.
Ncm  bnt bpmg VDD VDD pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rnm  bnt bnm {14k*rspread}
Ndc  bnm bnt bns VSS nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndm  bns bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej=0 psej={jperim(4)} pdej=0
Noc  vpb bnt bno VSS nmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Non1 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non2 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non3 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non4 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non5 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non6 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non7 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non8 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non9 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non10 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non11 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non12 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non13 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non14 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non15 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Non16 bno bnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* off state
Nofp bppg pred  VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nofm bpmg pred  VDD VDD pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nofn bnm  predb VSS VSS nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ------------------------------------------------------------------------------------------
* Hold amplifier
* ------------------------------------------------------------------------------------------
* With PRE low the buffer's off output devices would pull vpb toward VDD and leak about
* 100 nA at 125 C through the open switches into the filter. The switches' common node is
* held at VCTRL instead, so they see only this amplifier's offset.
* Symmetric OTA in unity gain, 2x output mirrors, compensated by Chold.
Nht1 htail ibt VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nht2 htail ibt VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* input pair, 4 units a side to keep the offset low under mismatch
Nhp1 hpp VCTRL htail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhp2 hpp VCTRL htail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhp3 hpp VCTRL htail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhp4 hpp VCTRL htail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhm1 hpm vhold htail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhm2 hpm vhold htail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhm3 hpm vhold htail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhm4 hpm vhold htail VSS nmos_slvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* mirrors
Nhlp hpp hpp VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhlm hpm hpm VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhcm hnm hpm VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhdn hnm hnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhop1 vhold hpp VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhop2 vhold hpp VDD VDD pmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhon1 vhold hnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhon2 vhold hnm VSS VSS nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Chold vhold VSS {1p*cspread}

* hold switch, closed with PRE low
* Driven from the buffer's own off signals, so it closes only after the preset switches open.
Nhsp vpb pred  vhold VDD pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhsn vpb predb vhold VSS nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* ------------------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------------------
Cw1  nc1   VSS {cwire}
Cw2  ng    VSS {cwire}
Cw3  gearb VSS {cwire}
Cw24 gn    VSS {cwire}
Cw25 gp    VSS {cwire}
Cw26 gearp VSS {cwire}
Cw27 dn    VSS {cwire}
Cw28 dp    VSS {cwire}
Cw4  preb  VSS {cwire}
Cw5  pred  VSS {cwire}
Cw6  predb VSS {cwire}
Cw7  vpb   VSS {cwire}
Cw8  tsw   VSS {cwire}
Cw9  ptail VSS {cwire}
Cw10 bpp   VSS {cwire}
Cw11 bpm   VSS {cwire}
Cw12 bnm   VSS {cwire}
Cw13 bppg  VSS {cwire}
Cw14 bpmg  VSS {cwire}
Cw15 bnt   VSS {cwire}
Cw16 bns   VSS {cwire}
Cw17 bno   VSS {cwire}
Cw18 htail VSS {cwire}
Cw19 hpp   VSS {cwire}
Cw20 hpm   VSS {cwire}
Cw21 hnm   VSS {cwire}
Cw22 vhold VSS {cwire}
Cw23 ibt   VSS {cwire}
.ends lpf
