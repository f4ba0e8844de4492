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
icp                  Icp, mean of UP and DN at VPRESET       The same sweeps, read at VPRESET, in % of the
                                                             nominal run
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
Icp, 3 sigma                               12 %
=========================================  ======

The pump's mismatch is also printed as ``cp_mismatch_worst_pct``, the mean plus 3 sigma that
the budget judges.

Two estimates made without seeds are printed as well, because the model bench uses them
(section 3). ``ldo_vco_first_order_sigma_mv`` comes from one operating point of ldo copies,
each with one group of parallel units shifted by ±5 mV. With S the change of VREG per volt of
a group's common shift and k its unit count, the sigma is 15 mV times the root of the sum of
S²/k over the groups. ``win_lo_unit_sigma_mv`` and ``win_hi_unit_sigma_mv`` count the input
pair only, 15 mV × √(1/56 + 1/56) = 2.8 mV. ``icp_first_order_sigma_pct`` and
``cp_first_order_sigma_pct`` come the same way from copies of bias and cp, each with one
group shifted by ±5 mV, at VPRESET. A bias copy drives a nominal pump, and a pump copy takes
IBN from a nominal bias. The copies run four to a deck on merged nominal partners, because
one deck of every copy took 13 CPU-minutes at tt.

2 Results
=========

The three runs below used seeds 1 to 8 on the schematic netlists with junction areas, at
commit 75b2ddd, which holds the repeated-unit regulator and comparators and the one-fin pump
and bias units (``make mismatch``). Each run exits 1, because the pump and Icp miss their
budgets (section 2.1).

====================================================  ======  ======  =======  ===========
Command                                               Corner  Temp.   VDD      bench_cpu_s
====================================================  ======  ======  =======  ===========
``make mismatch CORNER=tt TEMP=27``                   tt      27 °C   0.700 V  1085
``make mismatch CORNER=ss TEMP=-40``                  ss      -40 °C  0.665 V  1098
``make mismatch CORNER=ff TEMP=125``                  ff      125 °C  0.735 V  1061
====================================================  ======  ======  =======  ===========

The results are given as mean shift, sigma and 3 sigma.

=========================================  =====================  =====================  =====================
Quantity                                   tt 27 °C               ss -40 °C              ff 125 °C
=========================================  =====================  =====================  =====================
VCO regulator offset                       +1.5, 2.7, 8.0 mV      +1.5, 2.6, 7.9 mV      +1.6, 2.7, 8.2 mV
First-order sigma of that offset at 1 mA   3.1 mV                 3.1 mV                 3.1 mV
Sensor regulator offset                    2.5, 4.9, 14.6 mV      2.6, 5.0, 14.9 mV      2.4, 4.7, 14.2 mV
Low comparator trip                        +1.1, 2.4, 7.3 mV      +1.2, 2.5, 7.4 mV      +0.9, 2.4, 7.3 mV
High comparator trip                       +0.1, 3.3, 9.9 mV      +0.1, 3.2, 9.6 mV      -0.6, 4.0, 11.9 mV
Comparator seeds beyond ±96 mV             0                      0                      0
Sensor ratio R                             0.4, 2.1, 6.3 %        0.4, 3.0, 9.0 %        0.3, 1.5, 4.4 %
=========================================  =====================  =====================  =====================

The VCO regulator and both comparators are within their 16 mV at every point, and every
comparator of every seed sets. The sensor regulator is within its 16 mV as well. The same
design with the bias and pump at their earlier unit counts, whose seeds drew other offsets
for ldo and win, gave 7.1 to 7.5 mV for the regulator and 9.6 to 12.6 mV for the comparators
(runs at commit d670e6a). The pump and Icp figures of these runs are those of section 2.1
after the split, to the printed digit.

2.1 Icp and the pump
--------------------

The runs below give the pump and Icp on the design before the split into one-fin units (commit 97f45b9 netlists) and after it
(commit 00e2c1f), with the bench of commit 3233ea2 and later. The ff 125 °C point was run
after the split only.

=================================================================  =========  ======  ===========
Command                                                            Netlists   Point   bench_cpu_s
=================================================================  =========  ======  ===========
``python3 bench/mismatch.py --corner tt``                          97f45b9    tt 27   708
``python3 bench/mismatch.py --corner ss --temp -40``               97f45b9    ss -40  738
``python3 bench/mismatch.py --corner tt``                          00e2c1f    tt 27   679
``python3 bench/mismatch.py --corner ss --temp -40``               00e2c1f    ss -40  641
``python3 bench/mismatch.py --corner ff --temp 125``               00e2c1f    ff 125  701
=================================================================  =========  ======  ===========

The results are given as mean shift, sigma and 3 sigma over seeds 1 to 8 (schematic), then
the first-order sigma. The budgets are 12 % for Icp at 3 sigma and 5 % for the pump's mean
plus 3 sigma, and every run misses both.

