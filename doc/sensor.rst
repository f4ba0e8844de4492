.. ==========================================================================================
.. sensor.rst  relative delay ratio sensor and preset bench
.. ==========================================================================================

=============================================
Relative delay ratio sensor and preset bench
=============================================

1 Design
========

The sensor picks the ring's band before the loop closes. Two free-running rings sit on
VDDR, which the sensor regulator holds at VPRESET from the window cell's ladder. Each ring
drives a level restorer and a TSPC divide-by-8. The logic counts Nr rising SCKR edges over
64 SCKC periods, and the mapper turns R = 64/Nr into a predicted control-ring period Dc and
then into a band code for each N. The mapper is fitted at tt, ss and ff at 27 °C, each at
its own supply, so the nominal sensor meets the preset row at those points by construction.

The sensor is built from the cells in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Cell
     - Role
   * - sring_ctl
     - control ring, 33 stages scaled at 1/48 from the VCO stage with its bank at code 15
   * - sring_ref
     - reference ring, 3 stages of two-high stacks (lvt NMOS, slvt PMOS, 90 nm)
   * - sldo
     - sensor regulator, VDDR at VPRESET
   * - lsh
     - level restorer from VDDR to VDD, one a ring
   * - sdiv8
     - divide-by-8, one a ring, released by SRSTB

1.1 Control ring
----------------

The control ring is a scaled replica of the VCO stage with its load, so that its period
follows the VCO's over process, temperature and VDDR. Each stage is the VCO's slvt inverter
at 80 nm with 4 of its 192 fins. The bank is drawn as in the VCO, a pmos_lvt at 240 nm with
its gate on the stage node and its source, drain and well on a bit level, so no diffusion
sits on a stage node. The VCO's code 15 sets 150 fins of bank a stage on (bit at VDD) and
160 off (bit at 0 V). On the same scale each stage carries 3 or 4 fins on, tied to EN, and
3 or 4 fins off, tied to VSS. Four of the 33 on units and eleven of the off units have
4 fins, so the ring carries 103 and 110 fins, the VCO's share to the fin. The enable stage
is a NAND of OUT and EN with a 16-fin footer.

The ring's period Dc is 2.70 ns at tt 27 °C, 2.17 ns at ff -40 °C and 3.30 ns at ss 125 °C
(preset bench, schematic). With VDDR at VDD it falls to 1.03 ns at ff -40 °C (development
deck), so the 128 SCKC periods of the logic's enable wait still last 1.05 µs.

How closely the VCO follows the ring is printed by the preset bench as
vco_ctl_period_ratio, the VCO period at code 15 at VPRESET through the ldo over the control
ring's period scaled to three stages (Dc × 3/33). An exact replica gives 1. The figures
are given in section 4.

1.2 Reference ring
------------------

The reference ring has three stages of two-high stacks, lvt NMOS and slvt PMOS at 90 nm
with 2 fins. The mapper reads Dc from Nr through one curve fitted at 27 °C, so the
reference ring must move against the control ring in the same way whether process or
temperature moves it. These stacks slow more than the control ring in both directions, so
Nr falls as Dc rises, by 0.4 to 0.6 % for each 1 % from ff to ss at 27 °C and by about
0.3 % from -40 to 125 °C (preset bench). The difference is the error at the temperature
ends.

The table below compares reference rings against the VCO's code 15 period at the nine
points. Each figure is the error of the period predicted through a quadratic fitted at tt,
ss and ff at 27 °C, with Nr rounded as the logic counts it. The rings ran on an ideal VDDR
at VPRESET with the control ring of section 1.1 and, where stated, each ring output loaded
by a restorer (development decks, schematic, VCO periods from the ring bench's tuning at
VPRESET).

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 16 20

   * - Ring
     - Nr
     - Error at -40 °C (%)
     - Error at 125 °C (%)
     - Load
   * - 9 stages, rvt NMOS and lvt PMOS, 20 nm, 1 fin, two of them lvt and slvt (earlier ring)
     - 163 to 329
     - +12.7 to +21.7
     - -11.2 to -8.0
     - none
   * - 5 stages, lvt and slvt, 50 nm, 1 fin
     - 268 to 351
     - +8.3 to +9.9
     - -3.8 to -1.6
     - none
   * - 3 stages, lvt and slvt, 80 nm, 1 fin
     - 288 to 357
     - +6.3 to +7.6
     - -2.4 to +0.9
     - none
   * - 3 stages, lvt and slvt, 90 nm, 1 fin
     - 197 to 249
     - +6.2 to +7.5
     - -2.9 to +0.5
     - restorer
   * - 3 stages, lvt and slvt, 90 nm, 2 fins (design)
     - 246 to 298
     - +4.8 to +5.5
     - -1.0 to +3.5
     - restorer
   * - 3 stages, lvt and slvt, 100 nm, 2 fins
     - 214 to 258
     - +3.5 to +6.2
     - -0.0 to +6.4
     - restorer
   * - 3 stages, lvt and slvt, 110 nm, 2 fins
     - 188 to 226
     - +2.5 to +4.1
     - +1.1 to +7.3
     - restorer

