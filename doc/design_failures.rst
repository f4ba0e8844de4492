.. ==========================================================================================
.. design_failures.rst  design failures met, with cause and fix
.. ==========================================================================================

==================================
ammratioring design failures
==================================

Each entry gives what failed, its cause and the fix. Entries are grouped by block and kept
in the order they were met. Figures are from schematic (transistor) ngspice runs unless
marked as model.

1 Simulation and kit
====================

1.1 The whole loop is too slow to settle on transistors
   The first whole-loop transient (about 1300 devices) took 14 ms of CPU per Newton
   iteration, 63 ms per time point, so one microsecond at 50 points a VCO cycle would take
   hours. The kit model costs about 10 us per device and iteration here, roughly ten
   times the planning figure. Fix: identical repeated units are merged into one instance
   with m=k in nominal transients (exact without mismatch, covered by a unit test), the
   switched-off sensor is left out of the locked run, and the loop is judged by the two
   runs that the specification allows (settling with a behavioural ring and dividers,
   then ten reference cycles on transistors started in lock).

1.2 No operating point with the capacitor bank and the sampling-switch load
   Gate-only devices (bank capacitors, sampling-switch gates) leave nodes with no DC path,
   and gmin and source stepping failed. Fix: rshunt of 10 GOhm in the loop decks, which
   leaks 45 pA from the filter.

1.3 Transient stalls at fast edges with a large maximum step
   With a maximum step of 5 ps or more, a deck holding the regulator and a fast edge
   stopped with "Timestep too small" at the edge (trouble node xbias.enb, fbin or a
   driver node). gmin, reltol, abstol, vntol, pivtol, KLU, gear and rshunt did not help.
   Replacing the regulator's pmos_slvt loads by lvt cured a small deck but not the whole
   one. Fix: a maximum step of 2.5 ps in the settling run and 2 ps or less in the block
   benches, with one rerun at half the step where a bench allows it.

1.4 Locked run started out of lock
   The first locked run aligned REF to the first FB edge after the dividers' release and
   trimmed the ring to 200 ppm. The first FB period still held the ring's start-up (15 ps
   short), and the residual frequency error added about 1 ps a cycle, so the held error
   reached 24 ps (tt). Fix: REF is aligned to the last FB edge of a probe run at the locked
   run's own step, and the ring is trimmed to 60 ppm by up to four probes.

1.5 Pump enable transient in the locked run
   With the pump and PFD enabled 2 ns after an FB edge, the enable transient moved VCTRL,
   and the phase error grew by about 7 ps a cycle to 43 ps (tt). Fix: the locked run
   enables them from the operating point, with the first REF edge on the first FB edge.

1.6 Breakpoints as a step limit
   A pulse source whose corners forced a 200th of a VCO cycle gave five time points a
   step, 228,000 points for 62 ns. Fix: the locked run uses the maximum step alone.

1.7 Locked run aligned to an untrimmed probe
   With one probe and REF placed on its FB edges, the first phase error of the locked run
   was -139 ps at tt (loop bench), because the trim moved the ring after the probe. Fix: the probe's
   last FB edge is scaled to the trimmed frequency about the ring's start, and a second
   probe with a secant trim runs only when the first is more than 0.3 % off.

1.8 Probe at 50 steps a cycle
   In the loop bench's probe the ring ran 632 ppm faster than at 200 steps a cycle, so FB
   was 7 ps early after 14 ns. Fix: probes run at the locked run's own step.

1.9 Sensor deck with no operating point at -40 °C
   The idle comparators' latch nodes and the control ring's bank capacitors have only
   leakage as a DC path when cold. Fix: rshunt of 10 GOhm, a nodeset of VPRESET, VDDR,
   VLO and VHI at their design values, and every ring node held by .ic.

1.10 Settling figures stopped by a cycle slip
   With preset code 4 at ss the loop bench's settling run slipped a cycle and the paired phase error
   raised. Fix: the settling figures take the nearest FB edge to each REF edge.

1.11 Logic file not found by d_cosim
   The compiled logic under a run folder named tt_27C was not found, because ngspice
   lowercases sim_args even when quoted (cosim check). Fix: the absolute path is given when
   it has no capitals, otherwise a path relative to the deck folder, and a path with
   capitals is refused.

1.12 Logic deck stalls at REF edges
   With a maximum step of 10 to 100 ps the deck with the d_cosim instance stopped with
   "Timestep too small" (cosim check). Fix: the settling run's 4 ps step. Steps of 5 to
   20 ps stall in the settling run too, so its CPU stays over budget (loop bench).

1.13 Missing logic file hangs ngspice
   One run in eight stalled with no CPU when the vvp file was absent, and a missing
   d_cosim library still exits 0 with no error line (cosim check). Fix: the instance
   checks that the file exists and every deck with the instance reads its log through
   cosim.check_log.

1.14 Ring fit 3.9 % fast at tt
   The ring bench held the band bits through 100 Ohm from ideal levels, while the loop
   drives them with kit-size inverters whose output resistance couples the three ring
   nodes through the bank gates (-2.65 % at tt, code 7), and the slot figures read VREG
   2.2 mV low (loop bench). Fix in the loop bench: its fit drives the bits through the
   drivers and re-measures the mean, so the first probe is -0.001 % off at tt. At ss
   125 °C the first probe is still -1.18 % off (open), and the ring bench still holds its
   bits through 100 Ohm (open, ring_fit_gap).

1.15 Locked run kicked at its first edge
   The first FB edge after the dividers' release is 15 ps off the counted edges, and REF
   on the later grid gave a 15 ps pump pulse that decayed through the held cycles (TIE
   3.9 ps at tt, loop bench). Fix: REF rises on every probe FB edge. The TIE is 2.0 ps
   at tt.

1.16 Decks run twice
   A .meas line in a deck that also has a .control run makes batch ngspice run the deck
   twice. Fix in the loop bench: the bit levels are read in the control block, and in the
   sizing generator the junction decks keep only their op in the control block.

1.17 Noise bench kicks at the wrong phase
   Kicks scheduled on the model's period drifted by 0.2 period, so the 1x and 2x kicks of
   the linearity check fell at different phases (noise bench). Fix: the period is
   measured first and each pair is put at one phase.

1.18 No .noise operating point for the ldo at ss -40 °C
   At 0.435 V with 0.53 mA the ldo's .noise operating point failed (noise bench). Fix: a
   retry 0.1 mV higher, then with a 10 GOhm shunt.

