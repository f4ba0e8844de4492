.. ==========================================================================================
.. datasheet.rst  ammratioring datasheet
.. ==========================================================================================

======================
ammratioring datasheet
======================

1 Design
========

ammratioring is the sampling-clock PLL of an 8-bit time-interleaved converter on the ASAP7
predictive FinFET PDK. It is an integer-N charge-pump loop that multiplies a 250 MHz
reference by an even N from 14 to 24, so the output runs from 3.5 to 6.0 GHz in 500 MHz
steps. The oscillator is a three-stage inverter ring on a regulated supply (VREG) that
follows the loop filter voltage (VCTRL), with a 5-bit switched MOS-capacitor bank on every
stage that sets the band.

The band is preset before the loop closes, and no reference is needed for it. Two
free-running sensor rings of different device kinds, a plain control ring and a stacked
reference ring, are counted against each other. The ratio R = 64/Nr predicts the
control-ring period Dc, and Dc selects the band code for the N in use. The control logic
pll_ctrl then releases the loop in a fast-lock gear, corrects the band from the window
comparators if VCTRL settles outside its window and reports lock.

The block diagram is shown below.

::

   REF --> PFD --UP/DN--> CP --> LPF --VCTRL--> LDO --VREG--> VCO (ring, bank) --> LSH --+--> BUF --> CKOUT
            ^                     ^    |                       ^ BAND[4:0]               |
            |                PRE  |    +--> WIN --> WLO, WHI                             |
            +------ FB <---- PDIV 7..12 <---- DIV2 <-------------------------------------+

   sensor:  LDO at VPRESET --> sring_ctl (plain)   --> LSH --> SDIV8 --> SCKC --+
                           --> sring_ref (stacked) --> LSH --> SDIV8 --> SCKR --+--> pll_ctrl

Every block is one hand-written SPICE subcircuit in ``netlist/``, and ``netlist/pll_top.sp``
joins them into the core (pll_core), the sensor (pll_sensor) and the whole IP (pll_top).
The sensor has its own regulator, which holds VDDR at VPRESET. The cells of the core and
the sensor rings are listed in the following table.

=========  ==================================================================================
Cell       Function
=========  ==================================================================================
bias       Reference current from a resistor of the filter's kind, mirrors for every block
pfd        TSPC tri-state phase-frequency detector with reset delay
cp         Charge pump whose current rises with temperature, four times in the gear
lpf        Second-order passive filter (R 600 Ω, C1 400 pF, C2 10 pF), R/4 in the gear, preset buffer
ldo        PMOS-pass regulator with a PMOS-driven gate, VREG follows VCTRL
sldo       Sensor regulator, PMOS pass gate driven by its amplifier, VDDR follows VPRESET
vco        Three-stage slvt ring, 5-bit PMOS capacitor bank with its gate on each stage node
lsh        Level restorer from the VREG or VDDR swing to VDD
buf        Inverter chain into the converter's sampling switches
div2       TSPC divide-by-2
pdiv       Programmable divide-by-7 to 12
win        Ladder for VLO, VPRESET and VHI, and two clocked window comparators
sring_ctl  Sensor control ring, 33 stages, a 1/48 replica of the VCO stage at code 15
sring_ref  Sensor reference ring, 3 stages of two-high lvt and slvt stacks
sdiv8      TSPC divide-by-8 after each sensor ring
=========  ==================================================================================

2 Pins
======

The pins of pll_top are given in the table below. Inputs other than REF come from pll_ctrl,
and the outputs other than CKOUT go to it. Logic levels are VDD and VSS.