The earlier ring of nine rvt and lvt stacks speeds up hot at VPRESET, while the control
ring of slvt devices slows by 10 to 18 % from -40 to 125 °C. In the sensor bench it counted
Nr 152 at ss -40 °C, below the range check. Longer stacks move the error from the cold end
to the hot end, and 90 nm balances the two. Every stack length leaves the cold points 2.5 to
7.5 % high, a curvature in temperature that no single kind or length removes. The restorer
loads the last stage, and 2 fins keep that load small against the ring's own. The
stacks' own device capacitance also holds Nr against the wire load. With every internal
net at 0.30 fF in place of 0.15 fF, Nr at tt 27 °C is 259 against 270 (sensor bench with
AMMR_WIRE=wire_doubled, schematic), where the earlier ring fell from 279 to 215.

1.3 Sensor regulator
--------------------

The sensor regulator (sldo) is a cell of its own, sized for the rings' load of 10 to 30 µA.
A five-transistor amplifier with an NMOS pair drives the gate of a 64-fin PMOS pass device
directly, so the gate can rise to VDD and the pass device turns off at any load. The tail
copies four bias units from IBN (32 µA at tt), and one more bias unit is a minimum load on
VDDR. The 100 pF on VDDR sets the dominant pole. The pass device and the mirror load are
the same device at the same length and run near the same current per fin, so the pass gate
rests close to the mirror's diode voltage and the systematic offset at the rings' load
stays below 1 mV. With SEN low the tail is switched off at its drain, the pass gate is
pulled to VDD and VDDR is discharged.

The VCO regulator (ldo) is not used here. At the sensor's light load its rvt gate driver
can't turn off at 125 °C, where it held VDDR 21 to 108 mV above VPRESET and still rising
during the run.

The table below gives the sldo at the nine points. VDDR is the mean over the nominal run of
the preset bench (section 4) against VPRESET at its design value, 0.45/0.70 of VDD. The loop figures come from an open-loop AC deck of the cell
with the feedback gates broken out and ring-like loads of 10, 30 and 60 µA (development
deck, schematic), and the lowest loop gain is always at 60 µA.

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 20

   * - Point
     - VDDR − VPRESET (mV)
     - Loop gain, 10 to 60 µA (dB)
     - Phase margin, worst (°)
   * - tt -40 °C
     - -0.06
     - 57.8 to 44.4
     - 68.2
   * - tt 27 °C
     - -0.03
     - 53.6 to 36.7
     - 78.7
   * - tt 125 °C
     - -0.15
     - 47.0 to 26.9
     - 86.1
   * - ss -40 °C
     - 0.03
     - 55.9 to 38.0
     - 76.3
   * - ss 27 °C
     - 0.07
     - 51.6 to 28.5
     - 82.3
   * - ss 125 °C
     - 0.01
     - 45.2 to 17.9
     - 86.9
   * - ff -40 °C
     - -0.13
     - 59.6 to 49.0
     - 59.6
   * - ff 27 °C
     - -0.12
     - 55.4 to 42.9
     - 70.8
   * - ff 125 °C
     - -0.27
     - 48.7 to 34.6
     - 81.9

VDDR stays within 0.6 mV of its mean over each run. Mismatch seed 1 moves it 2.5 to 3.0 mV
below VPRESET. Over seeds 1 to 8 the offset at a 25 µA load has a sigma of 5.0 mV at tt
27 °C, ss -40 and 125 °C and ff 125 °C alike (development deck, delvtrand on every device
of the cell). At ss 125 °C the pair's output-side device leaves saturation above about
60 µA, which the rings never draw.

After SEN rises with a 20 kΩ load, VDDR is within 0.5 mV of its final value in 0.2 µs at
all nine points and overshoots by 0.3 mV at most (development deck, schematic). At ff -40 °C
that deck needs a 10 ps step limit, because at 1 ns it stalled at the enable edge. With the
rings themselves as the load at ss 125 °C, VDDR is within 0.05 mV of its final value 100 ns
after SEN (sensor deck with SEN stepped, 3 ps step, development run). Both are well inside
the 1.89 µs of the logic's shortest enable wait.

2 Sensor bench
==============

2.1 Count
---------

