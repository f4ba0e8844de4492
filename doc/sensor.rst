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
     - control ring, 33 stages scaled from the VCO stage with its bank at code 15
   * - sring_ref
     - reference ring, 9 stages of two-high stacks
   * - sldo
     - sensor regulator, VDDR at VPRESET
   * - lsh
     - level restorer from VDDR to VDD, one a ring
   * - sdiv8
     - divide-by-8, one a ring, released by SRSTB

1.1 Sensor regulator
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
the preset bench (section 4). The loop figures come from an open-loop AC deck of the cell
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
     - 0.10
     - 57.8 to 44.4
     - 68.2
   * - tt 27 °C
     - 0.16
     - 53.6 to 36.7
     - 78.7
   * - tt 125 °C
     - 0.15
     - 47.0 to 26.9
     - 86.1
   * - ss -40 °C
     - 0.19
     - 55.9 to 38.0
     - 76.3
   * - ss 27 °C
     - 0.27
     - 51.6 to 28.5
     - 82.3
   * - ss 125 °C
     - 0.32
     - 45.2 to 17.9
     - 86.9
   * - ff -40 °C
     - 0.02
     - 59.6 to 49.0
     - 59.6
   * - ff 27 °C
     - 0.06
     - 55.4 to 42.9
     - 70.8
   * - ff 125 °C
     - 0.03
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

A count window of 512 control periods lasts about 1.3 µs and would cost more than an hour
of CPU at a 3 ps step. The bench therefore runs a short transient and carries both divider
edge trains on from the simulated divider phases (the first SCKC and SCKR rises) at eight
times the simulated ring periods. Nr is then counted as the logic counts it. The ring
periods are the least-squares slopes of the rising edges at the ring outputs (threshold
VDDR/2) after 0.5 ns, which lies before the control ring's first output edge at every point.

The restorer outputs are not used for the periods, because the restorer's coupling network
is still settling over the first periods and lengthens each early period. The table below
gives 64 Dc/Dr from the first two control edges and from eleven, from a 36 ns nominal
sensor run at each point with both ring outputs saved (schematic, 3 ps step). The ring
outputs give the long-run ratio within 0.02 counts from a single control period.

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

Each run ends as soon as it has what it is judged on. Its length is set by the rules in the
table below. A run that ends before it has its edges is repeated once at the slowest bound
with a note, and a run at the slowest bound that still lacks them fails.

.. list-table::
   :header-rows: 1
   :widths: 24 52 14

   * - Run
     - Ends at
     - tt 27 °C (ns)
   * - nominal, divider check
     - 0.3 ns + 10 periods of the process bound (ss 3.6, tt 2.9, ff 2.5 ns)
     - 29.3
   * - mismatch seed
     - 1.25 times the time by which the nominal run had two control-ring edges, two
       reference-ring edges and the first rise of each divider
     - 5.0
   * - supply ends
     - as the seed, stretched by the cube of the supply ratio at the low end
     - 5.8 and 5.0
   * - any run without a hint
     - 0.3 ns + 0.5 ns + 2 × 3.6 ns
     - 8.0

Two control edges (one control period and about four reference periods) hold the ratio
within 0.02 counts of a ten-period run, as the table in section 2.1 shows, so the count's
resolution is still one count in Nr.

2.4 Time step
-------------

The step is 3 ps. At 5 ps the nominal run at tt 27 °C gave 64 Dc/Dr = 278.28 against 278.40,
which moves Nr from 279 to 278 at a fit point. At 6 ps (tt 27 °C) and 10 ps (ss -40 °C) the
transient stopped with "Timestep too small" at the bias cell's enable node. The step is
therefore kept.

2.5 Operating point
-------------------

SEN is high from the operating point, so the regulator starts settled. Every stage node of
both rings is held by .ic at alternate rails with one fault at the enable stage, so each ring
starts at once with a single edge. The window comparators' flags (WLO, WHI) are held low by
.ic, as with VCTRL inside the window, because their set-reset holds are bistable and gmin
stepping could stall between the two states. Without this the seed run at ss -40 °C found no
operating point. VPRESET, VDDR, VLO and VHI have nodesets at their design values, and every
node has a 10 GΩ shunt for the cold leakage-only nodes. With these the operating point was
found for the nominal, seed 1 and supply-end decks at all nine points with the sldo. Seeds 2
to 8 at tt, ss and ff at -40 and 125 °C were last run with the ldo as sensor regulator.

3 Preset bench
==============

The preset bench (``python3 bench/preset.py --corner tt --temp 27``) runs the nominal
sensor, the ring bench at VPRESET over a window of codes around the presets, the sensor with
mismatch seed 1 (delvtrand at 15 mV sigma on every device of the regulator, rings, restorers
and dividers) and the sensor and ring at each supply end other than the corner's own. The
row preset_band takes code_error_max, the worst code distance over N between preset and
ideal code for the nominal devices and the seed. The supply ends are printed as
code_error_supply_max and are not part of the row.

4 Results
=========

