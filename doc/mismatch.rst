=====================================
Mismatch offsets
=====================================

1 Design
========

ASAP7 has no statistical corner, so mismatch is drawn by the benches. Every kit device of a
mismatch run gets its own threshold offset through the BSIM-CMG instance parameter delvtrand,
drawn with a sigma of 15 mV from a fixed seed in netlist order (``bench/seeds.py``). The
offset is drawn per instance whatever its fin count, so a matched device is built from k
repeated unit instances and its offset falls as 1/√k.

The matched devices of the VCO regulator and of the window comparators are sized on that
rule. The table gives their unit counts.

===================================  =====================  =======================================
Device                               Units                  First-order share (1 sigma)
===================================  =====================  =======================================
ldo input pair                       72 of 8 fins a side    2.5 mV from the pair alone
ldo PMOS mirror load                 36 of 8 fins a side    1.8 mV referred to the input
ldo gate driver, its mirror, Ndead   4 each                 0.5 mV at ff 125 °C
win input pair, each comparator      56 of 1 fin a side     2.8 mV from the pair alone
win latch inputs, each comparator    8 of 1 fin a side      not estimated (sram threshold)
===================================  =====================  =======================================

The regulator's units keep the fins and bias of the former 24-unit pair and 8-unit load, so
its loop, noise, dropout and current are unchanged to within the junction perimeter of the
smaller units. The comparator's pair keeps its 56 fins a side. Its latch inputs take the
SRAM threshold (phig 4.45 eV against 4.372 eV of rvt), so they release the latch while the
first stage still has gain. With rvt inputs both first-stage outputs had reached the tail at
ff 125 °C before the latch was released, and the latch's own one-fin devices decided.

The mismatch bench (``bench/mismatch.py``) runs at one corner and temperature. It measures
every quantity on the nominal netlist first, then once for each seed with delvtrand on every
device of bias, cp, ldo and win, and on the sensor's cells as the preset bench draws them. It
is run from make (``make mismatch CORNER=tt TEMP=27``) and is not part of CI. The command
line is given below, and the default seeds are 1 to 8.

::

   python3 bench/mismatch.py --corner tt [--temp T] [--seeds 1,2,3,4,5]

The table gives the measurement behind each figure.

===================  ======================================  ==============================================
Figure               Quantity                                Measurement
===================  ======================================  ==============================================
ldo_vco              VREG of the VCO regulator               Operating point on the bias cell, VREF at
                                                             VPRESET, 1 mA ring load
ldo_sensor           VDDR of the sensor regulator            Mean VDDR of the sensor's short transient
win_lo, win_hi       Trip point of each comparator           Bisection on the win block bench's deck, one
                                                             clock edge a step, bins of 0.5 mV (nominal)
                                                             and 0.375 mV (seeds)
cp                   UP/DN mismatch, % of the mean current   DC sweep of VCTRL over the point's window in
                                                             5 mV steps, UP or DN held on
sensor_ratio         R, reference over control ring period   Sensor's short transient, no divider check
===================  ======================================  ==============================================

Each quantity is printed as the mean shift of the seeds from the nominal run (``_mean``), the
sample sigma over the seeds (``_sigma``) and three times that (``_3sigma``). The pump figures
are taken at the VCTRL point where the mean mismatch plus 3 sigma is largest. The trip search
of a seed spans ±96 mV around the nominal trip. A seed whose trip lies beyond it is counted in
``win_lo_beyond_seeds`` or ``win_hi_beyond_seeds`` and left out of the sigma, and the run
fails. The run also fails when a figure exceeds its budget in the next table.

=========================================  ======
Quantity                                   Budget
=========================================  ======
Regulator offset, 3 sigma, each regulator  16 mV
Comparator trip error, 3 sigma, each       16 mV
Pump UP/DN mismatch, mean plus 3 sigma     5 %
=========================================  ======

Two estimates made without seeds are printed as well, because the model bench uses them
(section 3). ``ldo_vco_first_order_sigma_mv`` comes from one operating point of ldo copies,
each with one group of parallel units shifted by ±5 mV. With S the change of VREG per volt of
a group's common shift and k its unit count, the sigma is 15 mV times the root of the sum of
S²/k over the groups. ``win_lo_unit_sigma_mv`` and ``win_hi_unit_sigma_mv`` count the input
pair only, 15 mV × √(1/56 + 1/56) = 2.8 mV.

2 Results
=========

The three runs below used seeds 1 to 8 on the schematic netlists with junction areas, at
commit d670e6a of the regulator and comparators (``make mismatch``).

====================================================  ======  ======  =======  ===========
Command                                               Corner  Temp.   VDD      bench_cpu_s
====================================================  ======  ======  =======  ===========
``make mismatch CORNER=tt TEMP=27``                   tt      27 °C   0.700 V  959
``make mismatch CORNER=ss TEMP=-40``                  ss      -40 °C  0.665 V  1021
``make mismatch CORNER=ff TEMP=125``                  ff      125 °C  0.735 V  973
====================================================  ======  ======  =======  ===========

The results are given as mean shift, sigma and 3 sigma.