===============================  ======================  ======================  ======================  ======================  ======================
Quantity                         tt 27 °C, before        ss -40 °C, before       tt 27 °C, after         ss -40 °C, after        ff 125 °C, after
===============================  ======================  ======================  ======================  ======================  ======================
Icp, nominal                     64.83 µA                40.64 µA                64.83 µA                40.64 µA                109.71 µA
Icp                              +19.0, 65.8, 197.4 %    +29.0, 83.8, 251.4 %    +29.7, 17.0, 50.9 %     +39.2, 21.8, 65.5 %     +20.9, 12.6, 37.7 %
Icp, first-order sigma           55.2 %                  69.5 %                  28.2 %                  35.3 %                  21.0 %
Pump UP/DN mismatch              +3.8, 35.4, 106.3 %     -3.6, 35.3, 105.8 %     +15.9, 15.4, 46.1 %     +14.6, 11.9, 35.8 %     +15.6, 18.9, 56.8 %
Pump, mean plus 3 sigma          110.3 %                 109.4 %                 62.2 %                  50.4 %                  73.5 %
Pump, first-order sigma          20.7 %                  27.2 %                  10.5 %                  13.7 %                  8.0 %
VCTRL of the pump figures        0.510 V                 0.480 V                 0.510 V                 0.480 V                 0.534 V
===============================  ======================  ======================  ======================  ======================  ======================

