.. ==========================================================================================
.. flow.rst  OpenROAD flow of the control logic
.. ==========================================================================================

=====================================
pll_ctrl OpenROAD flow
=====================================

1 Design
========

The control logic pll_ctrl is placed and routed by the stock OpenROAD-flow-scripts flow of
the ASAP7 platform ($FLOW_HOME, /opt/orfs/flow on this machine). ``flow/run.sh`` runs the
flow with ``flow/config.mk`` from a clean folder (``build/flow/run`` by default), then times
the routed design in two OpenROAD sessions of ``flow/slack.tcl``, one for each corner.
``python3 bench/flow.py`` (``make flow``) runs the script and prints the figures.

Yosys reads the SystemVerilog sources in ``rtl/`` with its built-in read_slang front end
(``SYNTH_HDL_FRONTEND = slang``) and includes ``rtl/pll_ctrl_params.svh`` from ``rtl``.
Synthesis maps to the slow Liberty (``CORNER = WC``), because the platform maps to its fast
one by default. Timing repair after the clock tree and after global routing sees both the
slow and the fast Liberty (``CORNERS = slow fast``) with 20 ps of setup and hold margin.
The SDC is in ps and fF, as the platform's Liberty is.

The core is sized for 30 % utilisation (CORE_UTILIZATION), global placement aims at a
density of 0.45 (PLACE_DENSITY), and global and detailed placement keep one free site beside
each cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT). Detailed
routing takes most of the run, and the sparse placement leaves the router fewer end-of-line
conflicts on M2 at the pins to clean up. Global placement is wirelength-driven
(GPL_TIMING_DRIVEN = 0). The timing-driven mode rebuffers every net and aborts
(RSZ-2008, wire step options empty) on an output whose load no buffer of its fast set can
drive within the Liberty's slew limit, which GEAR, BAND[3] and BAND[4] exceed (section 5).
The port buffers of those outputs are sized by the repair that follows placement.

In a development run of the earlier settings (timing-driven placement, 4 fF on every
output, routed layout, 1276 CPU-s and 496 s of wall time with four threads, on a shared
machine) detailed routing took 1020 CPU-s. Its first two iterations
each route the whole design again (367 and 391 CPU-s), since the first leaves 1155
violations, most of them M2 end-of-line keep-outs. Two threads saved 3 % of its CPU and
lengthened it from 309 to 518 s. Padding of two sites with signals up to M5
(MAX_ROUTING_LAYER) shortened detailed routing to 868 CPU-s but took setup slack from 173.7
to 133.3 ps, and the whole run did not come out shorter, so the settings above stay.
Stopping before the GDS merge saves about 3 s. With the present settings and two threads
(NUM_CORES = 2) the run of section 7 took 1578 CPU-s and 917 s, of which detailed routing
took 1328 CPU-s and 702 s.

2 Clocks
========

Each clock is constrained at the fastest period that it can take anywhere in the design's
range, with margin, as the following table shows.

=====  ==========  ================================================================
Clock  Period      Reason
=====  ==========  ================================================================
REF    4000 ps     250 MHz reference
FB     1000 ps     The fastest band at VPRESET reaches 12.2 GHz over the corners
                   (ring bench), which gives 871 MHz (1148 ps) at N = 14. The
                   margin covers VCTRL above VPRESET during acquisition.
SCKC   10000 ps    Eight control-ring periods are at least 18.1 ns over the fitted
                   Nr range (Dc 2262 ps at Nr 319, mapper table). The margin keeps
                   the count correct for a sensor well past the range.
SCKR   1500 ps     Eight reference-ring periods, 8 × 64 × Dc / Nr, are at least
                   3433 ps over the fitted range (Nr 359). At 1500 ps the counter
                   counts true up to Nr 772 at the fastest SCKC, far into the
                   out-of-range error.
=====  ==========  ================================================================

Every clock carries 50 ps of setup and 20 ps of hold uncertainty.

3 Exceptions
============

The four clocks are unrelated. Every crossing ends in a two-flop synchroniser or in a
bundle that a handshake holds, as the logic description lists them. Each crossing keeps a
setup bound (``set_max_delay -ignore_clock_latency``) of the shorter of the two periods and
has no hold check. The bound also keeps the bits of the Gray-coded FB count within one FB
cycle of each other. The exceptions are listed in the table below.

=================================  ===============================================================
Paths                              Exception and reason
=================================  ===============================================================
Between any two clocks             Bound of the shorter period, hold false
REF to FB                          False. REF drives only the asynchronous clears of the
                                   missing-edge counters and of the missing flag, whose release
                                   costs at most one count.
FB, SCKC, SCKR to REF outputs      False. The missing flag and the sensor flags gate ERR, PRE,
                                   CPEN, GEAR, LOCK, LOL, SEN and the status read while REF may
                                   be absent, and are static once set.