=========================================  =====================  =====================  =====================
Quantity                                   tt 27 °C               ss -40 °C              ff 125 °C
=========================================  =====================  =====================  =====================
VCO regulator offset                       -1.4, 2.4, 7.3 mV      -1.5, 2.5, 7.5 mV      -1.2, 2.4, 7.1 mV
First-order sigma of that offset at 1 mA   3.1 mV                 3.1 mV                 3.1 mV
Sensor regulator offset                    2.5, 4.9, 14.6 mV      2.6, 5.0, 14.9 mV      2.4, 4.7, 14.2 mV
Low comparator trip                        -0.7, 3.9, 11.8 mV     -0.7, 4.0, 12.1 mV     -0.6, 4.0, 11.9 mV
High comparator trip                       -0.6, 3.3, 9.9 mV      -0.6, 3.2, 9.6 mV      -0.7, 4.2, 12.6 mV
Comparator seeds beyond ±96 mV             0                      0                      0
Pump UP/DN mismatch                        3.8, 35.4, 106.3 %     -3.6, 35.3, 105.8 %    6.0, 27.5, 82.5 %
VCTRL of the pump figures                  0.510 V                0.480 V                0.534 V
Sensor ratio R                             0.4, 2.1, 6.3 %        0.4, 3.0, 9.0 %        0.3, 1.5, 4.4 %
=========================================  =====================  =====================  =====================

The VCO regulator and both comparators are within their 16 mV at every point, and every
comparator of every seed sets. The sensor regulator is within its 16 mV as well. Each run still fails on the pump's UP/DN
mismatch, which is over its 5 % budget by more than a factor of ten.

3 Offsets in the model bench
============================

Benches share no results, so the model bench (``bench/model.py``) finds its own offsets at
its corner and temperature, and it takes the eight-seed figures of section 2 as recorded
constants. Three figures are formed for each offset.

* The first-order three sigma: for the regulator the group shifts of section 1 at VPRESET with
  the ring's current at the fastest code in use as the load, for the comparators the unit
  count of the input pair.
* The worst three sigma of the three runs of section 2 (7.5, 12.1 and 12.6 mV for the
  regulator, the low and the high comparator).
* The offset of seed 1, drawn on bias, cp, ldo and win as the mismatch bench draws it, so each
  device carries the same value as in seed 1 of section 2. The regulator's is the shift of
  VREG from the nominal netlist at the same load. The trip errors are taken from the taps'
  nominal values by a five-step bisection over ±20 mV (bins of 1.25 mV) on the win bench's
  deck with each copy cut to the comparator it uses. A trip beyond the search counts at 20 mV,
  and R2 and R3 are then not met.

The largest of the three is the offset that the lock cases apply. The sampled loop then runs
from the ideal preset and from one code off on either side, at N = 14 and 24 and start
phases of -0.9, 0 and 0.9 reference periods, once with the regulator and both comparator
offsets at plus and once at minus that figure. A positive regulator offset lowers the locked
VCTRL and a positive comparator offset raises both thresholds, so equal signs push VCTRL
toward one edge of the window.

The design review's items R2 and R3 are met when none of these 36 runs takes more than one
band step or ends in ERR. The bench also prints the margin that the half-window keeps after
the preset error (6 mV), the drift reserve (15 mV) and both applied offsets
(``offset_margin_mv``). The table gives the model bench's figures with
``make model CORNER=C TEMP=T`` at commit 8d14ad2, on the design of section 2.

The columns give seed 1's regulator offset and low and high trip errors, the applied
three-sigma figures of the regulator and of the low and high comparators, and the margin.

=========  ===================  =========  =============  =======  ==========  =========  ===========
Point      Seed 1               Regulator  Comparators    Margin   Steps, ERR  R2 and R3  bench_cpu_s
=========  ===================  =========  =============  =======  ==========  =========  ===========
tt 27 °C   -2.5, -1.9, -1.9 mV  9.4 mV     12.1, 12.6 mV  17.0 mV  0, 0        met        143
ss -40 °C  -3.0, -3.1, -1.9 mV  9.4 mV     12.1, 12.6 mV  14.0 mV  0, 0        met        150
ff 125 °C  -1.8, -1.9, -1.9 mV  9.4 mV     12.1, 12.6 mV  20.0 mV  0, 0        met        128
=========  ===================  =========  =============  =======  ==========  =========  ===========

The regulator's applied figure is its first-order estimate at every point. The comparators'
applied figures are the recorded eight-seed ones at every point, since the fixed seed's trip
errors and the unit-count estimate are smaller. The fixed seed's searches cost about
25 CPU-s of each run.

4 Limits of the estimates
=========================

Eight seeds give a sample sigma within about ±25 % of the true sigma at one standard error,
so a figure of 12.6 mV at 3 sigma is consistent with a true figure of 16 mV. The draws are
in netlist order over bias, cp, ldo and win, so any change in the device count of bias or cp
redraws every ldo and win device and moves these figures within that spread. The
first-order regulator offset follows the seeds closely on this design (within 1.3 mV for
every seed at the three points). The unit-count comparator sigma leaves out the latch, which
takes the comparators' sigma from 2.8 mV to between 3.3 and 4.2 mV. The recorded eight-seed
figures are constants of the model bench and must be updated when section 2 is run again.