============  =====  ==============================================================================
Pin           Dir    Function
============  =====  ==============================================================================
VDD           in     Supply, 0.70 V nominal
VSS           in     Ground
REF           in     250 MHz reference
EN            in     Bias and VCO regulator enabled
VCOEN         in     VCO ring enabled, low while the sensor counts
B0 to B4      in     Band code (BAND), B0 is the least significant bit, a higher code is slower
S0 to S3      in     Divide ratio of pdiv (DIVSEL = N/2), S0 is the least significant bit
PRE           in     Preset buffer drives C1 and C2 to VPRESET
GEAR          in     Fast-lock gear, pump current times 4 and R quartered
CPEN          in     Charge pump and PFD enabled
DIVRSTB       in     Dividers released
SEN           in     Sensor rings and sensor regulator enabled
SRSTB         in     Sensor dividers released
WCK           in     Window comparator clock, REF/8 while released, low in LOCKED
CKOUT         out    Sampling clock, 3.5 to 6.0 GHz
FB            out    Divider output to the PFD and pll_ctrl
SCKC          out    Control sensor ring after its divide-by-8
SCKR          out    Reference sensor ring after its divide-by-8
WLO           out    VCTRL below VLO at the last WCK rising edge
WHI           out    VCTRL above VHI at the last WCK rising edge
============  =====  ==============================================================================

3 Registers
===========

pll_ctrl holds the registers in the REF domain. Writes take effect on REF rising with WE,
and reads are combinational. The register map is summarised in the table below, and the
bit fields, state codes and error causes are given in the pll_ctrl control logic document,
section 4.

=====  =======  ======  ===================================================================
Addr   Name     Access  Contents
=====  =======  ======  ===================================================================
0      STATUS   RO      State, LOCK, LOL, ERR, calibration valid, band step taken, cause
1      COMMAND  WO      Re-acquire and recalibrate, both self-clearing
2      BAND     RW      Band code in use, override code and override enable
3      NDIV     RW      N, even 14 to 24, reset value 24
4      NR       RO      Last Nr taken by the REF domain
5      DC       RO      Last Dc in ps taken by the REF domain
6      C0       RW      Mapper coefficient c0, signed, ps with 8 fraction bits
7      C1       RW      Mapper coefficient c1, signed, ps with 8 fraction bits
8      C2       RW      Mapper coefficient c2, signed, ps with 8 fraction bits
=====  =======  ======  ===================================================================

4 Operating conditions
======================

The IP is specified from 0.665 to 0.735 V and from -40 to 125 °C on the ASAP7 BSIM-CMG
models. The conditions that the design and its benches assume are listed in the table
below.

=============================  =================================================================
Condition                      Value
=============================  =================================================================
Reference                      250 MHz. Benches drive it through 50 Ω and a kit inverter pair
Divide ratio N                 14, 16, 18, 20, 22, 24
Output                         3.5 to 6.0 GHz (N × 250 MHz)
Output load                    Eight nmos_lvt sampling switches of 16 fins and a 20 fF wire
VCTRL window                   VLO 0.39, VPRESET 0.45, VHI 0.51 V at 0.70 V, ratiometric to VDD
Sensor count window            64 SCKC periods, Nr range 200 to 400
Wire load                      0.15 fF (cwire) on every net inside the IP
Junction areas                 Every transistor, by the rule below
Resistor and capacitor spread  ±20 % (rspread and cspread)
Mismatch                       15 mV sigma threshold offset on every device (delvtrand)
=============================  =================================================================

Every source and drain is a diffusion nfin fin pitches wide and half a contacted gate pitch
long, 27 nm by 54 nm / 2 on ASAP7 ("ASAP7: A 7-nm FinFET Predictive Process Design Kit",
section on front-end design rules), so its area is nfin × 27 nm × 27 nm and its perimeter
2 × (nfin × 27 nm + 27 nm). The model cards set no junction parameters and BSIM-CMG's
defaults apply (CJS 5e-4 F/m², CJSWS 5e-10 F/m), which gives about 27 aF a fin and terminal.
Two devices of a stack that share a diffusion count it once. The rule is defined once, in
netlist/junction.sp, and every deck includes it.

The sign-off corners are given in the next table. Each corner runs at its own supply and
spread. The rows of the ring, preset and model benches are judged at -40, 27 and 125 °C at
every corner, the loop rows at the corner's own temperature, and the random jitter at ss at
-40 and 125 °C.

======  =======  =======  ===========  ===================
Corner  Process  VDD      Temperature  rspread and cspread
======  =======  =======  ===========  ===================
tt      tt       0.70 V   27 °C        1.0
ss      ss       0.665 V  125 °C       1.2
ff      ff       0.735 V  -40 °C       0.8
======  =======  =======  ===========  ===================