From RSTN                          False. The reset asserts at once and is released through a
                                   synchroniser in each domain.
From WLO, WHI                      False. The comparators latch on WCK, hold the result for eight
                                   REF cycles and are read through two-flop synchronisers.
=================================  ===============================================================

4 Ports
=======

The register port is driven by a master on REF, as in the transistor loop's wrapper. ADDR and
WDATA are held around a write, and WE is sampled on one REF rising edge, so these inputs are
timed against REF with the port delays in the table below. Every input is driven by a
BUFx2 cell, and every output carries the load of section 5.

=====================================================  ======  ========  ========
Ports                                                  Clock   Max (ps)  Min (ps)
=====================================================  ======  ========  ========
ADDR, WDATA, WE (inputs)                               REF     2000      0
RDATA, SEN, SRSTB, BAND, DIVSEL, PRE, GEAR, CPEN,      REF     1000      0
DIVRSTB, WCK, LOCK, LOL, ERR (outputs)
VCOEN (output)                                         SCKC    1000      0
=====================================================  ======  ========  ========

EN is RSTN itself and has no timed path. WDATA[31:29] drive nothing, because the widest
register field ends at bit 28.

5 Output loads
==============

Each output of pll_ctrl that stays inside the IP is loaded with what pll_top connects to it.
``flow/loads.py`` writes these loads into the SDC between the lines ``# loads-begin`` and
``# loads-end``. It follows each output from its pin of pll_top (BAND[i] is Bi, DIVSEL[i] is
Si, the other outputs have their own names) through the subcircuits of ``netlist/`` and
sums the fins of every kit device on the net by model, length and role, the capacitors on
the net, and one wire load (cwire of ``netlist/wire.sp``) for the route from the logic. A
device with only its gate on the net is a gate load. A device with source, drain and well on
the net is a channel load, as in the bank bits of the VCO and of the control sensor ring.
Any other connection, a resistor on the net or an unreadable device line stops the
generator with an error.

The charge per fin of each device kind is measured by ``python3 flow/loads.py measure``
(schematic, kit models). It drives one 16-fin device with the junction rule from 0 to VDD
through its own source and integrates the source current, at the nine corner points (tt, ss
and ff at -40, 27 and 125 °C, each at its own supply), and writes ``flow/fin_cap.csv``.
Two biases bound the charge. At the max bias the channel inverts over the swing: a gate load
has its source at VSS (NMOS) or VDD (PMOS) and its drain moving against the gate as in an
inverter, and a channel load has its gate at the level that inverts it. At the min bias the
channel stays off. The charge per fin was the same at 1, 4, 16 and 64 fins and with a ramp
four times slower. The measured values are given in the table below.

==========================  ==================  =================  =================
Device kind and role        Max bias, tt 27 °C  Max bias, range    Min bias, range
==========================  ==================  =================  =================
nmos_lvt 20 nm, gate        57.3 aF             49.8 to 68.2 aF    21.1 to 24.0 aF
nmos_lvt 40 nm, gate        79.7 aF             65.9 to 101.4 aF   21.1 to 24.0 aF
pmos_lvt 20 nm, gate        59.0 aF             50.5 to 71.4 aF    21.1 to 24.0 aF
pmos_lvt 240 nm, channel    311.1 aF            224.0 to 459.4 aF  21.1 to 24.2 aF
==========================  ==================  =================  =================

``set_load -max`` is the largest sum over the nine points, which synthesis repair and the
setup check see, and ``set_load -min`` the smallest, which the hold check sees. The
largest sums come from ff, whose thinner gate oxide carries the most charge, so the setup
check at the slow Liberty sees more load than the slow process would give. The loads of
the present netlists are listed in the following table.

=======================  ========  ========  ========  ==========================================
Output                   Pin of    Max (fF)  Min (fF)  Devices on the net (fins)
                         pll_top
=======================  ========  ========  ========  ==========================================
BAND[4]                  B4        220.7     10.3      VCO bank bits, pmos_lvt 240 nm channel 480
BAND[3]                  B3        110.4     5.2       VCO bank bits, channel 240
BAND[2]                  B2        55.3      2.7       VCO bank bits, channel 120
BAND[1]                  B1        27.7      1.4       VCO bank bits, channel 60
BAND[0]                  B0        13.9      0.8       VCO bank bits, channel 30
GEAR                     GEAR      106.7     33.1      gear switch and its inverter (lpf), pump
                                                       gear switches, nmos gate 1550, pmos gate 12
SEN                      SEN       49.9      3.1       sensor regulator and ring enables, control
                                                       ring bank, channel 103, gates 36