The table below gives the preset bench at every point, run with the code of this revision
(schematic). bench_cpu_s includes every ngspice run and was measured on a shared machine
with about seven busy cores.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10 10 10 10

   * - Point
     - code_error_max
     - nominal
     - seed 1
     - supply ends
     - Nr
     - dc_error_pct
     - vddr_v
     - bench_cpu_s
   * - tt 27 °C
     - 1
     - 0
     - 1
     - 3, 3
     - 279
     - -0.02
     - 0.450
     - 157
   * - tt -40 °C
     - 1
     - 1
     - 1
     - 3, 4
     - 271
     - 3.32
     - 0.450
     - 162
   * - tt 125 °C
     - 4
     - 3
     - 4
     - 1, 7
     - 283
     - 2.68
     - 0.450
     - 165
   * - ss 27 °C
     - 1
     - 0
     - 1
     - 5
     - 235
     - 0.01
     - 0.428
     - 150
   * - ss -40 °C
     - 2
     - 1
     - 2
     - 7
     - 224
     - 4.00
     - 0.428
     - 162
   * - ss 125 °C
     - 3
     - 2
     - 3
     - 8
     - 244
     - 2.56
     - 0.428
     - 145
   * - ff 27 °C
     - 1
     - 0
     - 1
     - 6
     - 328
     - -0.01
     - 0.473
     - 133
   * - ff -40 °C
     - 1
     - 0
     - 1
     - 8
     - 322
     - 3.91
     - 0.473
     - 133
   * - ff 125 °C
     - 4
     - 4
     - 4
     - 2
     - 328
     - 1.38
     - 0.473
     - 131

The row is met at tt -40 and 27 °C, ss 27 °C and ff -40 and 27 °C. Mismatch seed 1 lowers Nr
by 2 to 5 counts and costs one code at most points. At ss -40 °C the nominal preset is one
code off and the seed two. At the supply ends the preset misses by 1 to 8 codes.

At 125 °C the sensor supply is no longer the cause. The VCO regulator runs the ring bench's
VCO above VPRESET by 2.3, 1.2 and 3.4 mV at tt, ss and ff at 27 °C but by 10.3, 6.2 and
16.0 mV at 125 °C (mean VREG of the ring runs of the same preset benches), because of the
ldo's driver floor (design failures, section 3.9). The VCO then runs 3 to 7 % faster
against the control ring than at 27 °C (vco_control_ratio_c15 0.0828 against 0.0868 at
tt), and Nr can't see this. At ff 27 and ff 125 °C Nr is 328 at both, while the ideal codes
from N = 14 to 24 are 25, 21, 17, 14, 12, 10 and 29, 24, 20, 17, 14, 12. No mapping from Nr
alone can meet the row at both points, whatever its fit points.

The ring bench was rerun at 125 °C with VCTRL lowered by 8.0, 5.1 and 12.6 mV, which puts
VREG at its 27 °C offset (development run). Against those ideal codes the nominal presets
miss by 2 codes at tt, 1 at ss and 1 at ff. The 125 °C points therefore need a VCO
regulator that holds VREG at 125 °C, and at tt also a smaller temperature error of the
sensor itself (dc_error_pct 1.4 to 4.0 % at the temperature ends).

The table below splits the CPU time of the bench at tt 27 °C by run, before and after the
run-length rules of section 2.3, from two runs of the bench under the same machine load.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 16

   * - Run
     - Before (s)
     - Before (ns)
     - After (s)
     - After (ns)
   * - nominal, divider check
     - 69.9
     - 36.3
     - 48.4
     - 29.3
   * - ring at VPRESET
     - 19.1
     - -
     - 19.5
     - -
   * - mismatch seed 1
     - 47.2
     - 15.7
     - 16.3
     - 5.0
   * - sensor at 0.665 V
     - 31.9
     - 15.7
     - 10.3
     - 5.8
   * - ring at 0.665 V
     - 19.1
     - -
     - 18.5
     - -
   * - sensor at 0.735 V
     - 30.3
     - 15.7
     - 8.8
     - 5.0
   * - ring at 0.735 V, two passes
     - 31.0
     - -
     - 32.3
     - -
   * - whole bench (bench_cpu_s)
     - 248.8
     - -
     - 154.4
     - -

The ring bench runs, about 70 s at tt 27 °C, are unchanged. Each pass holds an 8 ns warm-up,
and a supply end whose ideal codes lie two or more codes beyond its presets needs a second
pass. The bench stays above its 90 s budget for this reason.

5 Planted fault
===============

The patch ``tests/faults/sensor_ref_stages.patch`` draws stages 4 and 8 of the reference
ring like the other stages (rvt NMOS and lvt PMOS stacks). It is applied to a copy of the
project only. The table below gives the preset bench at tt 27 °C with and without it, both
with the sldo and the mapper table of this revision (the fault as a development run on a
patched copy).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure
     - Design
     - With the fault
   * - code_error_max
     - 1
     - 4
   * - code_error_nominal
     - 0
     - 4
   * - code_error_seed1
     - 1
     - 4
   * - nr
     - 279
     - 247
   * - nr_seed1
     - 276
     - 243
   * - dc_predicted_ps
     - 2666
     - 3074
   * - dc_ps
     - 2666
     - 2666
   * - bench_cpu_s
     - 157
     - 166