The slow corner is hot because this kit is slower hot at 0.7 V. The mapper is fitted at
tt, ss and ff at 27 °C, so those three points are met by construction of the fit, and every
other point is a check of it.

5 Operation
===========

From reset, PRE holds the filter at VPRESET and the sensor regulator holds both sensor rings
at the same voltage. The logic counts Nr periods of SCKR (the reference ring after its
divide-by-8) over 64 periods of SCKC, checks Nr against its fitted range and evaluates
Dc = c0 + c1 R + c2 R^2 in fixed point. Dc and N select the band code from a generated
table. The band is applied with the pump off and the dividers held, and the preset settles
for a counted time.

Sixteen REF edges after the preset has settled, the dividers, the PFD and the pump are
released on one REF edge, PRE opens and the pump runs in its gear for 250 REF cycles
(1 µs). At REF cycle 62 the window comparators are read, and then at every window-clock
sample for 160 REF cycles after VCTRL is first found inside. While VCTRL stays beyond VLO or
VHI the band steps toward the centre of the window by 1, 2 and then 4 codes, 15 REF cycles
apart, as given in the pll_ctrl control logic document, section 2.2. LOCK is asserted from edge counts of FB against REF, so it is a
frequency lock. The phase error is judged by the loop bench and the sampled model.

The window comparators are clocked only while the band search can read them. WCK stops low
when LOCK is asserted, because each comparator edge draws 2.2 to 3.4 fC from VCTRL (win bench, schematic, development runs at the nine points) and would
modulate the output at REF/8. In lock the loop is watched by the lock detector and the
missing-reference counter. The window budget keeps 15 mV of VCTRL for temperature drift in
lock. A larger drift is not flagged while the loop still holds its phase. Once VCTRL runs
out of range the loop slips, clears LOCK, sets LOL and restarts from calibration.

A missing reference, an Nr outside its range, a stopped sensor clock and a calibration
time-out are handled by the logic as given in the pll_ctrl control logic document,
section 2.4.

6 Results
=========

The results are produced by ``signoff run`` and copied into the tables below by
``python3 doc/datasheet.py`` (``make datasheet``), which keeps the run's values, its label
and the preset split in ``doc/results/``. The tables of this section and of section 7.2
are generated and are not edited by hand.

The Source column says how each figure was made. A schematic figure comes from the
transistor netlists of this repository in ngspice, with junction areas by the rule of
section 4 and with the estimated wire load. A model figure comes from the sampled loop model with block parameters
that the same run measured on the schematic decks at that point. The loop rows are judged
by the two runs that the specification allows: a settling run with a behavioural ring and
dividers fitted at the corner, and a locked run with the whole core on transistors, over
which the TIE, spur and power are taken. The held phase error is the larger of the two
runs' figures. Both runs are noiseless, so the TIE is deterministic jitter only. Random jitter is an estimate from the ring's impulse
sensitivity and the .noise of every source, combined through the sampled model, and is
described in the random jitter estimate document. No figure in this datasheet comes from
an extracted layout, because no analog block is drawn.

.. results-begin

Every figure in this section was printed in one run, the CI rehearsal of commit 9ce42af
(.ci/run on a fresh clone, 8 cores), schematic with junction areas. The Run column names the
bench of that run which printed it. The first table gives each row's worst figure and the
number of its points that meet the limit.