1.19 Sensor seed run with no operating point at ss -40 °C
   With seed 1 the sensor deck stopped with "Transient op failed" (preset bench, CI run).
   The idle window comparators' set-reset latches have two stable states, and the gmin
   stepping that every deck's operating point goes through stalled between them. Fix: WLO
   and WHI are held low by .ic.

1.20 Short sensor runs ended too early
   Cutting the seed and supply runs to the nominal run's need left three supply runs too
   short (ff -40 and ff 27 °C at 0.665 V, tt 125 °C at 0.735 V), because the ring is 33 %
   slower at the low supply end and a first ring edge fell before the 1 ns start of the
   period fit (preset bench). Fix: the fit starts at 0.5 ns, the low-supply run is
   stretched by (VDD/VDD_end)³, and a run that is still too short runs again once at the
   slowest bound with a note.

1.21 Settling run stalled at ff -40 °C
   The settling run stopped with "Timestep too small" at band-bit, release and FB edges
   at ff -40 °C (CI run), and at tt a stall at 1.015 µs doubled its CPU (loop bench). The
   kit's device charges lie far below ngspice's default chgtol of 1e-14 C, so the step
   control never followed a kit edge, and after one full step across an edge Newton failed
   at every smaller step. Fix: chgtol 1e-18 C in the settling deck with a 20 ps maximum
   step (1e-17 C still stalled at ff). FB edges moved by 0.2 ps and VCTRL by 2 µV against
   a 4 ps reference run.

1.22 Logic drivers with no load in the settling run
   The band-bit and DIVRSTB drivers drove only wire capacitance, and their fast edges at
   ff stalled Newton in short repro decks. Fix: each drives the clock-pin load of the
   logic input it stands for, and the logic's bridges take 10 ps, about a flop's
   clock-to-output.

1.23 Locked run at ss 125 °C off after two probes
   The core's ring runs 1.18 % slower at ss 125 °C than the ring fitted on the ring deck
   at the same VREG. Two probes with the secant gain still left about 250 ppm, so the
   phase ramped 7.5 ps over the held cycles and 3 of 14 edges failed the correction-sign
   check (loop bench). Fix: a third probe while the last one is more than 100 ppm off.
   The cause of the fit gap is open (ring_fit_gap).

1.24 Ring fit taken while the band bits settle
   The ring deck of the loop bench held each code for four ring cycles, and after a
   change of several band bits the ring takes about three cycles to settle. At ss 125 °C
   the preset code 4 follows code 3 (three bits flip), and its slot read 6.218, 6.041 and
   6.026 GHz against 6.02 GHz settled, so the fit was 1.2 % fast (the fit gap of 1.23).
   Fix: each code is held for two slots and the second is fitted. The first probe is now
   +0.002, -0.021 and +0.029 % off at tt, ss and ff, and one probe is enough (loop bench,
   development runs). The ring bench's slots still carry the same transient (ring_fit_gap).

1.25 Held phase drift from the restorer's start
   With the fit mended the TIE at ss 125 °C was still 9.47 ps. The stopped ring holds the
   restorer's input stage output low, and when the ring starts its coupling capacitor lifts
   the restorer's input 94 mV above its bias for the first 6 ns. The restorer's delay then
   drifts for about 20 ns, through the held cycles, and the probe read the ring about
   170 ppm fast. Fix: the probe and locked decks start that node at half VREG. The TIE is
   0.44, 2.00 and 0.94 ps at tt 27, ss 125 and ff -40 °C (loop bench, two development
   rounds with equal figures).

1.26 Shorter settling and locked runs
   A 40 ps largest step and trtol = 14 in the settling run were both slower than the 20 ps
   step (over 830 and 790 CPU-s at tt before they were stopped). The locked run at 100
   steps a VCO cycle moved the figures by 0.22 ps or less against 200 and took 368 against
   580 CPU-s, so it was landed. At 80 steps the static offset moved 0.66 ps and the model
   error rose from 3.79 to 4.92 % at ff, so it was not. Stopping the settling run once the
   held window is under 10 ps would end it before the logic asserts LOCK and read the held
   error at 9.4 to 9.9 ps by construction, so it was not landed (loop_cpu).

1.27 Model bench offset deck with no operating point at ff -40 °C
   The model bench's regulator offset deck stopped with "Transient op failed" after about
   8 CPU-minutes, on a regulator revision that was still being changed. Fix: the landed
   regulator (3.18 to 3.23) finds it, and the deck ran in 113 CPU-s.

1.28 Locked run's PFD started metastable
   With CPEN high from the operating point, the PFD's reset loop has only a mid-rail DC
   solution (RST about 0.33 V), and the order of the deck's lines decided how it resolved.
   UP alone put about 0.2 mV on VCTRL before the first REF edge and gave TIE 3.86 ps, a
   spur of -53.9 dBc and a held error of 3.92 ps at tt, against 1.25 ps, -63.4 dBc and
   1.54 ps from the reset state. Fix: an initial condition puts both PFD flops in their
   reset state, as between edges in lock (loop bench, development runs).

1.29 Settling run stall at trtol 3
   The settling run at trtol 3 and a 40 ps step took 496 against 764 CPU-s at tt with the
   figures moved by 0.005 ps or less, but stalled after the release at ff -40 °C in CI.
   Fix: on a stall the run is made again at trtol 1 and 20 ps (921 CPU-s at ff), since
   replaced by the settings list of 1.33.

1.30 Shorter ring warm-up in the preset bench
   Cutting the ring warm-up of the preset bench's ideal-code runs from 8 to 3 ns raised the
   first codes' frequency by up to 0.14 % at tt 27 °C (code 5 at 6.318 against 6.309 GHz)
   with VREG flat to 0.02 mV, because the ring keeps settling after its regulator. Fix: the
   8 ns warm-up stays (preset bench, schematic, development runs).

1.31 Preset bench ring runs around the presets
   At the supply ends the presets sit 2 to 6 codes off, so the code window around them
   ended at an edge and the bench ran the ring again (22 to 25 CPU-s at tt 27, ss -40,
   ff 125 and ss 125 °C). Fix: the codes are placed from a prediction (the mapper's code
   model, and the nominal ring scaled by the control-ring periods at a supply end), and
   a code is taken only with simulated neighbours on both sides of the target. Every code
   error and Nr stayed the same at the four points run, and the bench fell from 181 to
   221 CPU-s to 131 to 152 (preset bench, schematic, development runs on a shared
   machine).

