=====================================
Random jitter estimate
=====================================

1 Design
========

ngspice has no periodic noise analysis, and its devices are silent in transient. The random
jitter of ammratioring is therefore an estimate, made by the noise bench
(``bench/noise.py``) from simulated time sensitivities and device noise, and combined in the
sampled loop model. It is never taken from the jitter of a noiseless transient. The pure
parts (ISF from kick responses, noise through the ISF, transfer through the loop,
integration) are in ``model/noise.py``, with tests in ``tests/test_noise.py``.

The bench runs at one corner and temperature. It first measures the loop parameters with the
model bench's characterisation in its own run folder. For N = 24 (6.0 GHz) and N = 14
(3.5 GHz) it takes the ring bench's ideal code, and finds the VCTRL at which the ring, run
through the bias cell and the ldo with the restorer, divider and buffer as its load, is
within 0.2 % of N times the reference. The ring's model curve runs 2 to 6 % fast against
this steady run, so up to four short runs are allowed. All further figures are taken at that
point, and the larger of the two jitter figures is printed.

Every spectrum is one-sided, and time noise is in s²/Hz, so a source keeps its units at the
reference, at FB and at the output. Each source is referred to the output through the
sampled loop gain G(f) of the model (``sampled.open_loop_z``), with H = G/(1 + G) for sources
at the PFD and 1 - H for sources in the ring and its supply. The output jitter is the root
sum of squares of the sources, integrated from 10 kHz to 125 MHz.

2 Sources
=========

2.1 Ring
--------

The impulse sensitivity function (ISF) is taken from one transient. Twelve charge kicks
are placed on each of the three ring nodes at evenly spread phases, seven periods apart, each
a triangle of 1/40 of a period holding 0.5 fC at 6.0 GHz (scaled with the period). The shift
that a kick leaves on the later edges is fitted as a step in a straight line through three
edges before the kick and three edges from two periods after it. The median over the three
nodes is used, because the kicked node's own edge is disturbed when the kick lands on it.
The 36 sensitivities, each against the phase from its own node's rising edge, are fitted
with a Fourier series of five harmonics, which gives the ISF, its rms and its DC value. Two
pairs of kicks of one and two charges at one phase check linearity. The bench fails when the
larger kick misses twice the smaller one by more than 10 % of a typical shift.

The drain current noise of each stage's NMOS and PMOS is taken from ``.noise`` on a copy of
the device, its gate, drain and source held at the voltages of 16 points of one clean ring
period. The white part is the density at 10 GHz and the excess below it is flicker. The
free-running time noise follows Hajimiri and Lee, with the noise modulated over the cycle:

   S_x(f) (2πf)² = Σ [ mean(h² S_w) + mean(h √S_f(f))² ]

where h is the ISF in s/C and the sum runs over the six devices.

2.2 Regulator, filter resistor and bank supply
-----------------------------------------------

These sources move the ring frequency. The regulator's output noise comes from ``.noise`` of
the ldo with the ring as a noiseless conductance that draws the ring current of the kick run.
The filter resistor's noise is 4kTR of the lpf netlist's R at the corner's spread, carried to
VCTRL by C2 against R and C1 with the pump open, and then through the regulator's gain and
pole. The unit test checks this path against ``.noise`` of the same network in ngspice.
Both reach the ring through the ring's gain at VREG, taken from the model's ring curve.

Each bank unit has its gate on a ring node and its source, drain and well on the bit line,
which the bit's driver holds at VDD for a unit that is on. The bank capacitance therefore
follows the supply of the logic that drives the bits. The kick run steps the bit drivers'
supply by 10 mV with VREG held by the regulator, and the ring's frequency change gives the
bank sensitivity. The noise on the bits is taken from ``.noise`` of a bench driver holding
the largest high bit, loaded by a copy of that bit's units read from the vco cell (gates at
mid-swing of the ring), and is applied to all bits at once. Noise on the chip supply itself
is not part of the IP, so the bench prints the jitter that 1 nV/√Hz of white noise on the
bank's supply would add (``supply_ps_per_nv``).

2.3 Pump, dividers and buffers
------------------------------

The pump's current noise into VCTRL comes from ``.noise`` of the bias cell and the pump with
UP and DN both on. It reaches the filter only during the PFD's reset overlap (the model's
30 ps), so the white part is scaled by the duty and the flicker part by its square, and it
is referred to the input by Tref/Icp.