EN                       EN        19.1      6.0       bias and regulator enables, gates 278
VCOEN                    VCOEN     13.5      4.3       ring footer and pull-up, gates 196
PRE                      PRE       11.1      3.5       preset switches and inverter (lpf), gates 160
CPEN                     CPEN      1.1       0.45      PFD and pump enables, gates 14
DIVRSTB                  DIVRSTB   1.1       0.45      divider resets, gates 14
WCK                      WCK       1.3       0.49      window comparators' clock, gates 16
SRSTB                    SRSTB     1.0       0.40      sensor divider resets, gates 12
DIVSEL[3:0]              S3 to S0  0.43      0.23      modulus decode, gates 4 (6 on DIVSEL[2],
                                                       0.57 and 0.28 fF)
RDATA, LOCK, LOL, ERR    none      4         4         outside the IP
=======================  ========  ========  ========  ==========================================

RDATA, LOCK, LOL and ERR leave the IP for the converter's logic, which no netlist here
holds, so they keep 4 fF (a few gate inputs and their wire). EN is RSTN itself and is not
timed (section 3), but carries its load all the same.

After a change to a cell, ``python3 flow/loads.py`` rewrites the block. A new device kind,
length or role needs ``python3 flow/loads.py measure`` first, and the generator names the
missing entry. ``flow/run.sh`` and the unit tests stop when the SDC's loads differ from the
netlists (``python3 flow/loads.py check``).

6 Corners and parasitics
========================

The routed design (``6_final.odb``) is timed with one Liberty corner loaded in each session,
so that no clock latency is taken from the other corner. Setup is judged with the kit's slow
Liberty (SS, 0.63 V, 100 °C) and hold with its fast Liberty (FF, 0.77 V, 0 °C).
Both sessions read the committed SDC, propagate the clocks, set a derate of 0.95 early and
1.05 late, and read the parasitics that OpenRCX extracted from the routed layout with the
platform's rules (``6_final.spef``). A session fails when a driver with a load has no
parasitics. Drivers and input ports that drive nothing (WDATA[31:29] among them) have none
to read and are not counted. The figure is the worst slack over the path groups of every
capture clock, including recovery, removal and the output checks.

7 Results
=========

The figures below come from the extracted layout (routed, OpenRCX parasitics) and were
printed by the flow bench on commit 0704d4b in a development run with two threads
(bench_cpu_s 1578, almost all of it in OpenROAD). The limits are those of the
specification's rows logic_route, logic_setup and logic_hold.

=======================================  ==========  ==========  ===================
Figure                                   Value       Limit       Worst path group
=======================================  ==========  ==========  ===================
Routing violations after detailed route  0           at most 0
Setup slack, slow Liberty                111.6 ps    at least 0  REF output setup
Hold slack, fast Liberty                 18.5 ps     at least 0  REF hold
=======================================  ==========  ==========  ===================

The REF output group holds the combinational read path from ADDR to RDATA, whose port
delays take 3000 ps of the REF period. The hold buffers that timing repair places on ADDR,
to fix its hold to the write registers, also lie on this path. The routed design holds
6709 standard cells (taps, ties and buffers included, fill excluded) in 770.5 µm² of cell
area.

The heavily loaded outputs keep wide margins. In the same layout at the slow Liberty,
BAND[4] is driven by a BUFx24 that repair placed after its port buffer (211 ps of slew at
the pin, 2374 ps of setup slack) and GEAR by a BUFx8 (233 ps, 2331 ps). No pin exceeds
the slew or capacitance limit of either Liberty. At the fast Liberty the least output hold
slack is 110 ps (VCOEN).

The CI rehearsals of commits 3c8477f and 3831480, with 4 fF on every output and
timing-driven placement, gave 0 violations, 173.7 ps of setup slack and 18.7 ps of hold
slack (SCKC hold). A run of d31c791, with the netlists' loads and wirelength-driven
placement but without the slew margin, gave 111.2 ps of setup slack on the same read path,
whose RDATA loads did not change, so the lower setup slack follows the placement mode.

8 Planted fault
===============

``tests/faults/flow_hold_repair.patch`` switches off the timing repair after the clock tree
and after global routing (``SKIP_CTS_REPAIR_TIMING = 1``, ``SKIP_INCREMENTAL_REPAIR = 1``).
Without the hold buffers the register port inputs reach their registers before the REF tree
does. In the rehearsal of commit 3831480 the fault's rerun of the flow (routed layout) gave a
hold slack of -113.4 ps on REF hold, so row logic_hold failed, with 0 routing violations,
386.0 ps of setup slack and 5759 cells, in 1183 CPU-s. The rehearsal of commit 3c8477f gave
the same hold slack in 1107 CPU-s. With the netlists' output loads (patch applied to a copy
of commit fdda913, development run with two threads) the fault gave -118.9 ps on REF hold,
from WDATA[23] to its control register, with 0 routing violations, 409.8 ps of setup slack
and 6034 cells, in 1409 CPU-s.