1.32 Sensor runs to a fixed end
   The divider check ran to a process bound (32.3 ns at tt 27 °C) against the 25.7 ns that
   it needed, and the short runs to 1.25 times a hint from a nearby point. Fix: ngspice
   stop conditions on the counted edges, with one rerun to the slowest bound for a run that
   stopped before it held every edge (preset bench, schematic, development runs).

1.33 Settling run stalls again and again at trtol 3 at ff -40 °C
   The trtol 3 run stalled at 133.8 ns, 45 ns after the release, and at the same point with
   itl4 at 30. Run at trtol 1 over that stretch only, it stalled again at 148.6 ns, and
   after 250 ns at trtol 1 at 301 ns, so tight stretches around each stall would need many
   reruns from zero. Fix: a stall reruns at trtol 2 with a 40 ps step, which passed at ff
   (861 against 982 CPU-s for the settling stage), and trtol 1 with a 20 ps step stays as
   the last setting. The figures moved by 0.02 ps, 0.2 dB and 0.02 % at most (loop bench,
   schematic, development runs on a shared machine).

1.34 Sensor deck with no operating point at tt -40 °C and 0.665 V
   With the window comparators' SRAM-threshold latch inputs, the preset bench's sensor run
   at the low supply end at tt -40 °C failed its operating point through gmin and source
   stepping with a 10 GΩ shunt on every node, so the bench stopped (CI rehearsal of commit
   f6b671b). The idle comparator that loads VPRESET has more nodes held by leakage alone.
   Fix: a 1 GΩ shunt in the sensor deck, as in the enable bench (3.24), with which the same
   deck ran through.

1.35 Noise bench kicks out of their linear range at ss 125 °C
   With the repeated-unit regulator, the noise bench's pair of 1 fC and 2 fC kicks at N 24
   differed by 10.3 % of a typical shift at ss 125 °C against the bench's 10 %, so the bench
   failed (CI rehearsal of commit f6b671b, reproduced in a development run). Halving both
   kicks took the error to 3.3 %, a third of it, so the miss was the ring's own nonlinearity
   and not the step size. Fix: kicks of 0.5 fC at 6.0 GHz, scaled with the period. The
   random jitter at ss 125 °C came out at 2.12 ps (noise bench, development run).