================  ====================  ============  =========  ===============  ==============================
Row               Limit                 Worst         At         Points met       Run
================  ====================  ============  =========  ===============  ==============================
range_low         at most 3.5 GHz       3.26 GHz      ff -40 °C  9 of 9           ring
range_high        at least 6 GHz        6.46 GHz      ss 125 °C  9 of 9           ring
band_overlap      at least 20 %         85.3 %        ff 125 °C  9 of 9           ring
preset_band       at most 1 code        3 codes       ss -40 °C  5 of 9           preset
lock_time         at most 1200 ns       684 ns        ss -40 °C  9 of 9           model
bw_low            at least 6 MHz        7.06 MHz      ss 125 °C  9 of 9           model
bw_high           at most 15 MHz        12.9 MHz      tt -40 °C  9 of 9           model
peaking           at most 1.5 dB        1.10 dB       ff -40 °C  9 of 9           model
ref_spur          at most -30 dBc       -59.1 dBc     tt 27 °C   3 of 3           loop, locked run
det_jitter        at most 5 ps          2.05 ps       tt 27 °C   3 of 3           loop, locked run
random_jitter     at most 4 ps          2.12 ps       ss 125 °C  2 of 2           noise
power             at most 20 mW         1.65 mW       tt 27 °C   1 of 1           loop, locked run
lock_tt           at most 10 ps         2.78 ps       tt 27 °C   1 of 1           loop, settling and locked runs
lock_corners      at most 10 ps         4.34 ps       ss 125 °C  3 of 3           loop, settling and locked runs
model_agreement   at most 20 %          10.2 %        ss 125 °C  3 of 3           loop, locked run
logic_bench       at most 0 checks      0 checks      tt 27 °C   1 of 1           rtl
logic_reset       at most 0 outputs     0 outputs     tt 27 °C   1 of 1           rtl
logic_route       at most 0 violations  0 violations  tt 27 °C   1 of 1           flow
logic_setup       at least 0 ps         132 ps        tt 27 °C   1 of 1           flow
logic_hold        at least 0 ps         19.4 ps       tt 27 °C   1 of 1           flow
ref_spur_stretch  at most -35 dBc       -59.1 dBc     tt 27 °C   3 of 3, stretch  loop, locked run
wck_sideband      at most -30 dBc       -41.9 dBc     tt 27 °C   3 of 3           loop, locked run
preset_band_tt    at most 1 code        1 code        tt 27 °C   1 of 1           preset
bw_high_tt        at most 15 MHz        11.4 MHz      tt 27 °C   1 of 1           model
================  ====================  ============  =========  ===============  ==============================

The table below gives every row at every point that it names. A point that the run did not
report is shown as not in the run.