A count window of 512 control periods lasts about 1.4 µs at tt and would cost more than an
hour of CPU at a 3 ps step. The bench therefore runs a short transient and carries both divider
edge trains on from the simulated divider phases (the first SCKC and SCKR rises) at eight
times the simulated ring periods. Nr is then counted as the logic counts it. The ring
periods are the least-squares slopes of the rising edges at the ring outputs (threshold
VDDR/2) after 0.5 ns, which lies before the control ring's first output edge at every point
(1.07 ns at ff -40 °C, the fastest).

The restorer outputs are not used for the periods, because the restorer's coupling network
is still settling over the first periods and lengthens each early period. The table below
gives 64 Dc/Dr from the first two control edges and from eleven, from a 36 ns nominal
sensor run at each point with both ring outputs saved (schematic, 3 ps step). These runs
were made with the rings of an earlier revision (nine reference stages, no junction areas)
and were not repeated for the present rings. The ring outputs gave the long-run ratio
within 0.02 counts from a single control period.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 18

   * - Point
     - Restorer, 2 edges
     - Restorer, 11 edges
     - Ring output, 2 edges
     - Ring output, 11 edges
   * - tt 27 °C
     - 278.31
     - 278.38
     - 278.39
     - 278.40
   * - ss -40 °C
     - 224.92
     - 224.38
     - 224.34
     - 224.36

2.2 Divider check
-----------------

The nominal run at each point goes on until both dividers have given a whole output period.
Every half period must hold four rising restorer edges, counted with each divider edge moved
back by half a clock period so that the divider's own delay can't move a clock edge across a
boundary. The seed and supply runs leave the check out, since they repeat a point whose
dividers have been checked.

2.3 Run length
--------------

Each run ends on the edges that it is judged on, through ngspice's stop conditions. The
run with the divider check stops on the second rising SCKR edge and then on the second
rising SCKC edge. A run without it (mismatch seed, supply ends) stops on the control
ring's second rising output edge and then on the first SCKC rise. Each stop waits for its
level (60 % of the swing, after a fall below 40 % where the same node rose before) from
the point where the previous one stopped, so another order of the edges only makes the
run longer. The transient's own end is the bound at the slowest control-ring period
(40.3 ns with the divider check, 8.8 ns without). A run that stopped before it holds
every edge that it measures is repeated once to that bound with a note, and a run at the
bound that still lacks them fails.

At tt 27 °C the divider check stops at 25.7 ns (preset bench, schematic, development run). Two control edges (one control period
and about four reference periods) hold the ratio within 0.02 counts of a ten-period run,
as the table in section 2.1 shows, so the count's resolution is still one count in Nr.

2.4 Time step
-------------

The step is 3 ps. With the rings of the earlier revision, 5 ps at tt 27 °C gave 64 Dc/Dr =
278.28 against 278.40, which moved Nr from 279 to 278 at a fit point. At 6 ps (tt 27 °C)
and 10 ps (ss -40 °C) the transient stopped with "Timestep too small" at the bias cell's
enable node. The step is therefore kept.

2.5 Operating point
-------------------

SEN is high from the operating point, so the regulator starts settled. Every stage node of
both rings and both ring outputs are held by .ic at alternate rails with one fault at the
enable stage, so each ring starts at once with a single edge. With the output of the
three-stage reference ring left free, gmin and source stepping failed at tt -40 °C. The window comparators' flags (WLO, WHI) are held low by
.ic, as with VCTRL inside the window, because their set-reset holds are bistable and gmin
stepping could stall between the two states. Without this the seed run at ss -40 °C found no
operating point. VPRESET, VDDR, VLO and VHI have nodesets at their design values, and every
node has a 10 GΩ shunt for the cold leakage-only nodes. With these the operating point was
found for the nominal, seed 1 and supply-end decks at all nine points with the present
rings. Of seeds 2 to 8 only seed 2 was run, at tt 27 °C (development run).

3 Preset bench
==============

The preset bench (``python3 bench/preset.py --corner tt --temp 27``) runs the nominal
sensor, the ring bench at VPRESET over the codes that can be nearest each N's target, the sensor with
mismatch seed 1 (delvtrand at 15 mV sigma on every device of the regulator, rings, restorers
and dividers) and the sensor and ring at each supply end other than the corner's own. The
row preset_band takes code_error_max, the worst code distance over N between preset and
ideal code for the nominal devices and the seed. The supply ends are printed as
code_error_supply_max and are not part of the row. vco_ctl_period_ratio is defined in
section 1.1.

The ring runs only the codes that a prediction cannot place on one side of a target. At the
nominal supply the prediction is the mapper's code model at the simulated control-ring
period, with a ±2.5 % spread, and at a supply end it is the nominal ring's frequencies
scaled by the ratio of the control-ring periods, with a ±1 % spread. A code is taken as the
ideal code only with simulated neighbours on both sides of the target, or at an end of the
bank. A gap is simulated in a further ring run, and after three runs the bench stops with
no ideal code rather than guess. A spread that is too small costs one more ring run, never
a wrong code. The presets and code 15 are always simulated.