1.36 Loop bench at -40 °C from make stopped by iverilog
   make loop CORNER=ff TEMP=-40 failed before the settling run: make exported TEMP to the
   recipe, and iverilog took it as its scratch folder ("Error opening temporary file
   -40/..."). signoff calls the bench with --temp and never saw it. Fix: the Makefile
   unexports TEMP.

1.37 Model bench CPU from the far presets at Icp ±3 sigma
   The first model bench with Icp at ±3 sigma ran every lock kind again at both Icp figures,
   the far presets 6, 8 and 9 codes off included, and took 251 CPU-s at tt 27 °C against about
   110 (development run, busy machine). Fix: the ±3 sigma cases run the row's ideal, one-off
   and band-step kinds only, as the far presets are the row's own cases at the nominal Icp
   (213 CPU-s in the next run; 183 to 209 CPU-s a point in the CI rehearsal of commit 9ce42af,
   still over the aim, ci_cpu in signoff/pending).

2 Oscillator and level restorer
===============================

2.1 Enable switch on the output side of a stage
   It slowed the ring by about 8 % and left a node set only by leakage when stopped. Fix:
   a footer switch under stage 1.

2.2 Bank on/off ratio too low
   At L = 120 nm (ratio 11) code 0 at ss -40 °C reached only 6.07 GHz. Fix: L = 160 nm
   (ratio 14), 7.0 GHz.

2.3 Code slots too short at hot corners
   The first per-code time slot gave too few edges at ss and ff 125 °C above VPRESET. Fix:
   a slot bound taken over all corners.

2.4 Extra edges from the level restorer at low frequency
   An Rf·Cc of 0.8 ns let the self-biased node settle to its trip point between slow
   edges, giving 20 extra edges in 5 cycles at 300 MHz. Fix: 1 MOhm and 5 fF (5 ns).

2.5 Restorer at mid-rail with its ring stopped
   The AC-coupled restorer parked at its trip point, so 77 µA flowed in the VCO clock path
   and 119 µA in the two sensor restorers at tt (lsh bench). Fix: a stopped-ring detector gates a NOR
   second stage, which drives the output to VDD (10 and 20 µA).

2.6 Detector that pulled the coupled node low
   The first detector pulled the coupled node to VSS, and the restorer then needed 11 ns
   to restart at ss -40 °C (lsh bench). Fix: it gates the next stage and leaves the coupled node
   biased.

2.7 Restorer duty with a 6-fin NOR pull-up
   Duty fell to 45.5 % at ss -40 °C (ring bench). Fix: 4 fins throughout the NOR stage, 47 to 54 %
   over corners.

2.8 Control sensor ring that did not follow the VCO
   Its delay moved the other way from the VCO's over temperature. Fix: a 1/66 replica of
   the VCO stage with its bank at code 15, whose period ratio to the VCO moves at most
   1.7 % from -40 to 125 °C (sensor rings and VCO on ideal supplies at nine points).

2.9 Temperature curvature of the stacked reference ring (open)
   After the 27 °C fit, Dc reads up to 2.8 % high at ss -40 °C, so the preset misses by two
   codes there (preset bench). The mix of device kinds that was tried did not remove it.

2.10 Sensor ratio moved by the wire load (open)
   With every internal net at 0.30 fF in place of 0.15 fF the count Nr falls about 23 %
   (279 to 215 at tt 27 °C, 244 to 189 at ss 125 °C), while the ring's range moves by
   0.3 % or less (doubled wire-load run). The stacked reference ring's nodes carry little
   device capacitance, so the wire load is a large share of them, and the control ring's
   nodes carry the bank. Nr then fails the range check at four points and calibration ends
   in ERR, and elsewhere the preset is 7 to 8 codes off. Planned fix: a reference ring
   whose node capacitance is held by devices, so that the ratio follows the wire load of
   both rings alike, or a mapper fitted on the extracted layout with a range check that
   follows it. Either is a change of the architecture. On the junction design (2.16) the
   sensor bench at tt 27 °C counts Nr 259 at 0.30 fF against 270 at 0.15 fF, a fall of 4 %;
   the doubled wire-load run of every row was not made again.

2.11 Bank junctions on the ring node
   With junction areas on every device, the top of the range fell from 9.30 to 5.68 GHz at
   tt 27 °C and from 7.03 to 3.95 GHz at ss -40 °C, so range_high failed at every point
   (ring bench with the junction rule). The NMOS bank held its source and drain on the
   stage node, about 30 fF of junction a node. Fix: a PMOS bank with its gate on the stage
   node and its channel and well on the driven bit line, so no diffusion sits on a ring
   node.

2.12 lvt ring spread too wide for the bank
   The first ring on the new bank (lvt, 40 nm) needed a bank ratio of 3.3 to 4 and gave code
   steps of 7 to 10 % (ring exploration decks). The lvt ring's speed spreads 1.84:1 over the
   nine points at VPRESET. Fix: slvt inverters, which spread 1.67:1, at 80 nm to bring code 0
   near 6.5 GHz at the slowest point.

2.13 Ring bench read the band bits' settling
   With the bits driven through kit-size drivers, the cycles right after a code change read
   up to 2.4 % fast (tt, code 3 to 4) and 22 % on the switching cycle (code 15 to 16). The
   driver charges the gates of all three stages, a time constant near 240 ps, slower for a
   rising bit. Fix: each code is held one to three slots by its highest changed bit, and the
   last two cycles are measured. A code read again after settling moved by at most 0.09 %.

2.14 Code steps above 5 % (open)
   The steps between codes in use span 2.0 to 5.7 % (ring bench, nine points), above the
   5 % of design review R8 at every point by up to 0.7 %. A binary bank's largest step is
   about (ratio - 1)/31 and the ratio needed is near 3. Attempts: lvt ring 7 to 10 %, slvt
   ring at 60 to 70 nm with 9 to 10-fin units 6.2 to 7.2 %, slvt at 80 nm with 10-fin units
   5.7 %. A bank with steps under 5 % leaves range_low without margin at ff -40 °C.

2.15 Sensor run bounds after junctions
   With junctions, the control ring ran at 3.57 ns at tt, past the sensor bench's 2.9 ns tt
   bound and 3.6 ns maximum, and at ss -40 °C the bench stopped with one rising SCKC edge.
   The bounds were set before junctions were modelled. Fix: bounds of 4.0, 3.2 and 2.9 ns
   for the new rings.

2.16 Reference ring out of range and reversed in temperature (partly open)
   Against the slvt replica, the nine-stage rvt/lvt reference ring counted Nr 152 at ss
   -40 °C, below the range check, and the 27 °C fit was 13 to 22 % off cold and 8 to 11 %
   off hot, because rvt stacks at VPRESET speed up hot while the slvt control ring slows.
   Fix: three stages of two-high lvt NMOS and slvt PMOS stacks at 90 nm and 2 fins, Nr 246
   to 298 at the nine points (preset bench). Dc still reads 5 to 7.5 % high at -40 °C, and
   no stack length from 20 to 110 nm removed that curvature.

2.17 Operating point of the three-stage reference ring
   At tt -40 °C the sensor deck found no transient operating point with the reference ring's
   output left free. Fix: the start-up .ic holds both ring outputs as well.

2.18 Rebased sensor fault too strong
   The first rebased fault drew both inner PMOS stacks of the reference ring lvt, and the
   preset bench stopped with no ideal code inside its window (6.6). Fix: the fault draws the
   last stage only, which moves the preset by 7 codes at tt 27 °C.

2.19 Ring bench slot after a B3 rise at ff 125 °C (open)
   At ff 125 °C and VHI the ring bench read code 8 about 0.1 % fast. After the B3 rise
   from code 7 the error decays only about threefold a cycle, and the cycle pair before
   the timed one was still +0.088 % off. A sweep in Gray order from code 0, with holds set
   by the flipped bit, put code 8 after a B0 fall and cut the time points by 6 %, but
   moved the restorer's duty_max by up to 0.85 points (ss -40 °C), because the duty
   depends on the codes run before, and moved the VREG and current means by up to 2.5 mV
   and 0.7 %, because they are taken on the time grid. It was not landed. Planned fix: the
   means taken with interpolated interval ends, and a longer hold after a B3 rise (ring
   bench, schematic, development runs).

3 Regulator
===========

3.1 No gate drive from a five-transistor amplifier
   Its output can't go below the tail node (about 0.25 V), so the pass device had no
   drive at 2 mA and the error was -163 mV at ss. Fix: an NMOS driver into a PMOS diode
   mirrored 1:8 to the pass device.

3.2 Pass device sized from the wrong drain voltage
   Fix: characterised again at 0.12 V, 480 fins.

3.3 Tail switch noise and drop
   A transmission gate on the tail gates added 3.4 nV/√Hz, and a source-side tail switch
   dropped 24 mV (half the current of every IBN copy at 125 °C). Fix: the tail is switched
   at its drain and its gates are filtered (1 MOhm, 20 pF).

3.4 Input device in triode
   With slvt inputs the tail sat 0.1 V below VREF, so one input went into triode above
   VREF = 0.45 V at ss. Fix: lvt inputs and wider pmos_slvt loads.

3.5 Light-load error at ss 125 °C
   Pass-device leakage lifted VREG 40 mV above VREF at 20 µA. A 50 µA minimum load halves
   this, and 19 mV remains (open).

3.6 Regulator settling after enable
   The tail gates' 1 MOhm and 20 pF filter took about 20 µs to charge at every enable.
   Fix: a 1 pF filter with a transmission gate across it for about 0.35 µs after EN;
   both regulators now settle within 200 ns (enable bench).

3.7 Overshoot at enable
   The starved amplifier turned the pass device fully on, and VREG rose to 0.59 V and
   took 0.6 µs to return (enable bench). Fix: a hold keeps the amplifier output low until the tail
   carries about half its current.

3.8 One-shot node without an operating point
   An RC one-shot node lost the operating point. Fix: a differentiator that rests at VSS.

3.9 Light loads at ff 125 °C (mended by 3.18)
   The rvt gate driver can't turn off, because the amplifier output can't go below its
   tail (0.28 V), so the pass gate sits at 0.53 V. VREG is 14 mV above VCTRL at the ring's
   load, 55 mV at 0.5 mA and about 250 mV with the VCO stopped (ldo and enable benches).

3.10 ldo bench without an operating point at -40 °C
   At ss and tt -40 °C Gmin and source stepping failed in the bias cell's enable inverter
   (ldo bench). Fix: a nodeset on VREG and the bias enable node and a 10 GOhm shunt.

3.11 Gate driver turned by the amplifier's rising output (landed as 3.18)
   A PMOS stage into a 1:16 NMOS mirror onto the pass gate, with a lag network and 220 pF
   at the output, holds VREG within 2.5 mV of its reference from 0 to 2 mA at all nine
   points of the ldo bench, ff 125 °C included. After EN at ss 125 °C it was still 15 mV
   away and drifting at the end of the enable bench, so it was not landed, and 3.5 and
   3.9 stay open.

3.13 ldo with no operating point at 2 mA at ss -40 °C
   The ldo bench found no operating point at its 2 mA load point at ss -40 °C (crossing
   run). Fix in the bench: the load points come from a DC sweep of the load, and the
   dropout sweep reaches 2 mA by a ramp from no load.

3.14 Start-up hold not released with rspread 1.2 (mended by 3.23)
   At ff with rspread and cspread 1.2 the ldo's output noise is 17 nV/√Hz against 3.5
   (crossing run). Node dead sits at 0.39 V against 0.07 V with rspread 0.8, because
   Nlref is a fixed device while Nlive follows the bias current, so the hold stays
   partly on. Planned fix: reference Nlref to the bias current, or more Nlive units.

3.15 Driver floor at ss with rspread 0.8 and at ff 125 °C (mended by 3.18)
   VREG is 14.1 mV high at no load at ss with rspread 0.8, and 137 mV high at ff 125 °C,
   where the regulator does not switch off with EN low (415 µA, crossing runs). The
   amplifier output can't go below about 0.22 to 0.30 V, so the rvt driver keeps
   conducting, and the 2-fin Nampoff loses to the slvt mirror's leakage. This is the
   driver floor of 3.9 and 3.11. At tt 27 °C the no-load error is 5.10 mV against the
   bench's 5 mV check. Planned fix: the PMOS-driven gate driver of 3.11 and a larger
   Nampoff.

3.12 Regulator offset over its budget
   Over eight seeds the VCO regulator's offset is 20.6, 22.1 and 27.2 mV at 3 sigma at
   tt 27, ss -40 and ff 125 °C against the 16 mV budget (mismatch bench). The PMOS mirror
   load of 8 units a side adds about 3 mV sigma a side to the pair's 3.1 mV, the single
   gate driver adds 4.4 mV at ff 125 °C, and the start-up hold engages when the bias cell
   lowers IBN. Fix: the input pair cut into 72 units of 8 fins a side and the mirror load
   into 36, with the gate driver, its mirror and Ndead as 4 units each, all at the same total
   fins and currents. The first-order 3 sigma is 9.4 mV, and over eight seeds the offset is
   7.3, 7.5 and 7.1 mV at 3 sigma at tt 27, ss -40 and ff 125 °C (mismatch bench at commit
   d670e6a, schematic). The ldo bench simulates the netlist with its repeated units merged
   by m= (exact on kit devices), since the unmerged bench took 222 CPU-s at ff -40 °C
   against 18.

3.16 Sensor supply above VPRESET at light load hot
   The sensor regulator was a copy of the VCO's ldo. With the sensor rings' 10 to 46 µA it
   held VDDR 21 to 108 mV above VPRESET at 125 °C, and VDDR still rose during the count
   (preset bench). A minimum-load sink on VDDR was swept first: the ldo stays 15 mV high
   at ff 125 °C even at 1.5 mA, so no affordable sink mends it (development decks). Fix: a
   sensor regulator of its own (sldo), a five-transistor amplifier on a PMOS pass gate,
   which can always turn off. VDDR is now 0.02 to 0.32 mV above VPRESET at all nine points
   and moves less than 0.6 mV during the count (preset bench), and its offset sigma over
   eight seeds is 5.0 mV against 67 mV before (development runs). The mapper was refitted
   at the same three fit points.

3.17 VCO regulator error hot shifts the ideal codes (regulator part mended by 3.18)
   With the sensor supply mended, the preset still misses by 3 to 4 codes at 125 °C. In
   the preset bench's ring runs VREG sits above VPRESET by 2.3, 1.2 and 3.4 mV at tt, ss
   and ff 27 °C, and by 10.3, 6.2 and 16.0 mV at 125 °C, so the VCO runs 3 to 7 % faster
   than the control ring predicts. ff 27 °C and ff 125 °C count the same Nr (328) but need
   codes 2 to 4 apart, so no mapper fit can serve both. With VCTRL lowered in a copy of
   the ring bench so that VREG keeps its 27 °C offset, the presets miss by 2, 1 and 1
   (development runs). Planned fix: the VCO regulator's hot drive (3.9, 3.11, 3.15).

3.18 PMOS gate driver landed
   The rvt NMOS driver could not turn off at ff 125 °C because amp can't fall below the
   tail, so VREG sat 55 mV high at 0.02 mA, 6 to 16 mV high at the ring's load at 125 °C,
   and 415 to 630 µA flowed with EN low. Fix: VREG on the diode side of the pair and a
   32-fin pmos_lvt driver that a rising amp turns off, mirrored 1:32 onto the pass gate.
   VREG is now within +1.41 and -1.23 mV of VPRESET from 0 to 2 mA at the nine points (ldo
   bench), and 7.2 µA flows with EN low at ff 125 °C.

3.19 Driver leakage hot
   The first try (slvt driver, 12 fins, 1:16) still sat 14.9 mV high at no load at ff
   125 °C. The pair's gain compresses hot, so a 10 mV error lifts amp only to 0.61 V, and
   slvt conducts at VSG 0.1 V. Fix: an lvt driver and a dead-zone sink (rvt on the lvt bias
   gate) that takes the first 2 to 3 µA.

3.20 Phase margin cold with the mirrored driver
   ff -40 °C gave 20° at 2 mA, with the amplifier's output pole near the 1.2 GHz crossing.
   Fix: a lag network on amp (2 kΩ, 3 pF) and 350 pF on VREG, 53.9° at ff -40 °C and a
   135 MHz closed loop at ss 125 °C and 0.3 mA.

3.21 Dropout of the mirrored driver
   173 to 178 mV at 2 mA with a 16-fin driver and a 1:16 mirror. Fix: 32 fins and 1:32,
   75 to 114 mV at the nine points.

3.22 Settling after enable with the larger output capacitor
   VREG overshot about 20 mV at enable and only the minimum load pulled it back, so at ss
   125 °C it was still 7.6 mV off and drifting at 320 ns (enable bench). Fix: a minimum load
   of 16 bias units, settled in 175 to 183 ns at ss.

3.23 Start-up hold partly on at ff with R and C at 1.2
   The hold's node sat at 0.39 V, giving 35°, 4.14 nV/√Hz and 141 mV of dropout. Fix: the
   hold's live copy of four bias units, 62.6°, 1.54 nV/√Hz and 75 mV.

3.24 Enable bench without an operating point at ss -40 °C
   With the new sensor rings, gmin and source stepping failed with a 10 GΩ shunt. Fix: a
   1 GΩ shunt in the enable bench.

4 Bias, charge pump and filter
==============================

4.1 Gear mismatch without a gear replica
   With the replica copying normal gear only, UP/DN mismatch in gear reached 18 % at ss and
   VCTRL 0.51 V. Fix: gear units in the replica branch, 1.2 %.

4.2 Preset buffer offset
   Plain mirrors at unequal drain voltages gave up to 4 mV. Fix: a self-biased cascode and
   resistor-shifted mirrors, -1.0 to +0.8 mV over five points.

4.3 Leaking slvt switches at 125 °C
   The gear and preset switches put about 3.5 kOhm across R. Fix: lvt switches; R still
   reads about 3 % low at ss 125 °C (open).

4.4 Weak bench drivers on PRE
   Two-fin inverters made the run stop at the PRE edge. Fix: 8-fin drivers in the bench
   and in the cell.

4.5 lpf transient stops at the PRE edge at ss and ff
   The kit model stalls Newton at the PRE edge with trap, trap at xmu 0.4 or gear, a
   different one at each corner. Fix: the bench repeats a stalled run with the next
   method, and a 10 GOhm shunt is placed on the R decks for ss -40 °C.

4.6 Preset buffer leak into the filter
   With PRE low the buffer's output node floated near VDD and leaked 94 to 129 nA into
   VCTRL at 125 °C through the off switches. Fix: a hold amplifier drives the switches'
   common node to VCTRL, and the leak is now -0.8 to -2.8 nA (lpf bench leakage run).

4.7 Preset too slow after the bias change
   With the reference current lowered to 8.3 µA the preset took 2.6 µs at ss (lpf bench).
   Fix: 16x output mirrors and 128-fin switches, 1.40 µs.

4.8 Preset buffer offset at ff 125 °C
   The NMOS mirror's drain sat too high when hot and the buffer was -1.8 mV off. Fix:
   Rnm 14 kOhm, -0.65 to +0.84 mV over six points (lpf bench).

4.9 Bandwidth over the limit cold (model)
   With the pump current following VDD over R, the model bench gave bw_high 16.6 MHz at
   ss -40 °C (Kvco/f 8.6 to 9 per volt cold). Fix: the bias reference resistor raised from
   31.5 to 39 kOhm, Icp 44 µA at tt, 6.2 to 14.0 MHz over the nine points.

4.10 Lock time at ss after a 300 ns gear (model)
   The slow R-C1 tail after the gear held lock back to 1.3 to 1.6 µs at ss from the ideal
   preset and one code off. Fix: the gear runs for 250 reference cycles (1 µs), which
   gives 0.84 to 0.91 µs one code off at ss.

4.11 Settling run not locked at tt after the bias change
   With Icp lowered and the 300 ns gear, the 600 ns settling run ended with 15.8 ps still
   decaying at tt (loop bench). Fix: the 1 µs gear, and the settling run ends 100 ns after
   it; it then locked in 402 ns and held 0.9 ps.


4.14 Preset buffer 3.1 mV off with rspread 0.8 at ss (open)
   The preset buffer settles 3.1 mV above VPRESET at ss with rspread and cspread 0.8,
   inside the 6 mV preset share but outside the lpf bench's 1 mV band (crossing run). The
   diode Nlp runs at 268 mV VSD against 234 mV at the output mirrors. Planned fix: hold
   the diode's drain at VPRESET with a cascode, or longer mirror devices.

4.12 High window comparator that never sets at ff 125 °C
   Three of eight seeds never set WHI within 96 mV of the nominal trip (mismatch bench).
   Both first-stage outputs discharge to the tail before the latch regenerates, so the
   latch's single-fin devices decide. Planned fix: end the integration before the common
   mode collapses (a tail capacitor) or a stronger latch. On the junction design the win
   bench's eight seeds give a high trip error of 24.9 mV at 3 sigma at tt 125 °C (9.4 to
   10.9 mV elsewhere at tt and ss), and at ff 125 °C seed 2 never sets WHI even 165 mV
   above VHI. With mismatch on the latch and hold devices alone, seed 2 at tt 125 °C still
   trips 20 mV high, so the latch's offset decides (win bench, schematic, development runs).
   SRAM-threshold latch inputs alone, on the 28-unit pair, let every seed set but left
   16.7 to 18.8 mV at 3 sigma at tt and ff 125 °C (development run, eight seeds). Fix: that
   change with input pairs of 56 one-fin units a side and latch inputs of 8 one-fin
   nmos_sram units. The higher threshold releases the latch while the first stage still has
   gain. Over eight seeds the trip error is 9.6 to 12.6 mV at 3 sigma, with every seed set
   (mismatch bench at commit d670e6a, schematic).