================  =========  ============  ====================  =============  ==================================================  ==============================
Row               Point      Figure        Limit                 Verdict        Source                                              Run
================  =========  ============  ====================  =============  ==================================================  ==============================
range_low         tt -40 °C  2.97 GHz      at most 3.5 GHz       met            schematic                                           ring
range_low         tt 27 °C   2.80 GHz      at most 3.5 GHz       met            schematic                                           ring
range_low         tt 125 °C  2.76 GHz      at most 3.5 GHz       met            schematic                                           ring
range_low         ss -40 °C  2.56 GHz      at most 3.5 GHz       met            schematic                                           ring
range_low         ss 27 °C   2.44 GHz      at most 3.5 GHz       met            schematic                                           ring
range_low         ss 125 °C  2.46 GHz      at most 3.5 GHz       met            schematic                                           ring
range_low         ff -40 °C  3.26 GHz      at most 3.5 GHz       met            schematic                                           ring
range_low         ff 27 °C   3.04 GHz      at most 3.5 GHz       met            schematic                                           ring
range_low         ff 125 °C  2.94 GHz      at most 3.5 GHz       met            schematic                                           ring
range_high        tt -40 °C  9.04 GHz      at least 6 GHz        met            schematic                                           ring
range_high        tt 27 °C   8.31 GHz      at least 6 GHz        met            schematic                                           ring
range_high        tt 125 °C  7.81 GHz      at least 6 GHz        met            schematic                                           ring
range_high        ss -40 °C  7.14 GHz      at least 6 GHz        met            schematic                                           ring
range_high        ss 27 °C   6.68 GHz      at least 6 GHz        met            schematic                                           ring
range_high        ss 125 °C  6.46 GHz      at least 6 GHz        met            schematic                                           ring
range_high        ff -40 °C  10.9 GHz      at least 6 GHz        met            schematic                                           ring
range_high        ff 27 °C   9.92 GHz      at least 6 GHz        met            schematic                                           ring
range_high        ff 125 °C  9.11 GHz      at least 6 GHz        met            schematic                                           ring
band_overlap      tt -40 °C  89.9 %        at least 20 %         met            schematic                                           ring
band_overlap      tt 27 °C   88.4 %        at least 20 %         met            schematic                                           ring
band_overlap      tt 125 °C  85.8 %        at least 20 %         met            schematic                                           ring
band_overlap      ss -40 °C  91.8 %        at least 20 %         met            schematic                                           ring
band_overlap      ss 27 °C   90.2 %        at least 20 %         met            schematic                                           ring
band_overlap      ss 125 °C  87.7 %        at least 20 %         met            schematic                                           ring
band_overlap      ff -40 °C  91.1 %        at least 20 %         met            schematic                                           ring
band_overlap      ff 27 °C   87.8 %        at least 20 %         met            schematic                                           ring
band_overlap      ff 125 °C  85.3 %        at least 20 %         met            schematic                                           ring
preset_band       tt -40 °C  2 codes       at most 1 code        unmet          schematic                                           preset
preset_band       tt 27 °C   1 code        at most 1 code        met            schematic                                           preset
preset_band       tt 125 °C  1 code        at most 1 code        met            schematic                                           preset
preset_band       ss -40 °C  3 codes       at most 1 code        unmet          schematic                                           preset
preset_band       ss 27 °C   1 code        at most 1 code        met            schematic                                           preset
preset_band       ss 125 °C  2 codes       at most 1 code        unmet          schematic                                           preset
preset_band       ff -40 °C  2 codes       at most 1 code        unmet          schematic                                           preset
preset_band       ff 27 °C   0 codes       at most 1 code        met            schematic                                           preset
preset_band       ff 125 °C  0 codes       at most 1 code        met            schematic                                           preset
lock_time         tt -40 °C  600 ns        at most 1200 ns       met            model                                               model
lock_time         tt 27 °C   612 ns        at most 1200 ns       met            model                                               model
lock_time         tt 125 °C  596 ns        at most 1200 ns       met            model                                               model
lock_time         ss -40 °C  684 ns        at most 1200 ns       met            model                                               model
lock_time         ss 27 °C   660 ns        at most 1200 ns       met            model                                               model
lock_time         ss 125 °C  600 ns        at most 1200 ns       met            model                                               model
lock_time         ff -40 °C  448 ns        at most 1200 ns       met            model                                               model
lock_time         ff 27 °C   564 ns        at most 1200 ns       met            model                                               model
lock_time         ff 125 °C  584 ns        at most 1200 ns       met            model                                               model
bw_low            tt -40 °C  8.42 MHz      at least 6 MHz        met            model                                               model
bw_low            tt 27 °C   8.31 MHz      at least 6 MHz        met            model                                               model
bw_low            tt 125 °C  7.68 MHz      at least 6 MHz        met            model                                               model
bw_low            ss -40 °C  8.04 MHz      at least 6 MHz        met            model                                               model
bw_low            ss 27 °C   8.42 MHz      at least 6 MHz        met            model                                               model
bw_low            ss 125 °C  7.06 MHz      at least 6 MHz        met            model                                               model
bw_low            ff -40 °C  7.62 MHz      at least 6 MHz        met            model                                               model
bw_low            ff 27 °C   8.06 MHz      at least 6 MHz        met            model                                               model
bw_low            ff 125 °C  7.86 MHz      at least 6 MHz        met            model                                               model
bw_high           tt -40 °C  12.9 MHz      at most 15 MHz        met            model                                               model
bw_high           tt 27 °C   11.4 MHz      at most 15 MHz        met            model                                               model
bw_high           tt 125 °C  10.3 MHz      at most 15 MHz        met            model                                               model
bw_high           ss -40 °C  11.4 MHz      at most 15 MHz        met            model                                               model
bw_high           ss 27 °C   12.0 MHz      at most 15 MHz        met            model                                               model
bw_high           ss 125 °C  11.2 MHz      at most 15 MHz        met            model                                               model
bw_high           ff -40 °C  12.5 MHz      at most 15 MHz        met            model                                               model
bw_high           ff 27 °C   11.2 MHz      at most 15 MHz        met            model                                               model
bw_high           ff 125 °C  10.6 MHz      at most 15 MHz        met            model                                               model
peaking           tt -40 °C  0.743 dB      at most 1.5 dB        met            model                                               model
peaking           tt 27 °C   0.753 dB      at most 1.5 dB        met            model                                               model
peaking           tt 125 °C  0.804 dB      at most 1.5 dB        met            model                                               model
peaking           ss -40 °C  0.602 dB      at most 1.5 dB        met            model                                               model
peaking           ss 27 °C   0.589 dB      at most 1.5 dB        met            model                                               model
peaking           ss 125 °C  0.673 dB      at most 1.5 dB        met            model                                               model
peaking           ff -40 °C  1.10 dB       at most 1.5 dB        met            model                                               model
peaking           ff 27 °C   1.06 dB       at most 1.5 dB        met            model                                               model
peaking           ff 125 °C  1.08 dB       at most 1.5 dB        met            model                                               model
ref_spur          tt 27 °C   -59.1 dBc     at most -30 dBc       met            schematic, noiseless                                loop, locked run
ref_spur          ss 125 °C  -64.4 dBc     at most -30 dBc       met            schematic, noiseless                                loop, locked run
ref_spur          ff -40 °C  -62.9 dBc     at most -30 dBc       met            schematic, noiseless                                loop, locked run
det_jitter        tt 27 °C   2.05 ps       at most 5 ps          met            schematic, noiseless                                loop, locked run
det_jitter        ss 125 °C  1.26 ps       at most 5 ps          met            schematic, noiseless                                loop, locked run
det_jitter        ff -40 °C  1.45 ps       at most 5 ps          met            schematic, noiseless                                loop, locked run
random_jitter     ss -40 °C  2.06 ps       at most 4 ps          met            estimate from schematic device noise and the model  noise
random_jitter     ss 125 °C  2.12 ps       at most 4 ps          met            estimate from schematic device noise and the model  noise
power             tt 27 °C   1.65 mW       at most 20 mW         met            schematic                                           loop, locked run
lock_tt           tt 27 °C   2.78 ps       at most 10 ps         met            schematic                                           loop, settling and locked runs
lock_corners      tt 27 °C   2.78 ps       at most 10 ps         met            schematic                                           loop, settling and locked runs
lock_corners      ss 125 °C  4.34 ps       at most 10 ps         met            schematic                                           loop, settling and locked runs
lock_corners      ff -40 °C  1.93 ps       at most 10 ps         met            schematic                                           loop, settling and locked runs
model_agreement   tt 27 °C   8.21 %        at most 20 %          met            schematic and model                                 loop, locked run
model_agreement   ss 125 °C  10.2 %        at most 20 %          met            schematic and model                                 loop, locked run
model_agreement   ff -40 °C  2.75 %        at most 20 %          met            schematic and model                                 loop, locked run
logic_bench       tt 27 °C   0 checks      at most 0 checks      met            RTL and model                                       rtl
logic_reset       tt 27 °C   0 outputs     at most 0 outputs     met            RTL                                                 rtl
logic_route       tt 27 °C   0 violations  at most 0 violations  met            routed layout                                       flow
logic_setup       tt 27 °C   132 ps        at least 0 ps         met            routed layout                                       flow
logic_hold        tt 27 °C   19.4 ps       at least 0 ps         met            routed layout                                       flow
ref_spur_stretch  tt 27 °C   -59.1 dBc     at most -35 dBc       met (stretch)  schematic, noiseless                                loop, locked run
ref_spur_stretch  ss 125 °C  -64.4 dBc     at most -35 dBc       met (stretch)  schematic, noiseless                                loop, locked run
ref_spur_stretch  ff -40 °C  -62.9 dBc     at most -35 dBc       met (stretch)  schematic, noiseless                                loop, locked run
wck_sideband      tt 27 °C   -41.9 dBc     at most -30 dBc       met            schematic, noiseless                                loop, locked run
wck_sideband      ss 125 °C  -43.7 dBc     at most -30 dBc       met            schematic, noiseless                                loop, locked run
wck_sideband      ff -40 °C  -45.1 dBc     at most -30 dBc       met            schematic, noiseless                                loop, locked run
preset_band_tt    tt 27 °C   1 code        at most 1 code        met            schematic                                           preset
bw_high_tt        tt 27 °C   11.4 MHz      at most 15 MHz        met            model                                               model
================  =========  ============  ====================  =============  ==================================================  ==============================