4 Results
=========

The table below gives the preset bench at every point with the mapper table of this
revision (schematic, ``python3 bench/preset.py --corner C --temp T``). bench_cpu_s includes
every ngspice run and was measured with three benches running at once on a shared machine,
before the ring runs were cut to the codes near each target and the sensor runs to their
counted edges (sections 2.3 and 3). In the CI rehearsal of commit b548d9f the bench took
121 to 184 CPU-s a point with the same code_error_max and Nr at every point.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10 10 10 10 10

   * - Point
     - code_error_max
     - nominal
     - seed 1
     - supply ends
     - Nr
     - Nr, seed 1
     - dc_error_pct
     - vco_ctl_period_ratio
     - bench_cpu_s
   * - tt -40 °C
     - 2
     - 1
     - 2
     - 1, 4
     - 274
     - 272
     - 5.27
     - 0.971
     - 248
   * - tt 27 °C
     - 1
     - 0
     - 1
     - 2, 2
     - 270
     - 269
     - -0.01
     - 0.957
     - 245
   * - tt 125 °C
     - 1
     - 1
     - 1
     - 1, 2
     - 263
     - 262
     - 0.86
     - 0.937
     - 235
   * - ss -40 °C
     - 3
     - 2
     - 3
     - 6
     - 251
     - 248
     - 6.87
     - 0.953
     - 231
   * - ss 27 °C
     - 1
     - 0
     - 1
     - 4
     - 251
     - 249
     - 0.01
     - 0.941
     - 188
   * - ss 125 °C
     - 2
     - 2
     - 2
     - 4
     - 246
     - 245
     - 3.15
     - 0.923
     - 209
   * - ff -40 °C
     - 2
     - 2
     - 2
     - 4
     - 298
     - 298
     - 7.48
     - 0.992
     - 212
   * - ff 27 °C
     - 0
     - 0
     - 0
     - 5
     - 292
     - 291
     - 0.00
     - 0.976
     - 187
   * - ff 125 °C
     - 0
     - 0
     - 0
     - 4
     - 282
     - 282
     - -2.30
     - 0.955
     - 198

The row is met at tt 27 and 125 °C, ss 27 °C and ff 27 and 125 °C. It is missed by one
code at tt -40, ss 125 and ff -40 °C and by two at ss -40 °C, where mismatch seed 1 adds the
third code. Nr stays within 245 to 298 at every point and seed, 18 % above the range
check's floor and 25 % below its ceiling, and the nominal preset is at most two codes off,
within the reach of the band search. The mapper's coefficients are c0 = 14787.0 ps,
c1 = -125379.7 ps and c2 = 313775.7 ps (``make sensor-fit``, 382 CPU-s). ``make
sensor-check`` gives the mapper's Dc error against the control ring at the six temperature
ends (-2.35 to +6.96 %), at tt 27 °C at 0.665 and 0.735 V (-4.66 and +4.77 %) and with seed
1 at tt 27 °C (-2.60 %), in 719 CPU-s.

The cold points carry most of the error. The predicted Dc is 5.3 to 7.5 % high at -40 °C,
the reference ring's curvature in temperature of section 1.2. The VCO follows the control
ring within 0.922 to 0.992 in period ratio. At each corner the ratio is 1.3 to 1.6 % above
its 27 °C value at -40 °C and 1.9 to 2.2 % below it at 125 °C, so the drift takes that much
off the sensor's error when cold and adds it when hot (ss 125 °C: 3.2 % in Dc, about 5 %
in the VCO period). Part of the drift comes from the VCO regulator, whose VREG sits further
above VPRESET when hot while the control ring runs on VDDR; it was not separated from the
replica's own drift.

The supply ends miss by 1 to 6 codes (code_error_supply_max), because Nr does not tell a
change of supply from one of process. The sensor is not designed to hold across supply.

5 Planted fault
===============

The patch ``tests/faults/sensor_ref_stages.patch`` draws the PMOS stack of the reference
ring's last stage as pmos_lvt, the kind of the ring's enable pull-up, in place of
pmos_slvt. It is applied to a copy of the project only. The table below gives the preset
bench at tt 27 °C on two copies of this revision, one with the patch and one without, both
with the mapper table of this revision (schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure
     - Design
     - With the fault
   * - code_error_max
     - 1
     - 7
   * - code_error_nominal
     - 0
     - 7
   * - code_error_seed1
     - 1
     - 7
   * - nr
     - 270
     - 249
   * - nr_seed1
     - 269
     - 249
   * - dc_predicted_ps
     - 2697
     - 3290
   * - dc_ps
     - 2697
     - 2697
   * - bench_cpu_s
     - 214
     - 309