4.13 Pump UP/DN mismatch (open)
   The pump's UP/DN mismatch is 60 to 89 % at 3 sigma (mean shift plus three sample
   sigma, mismatch bench) against the 5 % of the plan, because the main and replica
   sources and sinks are three units each at gm/ID of 13 to 18 /V. Planned fix: many more
   units at lower gm/ID, or a trim. The pump's output and replica devices cut into one-fin
   units (4.21) took the first-order sigma from 20.7 to 10.5 % at tt 27 °C, and the eight
   seeds still give 82.5 to 106 % (mismatch bench). The mismatch lies between each output
   device and its replica, which the replica loop cannot see, and 5 % would take about 600
   units a group (open, mismatch_offsets).

4.15 Band step short of the band from a preset far off (model)
   A preset 9 to 14 codes off settles VCTRL beyond the window, and the one-code step could
   not bring it back. At ss -40 °C, N 14 from preset 1 (ideal 15) the second check still
   found VCTRL beyond and raised ERR. At ss 27 °C, N 14 from preset 30 (ideal 16) VCTRL was
   still inside at the check, left the window later and locked outside it in 1396 ns
   (model bench). Fix: the window is read at every WCK sample for 160 REF cycles after
   VCTRL is first found inside, and the step repeats while VCTRL stays beyond one edge
   (1, 2, then 4 codes, 15 REF cycles apart). Lock then took 1104 ns at ss -40 °C and
   1040 ns at ss 27 °C, 1136 ns at worst over the nine points (tt -40 °C, model bench,
   development run). A preset 5 to 12 codes off that stays inside the window still locks
   in 1.2 to 1.4 µs at ss -40 °C. Fix: the first window read at cycle 30 and reads on to
   the gear's end, with a gear long enough to carry C1 to the far locked voltage (7.10).