The rows that are unmet or missing at some point are listed below, each with the first
clause of its entry on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Row
     - Points
     - Pending entry
   * - preset_band
     - unmet at tt -40 °C, ss -40 °C, ss 125 °C, ff -40 °C
     - the preset misses by 2 to 3 codes at four of nine points with junction areas: tt -40 C 2, ss -40 C 3, ss 125 C 2, ff -40 C 2 (worst of nominal and seed 1; met at tt 27, tt 125, ss 27, ff 27 and ff 125 C), preset bench, schematic, development runs of the junction design

.. results-end

7 Preset error
==============

7.1 Terms
---------

"An All-Digital Clock Generator Using Relative Delay Ratio Modeling", section 4, bounds
the output frequency error of a ratio-preset clock by the sum of the largest modelling,
quantisation and resolution errors (its equation 10), with the modelling error taken as
the relative gap between the predicted and the true control-cell period (its equation 11).
The same split is made here for the band preset at every point of the preset_band row.
Every term is computed from the preset and ring benches of one run, for the nominal
devices, by the datasheet generator. The terms are defined in the table below.

============  =============================================================================
Term          Definition
============  =============================================================================
Modelling     Mapper Dc from the counted Nr against the control-ring period simulated in
              the same sensor run, in percent of the simulated period (dc_error_pct).
              Equation 11 divides by the predicted Dc instead