Each logic stage on the divider, PFD, restorer and buffer paths is held at mid-swing, and its
drain current noise and drive current are simulated. An edge then moves by the noise charge
over its transition divided by the drive current. The transitions are the 10 to 90 % rise
times of the restorer and buffer outputs in the kick run. TSPC stages are counted as
inverters of their widest device. The divider and PFD stages act at the reference rate
through H, the restorer's at the ring rate through 1 - H, and the buffer's at the ring rate
directly at the output.

3 Results
=========

The table gives each contributor at ss (0.665 V) at both temperature ends, at N = 14
(3.5 GHz, code 18 at -40 °C and code 16 at 125 °C), which gave the larger jitter at both. All
figures are estimates from schematic decks and the sampled model, printed by
``python3 bench/noise.py --corner ss --temp -40`` (322 CPU-seconds) and ``--temp 125``
(318 CPU-seconds). The budget is the plan's share of the 4 ps rms limit.

==================================  =========  =========  ====================
Contributor (figure)                ss -40 °C  ss 125 °C  Budget
==================================  =========  =========  ====================
Ring (rj_ring_ps)                   1.02 ps    1.35 ps    1.5 ps
Regulator (rj_ldo_ps)               0.94 ps    1.02 ps    1.9 ps
Filter R (rj_r_ps)                  1.45 ps    1.24 ps    1.5 ps
Pump (rj_cp_ps)                     0.11 ps    0.09 ps    1.0 ps with dividers
Dividers and PFD (rj_dividers_ps)   0.06 ps    0.10 ps
Restorer and buffer (rj_buffer_ps)  0.02 ps    0.04 ps
Bank supply (rj_supply_ps)          0.39 ps    0.27 ps
Total, RSS (rj_rms_ps)              2.05 ps    2.12 ps    4 ps (limit)
==================================  =========  =========  ====================

At N = 24 (6.0 GHz) the totals are 1.92 ps at -40 °C and 2.04 ps at 125 °C. Every source is
within its share. The next table gives the sensitivities and densities behind the table
above, at the same points.

=============================================================  ============  ============
Figure                                                         ss -40 °C     ss 125 °C
=============================================================  ============  ============
ISF rms (isf_rms_ps_per_fc)                                    0.80 ps/fC    0.90 ps/fC
ISF DC value (isf_dc_ps_per_fc)                                -0.14 ps/fC   -0.14 ps/fC
Linearity error, share of a typical shift (isf_linearity_pct)  8.5 %         8.6 %
Free-running ring at 1 MHz (ring_free_dbc_1mhz)                -90.6 dBc/Hz  -88.7 dBc/Hz
Regulator output at 10 MHz (ldo_nv_rthz_10mhz)                 1.64 nV/√Hz   2.79 nV/√Hz
Bank sensitivity (kbank_mhz_per_mv)                            -3.57 MHz/mV  -1.53 MHz/mV
Ring gain at VREG, from the model                              22.7 MHz/mV   13.9 MHz/mV
Jitter per 1 nV/√Hz on the bank supply (supply_ps_per_nv)      0.089 ps      0.040 ps
=============================================================  ============  ============

The bank moves the ring by 11 to 16 % as much per volt as VREG does. Noise on the supply of
the bit drivers adds 0.04 to 0.09 ps rms for every nV/√Hz, so a supply noise above about
10 nV/√Hz in the loop band would make the bank a leading source, and the bank would then
have to be driven from a regulated level.

The plot shows the output phase noise by source at ss 125 °C, N = 14, from the same run.

.. image:: phase_noise_ss.png

4 Limits of the estimate
========================

The following are not in the estimate:

* the gate current noise of the ring devices, the noise of the bank devices' channels and of
  the stage-1 enable footer,
* the noise of the chip supply and of the reference source, which are outside the IP,
* a measured pump overlap time (the model's 30 ps reset delay is used).

The pooled ISF leaves a fit residual of 7 to 10 % of its rms, because the three nodes'
ISFs are not quite equal. The free-running ring at 3.5 GHz gives a figure of merit near
166 dB (0.23 mW at 125 °C), which is at the thermal limit usually quoted for inverter rings,
so the ring's share is more likely to be low than high.