4.16 Loop bandwidth spread on the junction ring (model)
   On the slvt ring with the PMOS bank, the model gave a bandwidth of 4.10 to 10.37 MHz
   over the nine points, so bw_low failed at seven of them, and 1.64 dB of peaking at ff
   125 °C (model bench). The ring's Kvco/f spreads about 2:1 over temperature (3.07 per volt
   at ff 125 °C to 6.39 at ss -40 °C), while Icp followed only VDD. Fix: most of the pump's
   reference comes from rvt copies of IBN in weak inversion, so Icp rises 23 % at 125 °C and
   falls 17 % at -40 °C (64.8 µA at tt 27 °C). The model gives 7.06 to 12.46 MHz and
   1.08 dB at most.

4.17 Slow lock from a preset far inside the window (model)
   At ss -40 °C, N 24, a preset 8 codes off whose locked VCTRL sits at the window's edge
   locked in 1304 ns with R/2 in gear, and a scan of every preset inside the window gave
   up to 1728 ns (sampled model). The phase error leaves slewing near half a REF period and
   then needs about 5.3 time constants of R·C1 in gear. Fix: R/4 in gear (200 Ω in
   parallel through 8 × 192-fin switches), 728 ns at ss -40 °C in the model bench and
   1124 ns at worst in the scan. Icp × 9 with R/3 was tried and the pump's switches held
   the gear to 5.5 to 7.9 times, and C1 of 300 pF raised the peaking to 1.40 dB.