1/Nr          One count of Nr, in percent of R
Quantisation  Change of the mapper's integer Dc for one count of Nr at the counted Nr, in
              percent of the predicted Dc
Resolution    Half the frequency step between the two codes whose VPRESET frequencies in
              the ring bench's tuning table bracket N × 250 MHz, in percent of the target,
              largest over N
Sum, RSS      Modelling, quantisation and resolution added, and their root sum of squares
Preset error  Ring frequency of the preset code at VPRESET against N × 250 MHz, from the
              preset bench (preset_error_nN_pct), largest magnitude over N
============  =============================================================================

The sum treats one percent of Dc as one percent of output frequency. Note that the printed
modelling term already holds the quantisation error of its own count, because the predicted
Dc comes from the counted Nr, so the sum counts that error twice at most.

The bound is checked against a measured split. For the preset code c of each N, the ring
bench's frequency over the target is the product of three factors, where f_fit(c, Dc) is
the mapper's code model (ln f of each code as a quadratic in ln Dc through the three fit
points):

* tracking, f_ring(c) / f_fit(c, Dc), the ring's own frequency against the code model at the
  simulated Dc;
* modelling, f_fit(c, Dc) / f_fit(c, Dc_predicted), the predicted Dc carried through the
  code model;
* resolution, f_fit(c, Dc_predicted) / (N × 250 MHz), the band step at the predicted Dc.

The tracking factor has no counterpart in section 4 of the reference, where the oscillator
is built from the same cells as the control ring. Here the VCO ring runs on VREG through its
own regulator and bank, while the control ring is a scaled copy on the sensor regulator, so
any difference in their temperature and supply behaviour appears as tracking. A sensor
supply (VDDR) away from VPRESET also appears there, because the control ring then runs at
another voltage than the VCO. At a point where the tracking factor is large, the sum of
section 4 is no longer a bound.

7.2 Results
-----------

The tables below are generated with the results of section 6. The per-N figures are kept
in ``doc/results/preset_split.csv``.

.. preset-split-begin

The split below was computed from the preset and ring benches of the CI rehearsal of commit
9ce42af (.ci/run on a fresh clone, 8 cores), schematic with junction areas, on the nominal
devices. Every term is in percent and taken as its largest over N.