Seeds 1 to 8 fall high for Icp. Seeds 9 to 20 at tt 27 °C after the split gave a mean of
-0.5 % and a sigma of 25.8 % (DC runs of the cp bench's static deck on bias and cp alone).
Seed draws follow netlist order and bias and cp come first, so the split also changed the
draws of ldo and win, and their figures of these runs differ from the table above for that
reason alone (VCO regulator 3 sigma 22.9 mV against 15.3 mV at tt 27 °C with an unchanged
ldo).

3 Offsets in the model bench
============================

Benches share no results, so the model bench (``bench/model.py``) finds its own offsets at
its corner and temperature, and it takes the eight-seed figures of section 2 as recorded
constants. Three figures are formed for each offset.

* The first-order three sigma: for the regulator the group shifts of section 1 at VPRESET with
  the ring's current at the fastest code in use as the load, for the comparators the unit
  count of the input pair.
* The worst three sigma of the three runs of section 2 (8.2, 7.4 and 11.9 mV for the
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
``make model CORNER=C TEMP=T`` at commit 8d14ad2, on the regulator and comparators of
section 2 with the bias and pump at their earlier unit counts, and with the recorded figures
of the runs at commit d670e6a (7.5, 12.1 and 12.6 mV). The present recorded figures are
smaller for the low comparator, so its applied figure becomes the unit-count estimate of
8.5 mV.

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

3.1 Icp and the pump in the model bench
---------------------------------------

The model bench also finds the pump's spread at its own point. It prints Icp at VPRESET and
the largest UP/DN mismatch over the window with seed 1 drawn on bias and cp alone
(``icp_seed1_ua``, ``cp_seed1_mismatch_pct``). These are the first draws of the mismatch
bench's seed 1, because bias and cp come first in its netlist. It then takes both
first-order sigmas of section 1 (``icp_3sigma_pct``, ``cp_mismatch_3sigma_pct``) and runs
the sampled loop twice more, with Icp in both gears scaled by 1 ± 3 sigma. Each run gives
the bandwidth, peaking and lock figures of the nominal loop
(``bw_low_icp_plus_3sigma_mhz`` and so on). A scale that would not be positive is reported as
not run. With UP above and below DN by the 3 sigma mismatch, the loop is settled at the
ideal code of N = 24 at VPRESET, and the bench prints the static phase offset (FB minus REF)
and the reference spur of the ring's frequency ripple over one locked period
(``static_offset_cp_plus_3sigma_ps``, ``spur_cp_plus_3sigma_dbc`` and their minus forms).
A note states whether the four loop rows hold at both Icp cases. These figures are not
sign-off rows.

The model bench gave the pump figures below at the three points of the model rows' widest
spread, with ``python3 bench/model.py --corner C --temp T`` on commit 00e2c1f (model with
block parameters from schematic decks). Icp at -3 sigma is not run where 1 - 3 sigma is not
positive. The nominal figures of these runs are unchanged by the split.

==========================================  ======================  ======================  ======================
Figure                                      tt 27 °C                ff -40 °C               ss 125 °C
==========================================  ======================  ======================  ======================
Icp and UP/DN mismatch at seed 1            99.98 µA, 10.4 %        127.0 µA, 9.5 %         81.6 µA, 9.1 %
Icp and UP/DN mismatch, first-order 3σ      84.6 %, 31.6 %          104.6 %, 39.7 %         62.7 %, 25.4 %
Icp +3σ: bw low to high, peaking, lock      16.5 to 21.8 MHz,       19.6 to 26.8 MHz,       12.1 to 17.8 MHz,
                                            0.51 dB, 620 ns         0.59 dB, 452 ns         0.93 dB, 616 ns
Icp -3σ: bw low to high, peaking, lock      1.54 to 1.88 MHz,       not run (scale -0.05)   2.50 to 3.77 MHz,
                                            2.86 dB, not locked                             1.39 dB, 2028 ns
Static offset, UP/DN at +3σ and -3σ         -11.4 and +11.1 ps      -14.9 and +14.9 ps      -3.4 and +13.6 ps
Spur, UP/DN at +3σ and -3σ                  -90.4 and -90.3 dBc     -83.2 and -83.2 dBc     -76.2 and -77.0 dBc
Nominal bw low to high, peaking, lock       8.31 to 11.38 MHz,      8.72 to 11.71 MHz,      7.06 to 11.24 MHz,
                                            0.75 dB, 632 ns         1.00 dB, 612 ns         0.67 dB, 604 ns
bench_cpu_s                                 154                     201                     152
==========================================  ======================  ======================  ======================

The ff -40 °C and ss 125 °C runs predate the group decks on merged partners, which cut the
pump's part from about 87 to 27 CPU-s at tt. With Icp at +3 sigma bw_high exceeds 15 MHz at
every point, and at -3 sigma bw_low falls far below 6 MHz and the loop does not lock within
its span at tt, so the loop rows do not hold with Icp's present spread. The static offset of
the 3 sigma UP/DN mismatch reaches 11 to 15 ps at tt 27 °C and ff -40 °C, above the 10 ps
that the held-error rows allow, since they take the largest phase error of the held cycles.
The spurs stay far below -30 dBc.

4 Icp and the pump
==================

Icp is set by a chain of copies. The bias cell's amplifier holds 0.45 VDD across Rref, a PMOS
mirror copies that current into the IBN diode, and the pump mirrors IBN through lvt copies and
weak-inversion rvt copies (which give Icp its temperature slope), a PMOS turn and the sink
diode onto the sink units. The source follows the sink through the replica branch and its
amplifier. The kit draws one offset per instance whatever its fins, so every device of the
chain and the pump's outputs are drawn as one-fin units (two-fin at the source). That halved
both first-order sigmas at tt 27 °C, Icp's from 55.2 to 28.2 % and the UP/DN mismatch's from
20.7 to 10.5 %, with the nominal currents unchanged (64.86 µA at tt 27 °C).

The groups that set the first-order sigmas at tt 27 °C after the split are listed below, each
as its share of the sigma (the group's slope times 15 mV over the root of its unit count).

======================  =====  ================  ====================
Group                   Units  Share of Icp      Share of UP/DN
======================  =====  ================  ====================
bias, IBN diode         4      16.2 %            0.0 %
bias, copy into IBN     8      11.5 %            0.0 %
bias, reference mirror  8      11.4 %            0.0 %
cp, sink diode          4      10.0 %            0.0 %
cp, PMOS turn output    12     7.0 %             0.0 %
cp, PMOS turn diode     24     4.9 %             0.0 %
cp, lvt copies of IBN   8      4.5 %             0.0 %
cp, rvt copies of IBN   44     3.1 %             0.0 %
cp, sink                16     2.6 %             5.2 %
cp, replica sink        16     2.6 %             5.2 %
cp, source              16     2.6 %             5.1 %
cp, replica source      16     2.6 %             5.1 %
======================  =====  ================  ====================

Unit counts alone can't reach the budgets. Every mirror of the chain runs at a gm/ID near
18 /V, so one 15 mV offset moves its current by about 27 %, and the rvt copies and the IBN
diode that sets their gate move it by about 44 % (15 mV over n kT/q). For 3 sigma of 12 % each
of about eight such stages would need some hundreds of units a side. The UP/DN mismatch is
the sink against the replica sink and the source against the replica source, which the
replica loop can't see. For 5 % at 3 sigma each of these four groups would need about 600
units. The steering switches and the dummy buffer add under 1 % each. A design that meets both budgets
needs the mirrors degenerated by resistors (which carry no mismatch in the kit), a reference
whose amplifier offset is small against the voltage across Rref, a temperature slope that no
weak-inversion device sets, and a pump that matches UP to DN through its own output devices
rather than through a replica.

5 Limits of the estimates
=========================

Eight seeds give a sample sigma within about ±25 % of the true sigma at one standard error,
so a figure of 12.6 mV at 3 sigma is consistent with a true figure of 16 mV. The draws are
in netlist order over bias, cp, ldo and win, so any change in the device count of bias or cp
redraws every ldo and win device and moves these figures within that spread. The
first-order regulator offset follows the seeds closely on this design (within 1.3 mV for
every seed at the three points). The unit-count comparator sigma leaves out the latch, which
takes the comparators' sigma from 2.8 mV to between 3.3 and 4.2 mV. The recorded eight-seed
figures are constants of the model bench and must be updated when section 2 is run again.