4.18 Gear gate ramped by current sources
   The first ramped gear exit drove both gate lines of the switch from four-unit current
   sources on ibt, for ramps of about 1.6 ns. At tt 27 °C VCTRL still moved by 1.15 mV·ns and
   0.17 mV (lpf bench, development run). Each gate line's capacitance peaks at a different part
   of its swing (the PMOS switch is inverted at the start of its gate's rise and its twin at the
   end of the other line's fall), so one line lagged the other by about 0.1 V around the PMOS
   turn-off. Fix: equal RC ramps of 2 kΩ and 1 pF a line, which swamp the gate capacitance
   (-0.19 to +0.23 mV·ns over the nine points, lpf bench, make lpf-table).

4.19 Half-size dummies on the gear switch's filter side
   Classic half-size dummies on ng with 20 ps gate edges left -1.3 mV·ns at tt 27 °C and
   +2.0 mV·ns with 5 ps of skew between the lines (lpf bench deck, development runs). The
   switch's channel charge drains into C1 while it still conducts, even on a 20 ps edge, so
   the dummies took charge from ng that the switch never put there. Fix: twins with swapped
   gates on C1 return the net charge, and the NMOS side, 216 fins a unit against the PMOS
   side's 192, cancels the PMOS overlap charge on ng.

4.20 Ramped gate on the old gear switch alone
   Ramping the gates of the old switch brought the VCTRL area to 0.27 to 0.32 mV·ns but left
   the net charge at 9.2 fC, 22 µV on C1 and C2 (lpf bench, development run). A ramp changes
   where the charge lands, not how much there is, and 9 fC alone moves FB by a few ps while the
   pump returns it (linear estimate). Fix: the swapped-gate twins of 4.19.

4.21 Icp's spread from one-device groups
   The first Icp mismatch run gave 197 % at 3 sigma at tt 27 °C (first-order sigma 55 %).
   Icp hung on single-instance diodes (IBN and the sink), on two-instance mirrors at gm/ID
   near 18 /V and on weak-inversion rvt copies (mismatch bench, schematic). Every device of
   the chain drawn as one-fin units (two-fin at the source) at the same total fins gave 28 %
   first order and 37.7 to 65.5 % at 3 sigma over eight seeds at tt 27, ss -40 and
   ff 125 °C. The rvt copies and the IBN diode still carry about 44 % a unit, so the budget
   of 12 % would need some hundreds of units a stage (open, icp_spread).

4.22 Icp's temperature slope from a CTAT-subtracted sink
   A sink of (α·VDD − VGS)/R from 16 units was swept over α 0.40 to 0.70, R 0.5 to 4 kΩ,
   lvt, rvt and slvt and 1 to 4 fins (DC operating points at the nine points, schematic).
   The best bandwidth spread it predicts over the nine points is 1.89, where 6 to 15 MHz
   allows 1.786 and the rvt copies give 1.77. ss fell 7 to 19 % too low and ff -40 °C rose
   8 to 25 % too high. Not built.

4.23 Icp's temperature slope from a PTAT and flat mix (analysis)
   a·VDD + (1 − a)·(T/300)^e gives a bandwidth spread of 1.771 at best, no better than the
   rvt copies, and its ΔVGS would need 36 or more units a side and a low-offset amplifier.
   Not built.

4.24 One-fin units doubled the pump benches' CPU
   The cp and pump-offset benches went from 109 to 202 CPU-s and from 105 to 168 CPU-s at
   tt with the one-fin units, and a deck of every pump group shift for the first-order
   sigmas took 13 CPU-minutes. Fix: transients on merged nominal units (55 and 62 CPU-s,
   figures checked against unmerged runs) and four shifted copies a deck on merged nominal
   partners with gmin stepping at once (27 CPU-s).

5 Dividers
==========

5.1 Node names equal to port names
   Flop nodes s0..s5 were shorted to S0..S3 because ngspice names ignore case. Fix:
   renamed o0..o5.

5.2 Floating node in div2 reset
   Node A floated with CK high in reset, and the operating point went to NaN at ss
   -40 °C. Fix: the RSTB PMOS pulls A to VDD.

5.3 pdiv device count
   The first pdiv had 132 devices at 3.3 ms of CPU a time point. Fix: flops chained
   through their output stages, reset only where needed, 117 devices.

5.4 PFD bench loads
   UP and DN were loaded with 8-fin inverter gates. They now carry the pump's own switch
   gates (24-fin PMOS, 16-fin NMOS). The reset overlap is 52 ps at ss -40 °C and 61 ps at
   ss 125 °C, with no dead zone (pfd bench).

6 Measurement code
==================

6.1 Phase error indexed by REF edge
   Indexing REF times by the error array shifted the held window when leading REF edges
   had no FB partner. Fix: paired_phase_error returns the REF times with the errors.

6.2 Step responses in seconds overflowed (model)
   Fix: time scaled to ns in the loop model's step responses.

6.3 Phase step read against the held mean
   The settling tail ran on under the step, so a 20 ps step read 18.7 ps at its first
   edge (loop bench). Fix: the tail is continued as a + b r^k from the held cycles and subtracted.

6.4 Moved-point headers kept the estimated wire load
   A bench that moves a point off its corner, as the preset bench does for its supply ends,
   wrote its own header, and that header always included the 0.15 fF wire file, so a
   doubled wire-load run would have left those runs at 0.15 fF. Fix: the header takes the
   wire file from the sign-off run's own header, and fails if it finds none or several.

6.5 Preset split written empty without the run's logs
   Given a values file with no preset or ring logs beside it, the datasheet generator
   printed a warning and wrote a preset split with no rows, and the datasheet showed every
   point as missing. Fix: a run with no preset or ring logs at all fails.

6.6 Ideal-code search stopped far from the presets (open)
   At 0.30 fF the presets sit 7 or more codes off, and the preset bench's ideal-code
   search, widened three times, still ended at a window edge at tt 27, tt 125 and ff
   125 °C, so it stopped with no figure (doubled wire-load run). Planned fix: a last pass
   over the whole bank.

6.7 Plot script behind the loop bench
   make plots read five of the ten columns that the settling file now holds and paired a
   REF edge that has no FB edge. Fix: the whole column list and the nearest-edge pairing
   of the loop bench.

6.8 Committed tables checked against the locked rows alone
   Once the results held the configuration's own rows (wck_sideband, preset_band_tt,
   bw_high_tt), the test of the committed tables read the locked limits alone and failed
   with "no row 'wck_sideband' in the limits" in make test. Fix: the test reads the
   configuration's own rows as the generator does.