=========  ===  ==========  =========  =====  ============  ==========  ====  ====  ============  =======
Point      Nr   Code error  Modelling  1/Nr   Quantisation  Resolution  Sum   RSS   Preset error  Bounded
=========  ===  ==========  =========  =====  ============  ==========  ====  ====  ============  =======
tt -40 °C  274  1           5.22       0.365  0.687         2.37        8.28  5.78  4.79          yes
tt 27 °C   270  0           0.0492     0.370  0.742         2.16        2.95  2.28  1.59          yes
tt 125 °C  263  1           0.827      0.380  0.875         2.20        3.90  2.50  3.59          yes
ss -40 °C  251  2           6.80       0.398  1.09          2.50        10.4  7.33  6.70          yes
ss 27 °C   251  0           0.0429     0.398  1.09          2.47        3.60  2.70  1.42          yes
ss 125 °C  246  2           3.11       0.407  1.17          2.44        6.72  4.12  6.25          yes
ff -40 °C  298  2           7.45       0.336  0.257         2.10        9.80  7.74  8.30          yes
ff 27 °C   292  0           0.0259     0.342  0.378         2.27        2.67  2.30  1.75          yes
ff 125 °C  282  0           2.32       0.355  0.521         2.30        5.14  3.31  1.60          yes
=========  ===  ==========  =========  =====  ============  ==========  ====  ====  ============  =======

The worst-case sum bounds the preset error at every point of the run.

The next table splits the preset error of the N with the largest error at each point into
its three measured factors. Their product gives the ring bench's error of the same code,
which differs from the preset bench's own figure by at most 0.0385 % in this run.

=========  ==  ============  ========  =========  ==========  =======  ============
Point      N   Code / ideal  Tracking  Modelling  Resolution  Product  Preset bench
=========  ==  ============  ========  =========  ==========  =======  ============
tt -40 °C  20  11 / 12       -0.697    +4.89      +0.615      +4.79    +4.79
tt 27 °C   20  10 / 10       +0.0287   -0.0477    +1.61       +1.59    +1.59
tt 125 °C  16  15 / 16       +1.54     +0.737     +1.27       +3.59    +3.59
ss -40 °C  24  2 / 3         -1.00     +7.63      +0.158      +6.72    +6.70
ss 27 °C   18  9 / 9         +0.0360   -0.0427    -1.42       -1.42    -1.42
ss 125 °C  14  14 / 16       +1.86     +2.99      +1.28       +6.24    +6.25
ff -40 °C  22  11 / 13       -0.584    +6.81      +1.95       +8.26    +8.30
ff 27 °C   20  13 / 13       +0.00795  -0.0227    +1.78       +1.76    +1.75
ff 125 °C  24  8 / 8         +1.36     -2.37      -0.597      -1.63    -1.60
=========  ==  ============  ========  =========  ==========  =======  ============

.. preset-split-end

8 Plots
=======

The plots are made by ``python3 doc/plots.py`` (``make plots``) from development runs of
the benches named in each title, not from the run of section 6.

.. figure:: tuning_tt.png

   Ring frequency of every band code against VCTRL at the ldo input, at VLO, VPRESET and VHI,
   tt 27 °C (ring bench, schematic, ``make ring CORNER=tt``). The shaded band is 3.5 to
   6.0 GHz.

.. figure:: lock_tt.png

   Lock from the preset code at N = 24, tt 27 °C (loop bench settling run, behavioural ring
   and dividers with the rest on the schematic, ``make loop CORNER=tt``). The lower trace is
   FB minus REF at every reference edge, and the dotted line marks the end of the gear.

.. figure:: phase_noise_ss.png

   Output phase noise by source at ss 125 °C, N = 14. This is an estimate from the
   schematic's impulse sensitivity and .noise through the sampled model
   (``python3 bench/noise.py --corner ss --temp 125``).

9 Related documents
===================

The documents below give the detail behind this datasheet.

The mismatch, crossing, static-offset, wire-load and chosen-band documents were made on the
design before junction areas were added, and their runs have not been made again on it.

=========================================================  ==================================
Document                                                   Contents
=========================================================  ==================================
pll_ctrl control logic                                     Ports, registers, sequence, counts
Relative delay ratio sensor and preset bench               Sensor bench, mapper, preset runs
Random jitter estimate                                     ISF, .noise sources, jitter figure
Mismatch offsets                                           Offsets over eight fixed seeds
ammratioring crossing runs                                 Blocks at the corner crossings
ammratioring static phase offset                           DC currents into VCTRL
ammratioring design review findings                        Review findings and their fixes
ammratioring design failures                               Failures met and their fixes
ammratioring chosen band and lock time                     Preset code and lock time by N
=========================================================  ==================================