6.9 Noise bench kick run without its confirming period run
   The noise bench's second period run, which only confirms the ring frequency at the
   model's VCTRL, was dropped and the kick run's own first cycles confirmed it in its place,
   saving 30 CPU-s a point with the ss 125 °C figures unchanged. At ss -40 °C in a CI
   rehearsal the kick run came at VCTRL 434.10 mV (6.0004 GHz) and the two kick sizes
   differed by 10.6 % of a typical shift against the bench's 10 %, so the bench failed.
   Fix: the confirming run is back (noise bench, schematic).

7 Logic
=======

7.1 GEAR one cycle late at release
   GEAR rose one REF cycle after DIVRSTB and CPEN because the band-step start was
   registered. Fix: the start is taken from the sequencer's next state, so all four move
   on one edge.

7.2 Register writes lost after reset
   Writes in the first two REF cycles after RSTN were lost in the REF reset synchroniser.
   Fix: the logic datasheet gives the rule, and the bench writes after the third REF edge.

7.3 Divider release seen a period late by the logic bench's plant
   The plant was stepped from the REF edge itself, so it saw DIVRSTB one REF period late
   and step_down disagreed with the model's own prediction. Fix: each plant step starts
   1 ps after its REF edge.

7.4 Logic bench runs sharing one folder
   Two runs of the logic bench at once deleted each other's results. Fix: every run has a
   folder of its own under build/work/rtl.

7.5 Model gear one cycle longer than the logic's (model)
   The sampled model held the gear one REF cycle past the logic's GEAR, which the band
   search's cycle-by-cycle comparison showed. Fix: the model ends the gear on the logic's
   cycle. Only the model bench's offset figure at ss -40 °C moved (984 to 1124 ns).

7.6 Window comparators clocked in lock
   WCK ran at REF/8 in LOCKED, where nothing reads the window. Each rise drew 2.45 fC from
   VCTRL at tt (2.11 to 2.95 fC over the corners) and the fall returned it, so VCTRL stepped
   by about 0.24 mV every 16 ns and FB-REF moved 5.74 ps peak to peak over 24 REF edges of
   the settling run at tt, against the 5 ps row (design review W1, from CI's settling run at
   tt, schematic). The locked run tied WCK low and did not see it. Fix: WCK stops low on the edge that enters LOCKED, and the locked run replays the
   logic's outputs as the settling run saw them after LOCK.

7.7 Band look-up of a calibration moved to REF
   Sizing the logic first moved the band look-up of every calibration onto REF, so that N
   need not cross. Powered up without REF, the look-up then waited for REF and added up to
   28 REF cycles before release (REF return to release 173 to 249 ns in outage_n24, re-lock
   1069 to 1145 ns), which the model's lock time does not count (design review S5). Fix:
   the look-up runs on SCKC again, with N in the one configuration bundle.

7.8 Slack script stopped by unloaded inputs
   After the coefficients were narrowed to 29 bits, WDATA[31:29] drive nothing, and the
   flow's slack script looked them up as cell pins ("Empty command name"). Fix: the script
   counts a port's loads and skips a port that drives nothing.

7.9 Gear exit after LOCK
   The gear ran 250 REF cycles and LOCK came near cycle 225, so the gear switch's exit charge
   landed after LOCK and moved FB minus REF from +1.6 ps to -15.3 ps three cycles after GEAR
   fell (loop bench at tt 27 °C, settling run carried past the gear, development run). The
   lock windows were counted from the window check, not from the gear's end, and the model
   switched R without charge. Fix: a 120-cycle gear, reads ending with the gear, three lock
   windows counted only after it, the exit charge in the sampled model, and the ramped,
   charge-returning gear switch of 4.18 to 4.20.

7.10 Far presets stepped late after the first read moved
   With the exit charge in the model and the first window read at cycle 62, presets 8 and 9
   codes off at 125 °C, N 24, stepped late and each step restarted the gear: 1232 ns at tt
   and 1492 ns at ss (codes 11, 10, 8, 4, 0; sampled model). Fix: the first read at cycle 30.
   The worst far preset over the nine points is then 1012 ns (model bench, development runs).

7.11 Output loads broke timing-driven placement
   With the netlists' loads in the flow's constraints (then up to 107 fF on GEAR and 221 fF
   on BAND[4]), timing-driven global placement aborted with RSZ-2008 (wire step options
   empty) at GEAR's port buffer. Its rebuffering keeps only options that its strongest fast
   buffer can drive within the slow Liberty's slew limit less 20 %, and no single buffer
   drives that load so fast. Fix: wirelength-driven placement (GPL_TIMING_DRIVEN = 0). Repair
   after placement then left GEAR at 340 ps against the 320 ps limit (350 ps routed), and a
   slew margin of 20 % in repair sized its buffer to BUFx8 (233 ps routed). Setup slack on the
   unchanged ADDR-to-RDATA path fell from 173.7 to 111.6 ps with the placement mode (flow
   bench, development runs). The ramped gear switch later took GEAR's load to 1.1 fF.
