.. ==========================================================================================
.. logic.rst  control logic pll_ctrl
.. ==========================================================================================

=====================================
pll_ctrl control logic
=====================================

1 Design
========

pll_ctrl is the control logic of ammratioring. It brings the loop up from reset without a
reference, presets the band from the relative delay ratio sensor, releases the loop,
corrects the band from the window comparators and reports lock. It is synthesisable
SystemVerilog in ``rtl/``, one module a file, and runs in four clock domains: the two sensor
clocks SCKC and SCKR, the reference REF and the divider output FB.

The sensor side (SCKC and SCKR) calibrates over and over for as long as the REF side has not
taken a result, so the latest calibration and its band code are ready whenever REF arrives.
The REF side holds the registers, the sequencer, a second band look-up for N changes, the
band search and the lock detector. The FB side counts FB edges for the lock detector and
watches for a missing reference, which it must handle alone because the REF domain stops
with REF.

The sequencer counts, the default coefficients, the mapper widths, the fitted Nr range and
the band table are generated into ``rtl/pll_ctrl_params.svh`` by
``python3 -m model.rtl_tables`` from the plan and the mapper table. Every module includes
that file, so a compile needs ``-I rtl``. The two band search constants
(STEP_CHECK_REF_CYCLES and STEP_CODES_MAX) are localparams of ``band_step.sv``, and a test
holds them equal to the plan.

2 Operation
===========

2.1 Start-up
------------

EN and SEN rise with RSTN, without a clock, and SRSTB follows SEN. PRE is asserted, CPEN and
DIVRSTB are low. The SCKC domain leaves reset two SCKC cycles after SEN rises and then runs
these steps.

1. Enable wait of ENABLE_WAIT_SCKC periods, so that the regulators have settled.
2. Count. VCOEN is low while SCKR is counted over 64 SCKC periods.
3. Range check of Nr. A handshake of N and the coefficients in progress is waited out
   (section 5), then R = 64/Nr is found by a restoring divider and Dc by Horner's rule
   (section 7).
4. Band look-up of Dc in the table for the N held by the crossing (section 7).
5. The result (Nr, Dc, band code, N, error cause) is stored, and the count starts again
   unless REF holds the sensor.

The preset settling count (PRESET_SETTLE_SCKC) starts with the SCKC domain, which never
starts before PRE is asserted. The REF side waits in CALIBRATE until a result is valid, then
asserts a hold. The SCKC side acknowledges once the preset has settled, stopping any count
in progress, and the result is held until SEN falls. REF takes it, applies its band code and
moves to ACQUIRE. If the N of the result differs from the N in use, because N was written
after the calibration read it, REF first runs its own look-up in LOOKUP. With the band
override enabled the override code is used and no look-up runs on REF.

The look-up runs on SCKC because REF may be absent at power-up. A look-up that waited for
REF would be spent from the lock budget after REF arrives (ammratioring design review
findings, section 2, item S5).

2.2 Acquisition
---------------

After REF_EDGES_BEFORE_RELEASE REF edges in ACQUIRE, the next REF edge asserts DIVRSTB, CPEN
and GEAR together and deasserts PRE and SEN. GEAR stays high for GEAR_REF_CYCLES. WCK runs at
REF/8 from the same edge and rises 3, 11, 19 and so on REF cycles after it. WLO and WHI pass
through two-flop synchronisers, so each comparator sample is read three REF cycles after its
WCK edge (cycles 6, 14, 22 and so on).

The band search first reads the sample of cycle 27, at cycle 30 (CHECK_REF_CYCLES). With
VCTRL inside the window the sequencer moves to LOCK_WAIT, and every sample is still read until
the gear ends, because a preset far off can still be moving VCTRL toward an edge at cycle 30.
WHI moves BAND down (a faster band, since a higher code is slower) and WLO moves it up. The
first step is one code. While VCTRL stays beyond the same edge each further step doubles, up
to STEP_CODES_MAX codes, and a sample inside the window brings the size back to one. Every
step restarts the gear, returns the sequencer to CHECK and waits STEP_CHECK_REF_CYCLES before
the next first read. WCK restarts from the edge that applies the new code, so that read comes
from the WCK edge 11 cycles after it. The table below lists the steps of a search in which
every read finds VCTRL beyond the same edge.

=====  ===========  ==========  ================================
Step   Read at      Step size   Codes moved in total
=====  ===========  ==========  ================================
1      cycle 30     1           1
2      cycle 45     2           3
3      cycle 60     4           7
4      cycle 75     4           11
5      cycle 90     4           15
=====  ===========  ==========  ================================

A step is limited to four codes because the window spans 11 or more codes at every corner,
temperature and N of the model bench, so a step can't cross it. A step that would pass code 0
or 31 stops at that code. The search raises ERR with cause 5 when WLO and WHI are both high,
when a step would go against an earlier step, or when a step is needed at code 0 or 31.

The search stops reading on the edge where GEAR falls, and the lock detector is enabled on
the next edge, so LOCK never rises while GEAR is high or before a late step. Opening the gear
switch leaves its channel charge on C2 (+5 to +11 fC on the present filter), which moves
FB−REF by up to about 25 ps for some tens of ns. The lock windows are therefore counted only
after that kick. The gear is kept to 120 REF cycles (480 ns), so that LOCK still comes about
218 REF cycles (872 ns) after release without a step.

WCK stops low on the edge after the search stops reading and stays low until the next
release. Nothing reads the window in LOCK_WAIT after the gear or in LOCKED, and each
comparator edge draws 2.2 to 3.4 fC from VCTRL (win bench, schematic, development runs), which
would modulate the output at REF/8. The lock windows and LOCKED are watched by the lock
detector and the missing-reference counter alone. VCTRL may drift inside its window with
temperature by the 15 mV reserve of the window budget. A drift beyond it is not flagged while
the loop holds its phase, and once VCTRL runs out of range it shows as a slip that clears
LOCK and restarts from calibration.

2.3 Presets far off
-------------------

A preset that the sensor gets 6 to 9 codes wrong (at a supply end, at the doubled wire load
or with mismatch) either puts the locked VCTRL inside the window but near an edge, or beyond
it by a few codes. The band search reaches both kinds by reading early and reading on. The
first read comes at cycle 30, and every sample is then read to the end of the gear, so a
VCTRL still slewing toward an edge is stepped from while the gear runs. Each step restarts
the gear, so the phase settles about 130 REF cycles after the last step and LOCK follows 218
cycles after it, and an early first read keeps that step early. With the first read at cycle
62, a preset 9 codes off at 125 °C, N 24, stepped four times and locked in 1232 ns at tt and
1492 ns at ss in the sampled model. With the read at cycle 30 every preset 8 or 9 codes off
locks within 1012 ns at the nine points (table below). A preset that settles inside the
window is handled by the gear itself. Its 120 cycles are long enough for the integral path
to carry C1 to the far locked voltage, and below about 100 cycles the slow R-C1 tail returns
(at ss -40 °C, N 24, a preset 6 codes off then locks 500 ns later in the sampled model). The
model bench runs presets 6 codes off at both ends of N as lock_time cases at every point,
and prints presets 8 and 9 codes off.

The lock times of the model bench with this logic are given in the next table (sampled
model with block parameters from schematic decks, ``make model`` at each point, development
runs, gear-exit charge +11.2 fC). The row's cases are the ideal preset, one code off, the
band step and 6 codes off. The farther presets are 8 and 9 codes off at N 14 and 24.

=========  ==============  ======================
Point      lock_time (ns)  Farther presets (ns)
=========  ==============  ======================
tt -40 °C  800             800
tt 27 °C   800             796
tt 125 °C  792             1012
ss -40 °C  864             904
ss 27 °C   828             924
ss 125 °C  832             924
ff -40 °C  756             756
ff 27 °C   752             848
ff 125 °C  844             904
=========  ==============  ======================

At ss -40 °C, N 24, the ideal code is 4, and presets 6, 8 and 9 codes above it lock in 604,
844 and 904 ns at their slowest start phase.

Two other ways were weighed and not taken, since the window cell and its two comparators stay
as they are. A count of FB against REF with the loop open at the preset, before release,
would give the frequency error and so the size of a first step. It needs the dividers running
with the pump off for at least 32 REF cycles (one FB count is about 3 % and a code 2 to 5 %)
and a divider reset before the release. That adds at least 136 ns to every lock from a valid
REF and to the transistor settling run of the loop bench, and a step table by code to the
logic. A longer gear at the start costs lock time at its exit, because the exit charge moves
the phase beyond 10 ps. The search that was kept leaves a preset that settles inside the
window locked near the window's edge, with less than the 15 mV drift reserve on that part.
A drift past the edge then shows as a slip that restarts from calibration.

2.4 Lock detection
------------------

FB edges are counted in the FB domain and passed to REF as an 8-bit Gray code through a
two-flop synchroniser. The REF side keeps taking the count while the detector is disabled,
so the first window after the enable already counts. At the end of every
LOCK_WINDOW_REF-cycle window the REF side adds the FB count minus the REF count to a running
slip. The sampled count is uncertain by one cycle, so a slip within one cycle is taken as no
slip. LOCK is asserted after LOCK_WINDOWS windows in a row with the slip within one cycle,
which is LOCK_WINDOWS × LOCK_WINDOW_REF + 2 REF cycles after GEAR falls. A slip of two
cycles clears LOCK, sets LOL and restarts from calibration, because the temperature may have
moved since the last one. LOL stays set until the next release. Note that LOCK is a
frequency lock from edge counts. It does not say that the phase error is under 10 ps, which
the sampled model and the loop bench judge.

2.5 Special cases
-----------------

* Missing reference. Two FB counters are held clear by REF high and by REF low. If one of
  them reaches MISSING_REF_FB, a flag in the FB domain clears LOCK, sets LOL, forces CPEN and
  GEAR low and PRE and SEN high. The sensor then calibrates again, and VCOEN falls during its
  count, which stops FB. When REF returns, the REF side sees the flag, drives the same safe
  outputs, clears the flag and takes the latest calibration before acquiring again.
* Calibration errors. An Nr outside the fitted range, a saturated count, a stopped sensor
  clock or a calibration time-out raises ERR, holds PRE high and keeps CPEN and GEAR low.
  The sensor domains raise ERR themselves, so the error shows while REF is absent, and the
  STATUS cause field shows their cause until REF has taken it. The error stays until a
  recalibrate command. With both sensor clocks and REF stopped no clock runs, so ERR stays
  low, but the reset values still hold the preset and keep the pump off.
* N change. A valid write to NDIV after a calibration has been taken restarts from the REF
  look-up with the latest Dc, holds the preset for PRESET_SETTLE_REF cycles when the loop had
  been released, and acquires again. With the override enabled only the preset is held. The
  write also carries N to SCKC (section 5), so later calibrations look up the new N.
* Re-acquire command. The loop is released from the band code in use, with the preset taken
  as already held. A relock and a later retarget enter here, and so does a settling run that
  starts the logic from reset without calibrating. If the loop had been released, PRE is
  held for PRESET_SETTLE_REF cycles first.
* Recalibrate command. SEN is held low for at least SENSOR_OFF_REF cycles, which resets the
  sensor domains, and the sequence restarts from the enable wait.

3 Ports
=======

The ports are listed in the table below. All register port inputs are sampled on REF rising.

=========  =====  =====  ===============================================================
Port       Dir    Width  Function
=========  =====  =====  ===============================================================
RSTN       in     1      Asynchronous reset, active low, released through a synchroniser
                         in each domain
REF        in     1      250 MHz reference, may be absent at power-up and in an outage
FB         in     1      Divider output
SCKC       in     1      Control sensor ring after its divide-by-8
SCKR       in     1      Reference sensor ring after its divide-by-8
WLO        in     1      VCTRL below VLO at the last WCK rising edge
WHI        in     1      VCTRL above VHI at the last WCK rising edge
ADDR       in     4      Register address
WDATA      in     32     Register write data
WE         in     1      Register write enable
RDATA      out    32     Register read data for ADDR, combinational
EN         out    1      Bias and regulators enabled, high from reset release
SEN        out    1      Sensor rings and sensor regulator enabled
SRSTB      out    1      Sensor dividers released, equal to SEN
VCOEN      out    1      VCO ring enabled, low while the sensor counts
BAND       out    5      Band code in use
DIVSEL     out    4      N/2
PRE        out    1      Preset buffer drives the filter to VPRESET
GEAR       out    1      Fast-lock gear
CPEN       out    1      Charge pump and PFD enabled
DIVRSTB    out    1      Dividers released
WCK        out    1      Window comparator clock, REF/8 while released, low in LOCKED
LOCK       out    1      Lock detected
LOL        out    1      Loss of lock seen, until the next release
ERR        out    1      Calibration or band search failed
=========  =====  =====  ===============================================================

4 Registers
===========

The registers are in the REF domain. Writes take effect on REF rising with WE, and reads are
combinational. Addresses 9 to 15 read as zero. Note that the REF domain leaves reset on the
second REF rising edge after RSTN rises, so a write must come at the third edge or later.

=====  =======  ======  ==================================================================
Addr   Name     Access  Bits
=====  =======  ======  ==================================================================
0      STATUS   RO      [3:0] state, [4] LOCK, [5] LOL, [6] ERR, [7] calibration valid,
                        [8] band step taken, [11:9] error cause
1      COMMAND  WO      [0] re-acquire, [1] recalibrate, both self-clearing
2      BAND     RW      Read [4:0] code in use and [5] override enable. Write [4:0]
                        override code and [5] override enable
3      NDIV     RW      [4:0] N, even 14 to 24, reset 24. Other values are ignored
4      NR       RO      [9:0] last Nr taken by REF
5      DC       RO      [15:0] last Dc in ps taken by REF
6      C0       RW      [28:0] c0, signed, ps with 8 fraction bits
7      C1       RW      [28:0] c1, signed, ps with 8 fraction bits
8      C2       RW      [28:0] c2, signed, ps with 8 fraction bits
=====  =======  ======  ==================================================================

A write to BAND with the override enabled puts the override code in use at once, and every
later calibration or look-up result is replaced by it. A band step still moves the code in
use.

Writes to bits 31:29 of C0, C1 and C2 are ignored, and a read returns bit 28 in them, so a
coefficient reads back sign-extended. New coefficients and a new N reach the SCKC domain by
a handshake (section 5) and take effect from the next mapper pass that starts after it. A
pass in progress and its look-up end with the values that they started with. Values written
on consecutive REF edges travel in one handshake, because the acknowledge takes at least two
SCKC cycles to come back. A valid write to NDIV also acts on REF at once (section 2.5).

The state field takes the values in the following table.

=====  ==========  ===========================================================
Value  State       Meaning
=====  ==========  ===========================================================
0      RESTART     Sensor held off before a new calibration
1      CALIBRATE   Waiting for a sensor result (also the state after reset)
2      LOOKUP      REF look-up of the band code after an N change
3      SETTLE      Preset settling on REF after an N change
4      ACQUIRE     Counting REF edges before release
5      CHECK       Released, gear and window check
6      LOCK_WAIT   Released, lock detector running
7      LOCKED      LOCK asserted
8      FAILED      ERR asserted, preset held
=====  ==========  ===========================================================

The error causes are listed below with the domain that detects each.

=====  ===================  ==============================================================
Cause  Name                 Detected by
=====  ===================  ==============================================================
1      Nr out of range      SCKC, Nr outside the fitted range
2      Nr saturated         SCKR counter overrun at 1023
3      SCKC stopped         SCKR, no SCKC activity for SCKC_TIMEOUT_SCKR SCKR cycles
4      SCKR stopped         SCKC, no count acknowledge within SCKR_TIMEOUT_SCKC SCKC cycles
5      Band search failed   REF, at a window read
6      Calibration timeout  REF, no result within CALIBRATION_TIMEOUT_REF cycles
=====  ===================  ==============================================================

5 Clock domains and crossings
=============================

Each domain has its own reset synchroniser, as the table shows. RSTN asserts every reset
asynchronously.

==============  ==============  ============================================================
Domain          Clock           Reset released by
==============  ==============  ============================================================
REF             REF             RSTN, two REF edges
FB              FB              RSTN, two FB edges
SCKC            SCKC            SEN (RSTN and the sensor enable), two SCKC edges
SCKC handshake  SCKC            RSTN, two SCKC edges (N and coefficient acknowledge only)
SCKR            SCKR            SEN, two SCKR edges
==============  ==============  ============================================================

Every signal that crosses between domains is listed in the next table. No multi-bit value
crosses without a handshake that holds it, apart from the Gray-coded FB count.

==========================  ==================  ===============================================
Signal                      Direction           Crossing
==========================  ==================  ===============================================
Count run                   SCKC to SCKR        Two-flop synchroniser
Count active (acknowledge)  SCKR to SCKC        Two-flop synchroniser
Nr and overrun              SCKR to SCKC        Held while the count is stopped, read after
                                                the acknowledge falls
SCKC activity (toggle)      SCKC to SCKR        Two-flop synchroniser
Hold                        REF to SCKC         Two-flop synchroniser
Result valid, acknowledge   SCKC to REF         Two-flop synchronisers
Result bundle               SCKC to REF         Held from the acknowledge until SEN falls
SCKC stopped flag           SCKR to REF         Two-flop synchroniser
Configuration request       REF to SCKC         Two-flop synchroniser
Configuration acknowledge   SCKC to REF         Two-flop synchroniser
N, coefficients (92 bits)   REF to SCKC         Read from the REF bundle, which changes only
                                                while SCKC acknowledges
FB count                    FB to REF           8-bit Gray code, two-flop synchroniser
Missing REF flag            FB to REF           Two-flop synchroniser
Missing REF flag clear      REF to FB           Asynchronous clear of the flag
REF level                   REF to FB           Asynchronous clear of the missing-edge counters
WLO, WHI                    Comparators to REF  Two-flop synchronisers
==========================  ==================  ===============================================

N and the three coefficients cross as one bundle of 5 + 3 × 29 bits that is held in the
REF domain and resets to N_RESET and the default coefficients. The SCKC domain keeps no copy
of it and reads the REF-held value directly. A valid write to NDIV or a write to C0, C1 or
C2 raises a flag that starts a four-phase handshake, and REF loads the bundle from the
registers on the edge where it sees the acknowledge. SCKC acknowledges only while the
calibrator is neither starting nor running a mapper pass or its band look-up, and a pass
that is ready to start waits until the acknowledge has fallen, so SCKC never reads the
bundle while it changes. A write that comes with the acknowledge is carried by one more
handshake.

Note that the missing-REF counters and their flag have REF-driven asynchronous clears. Their
release can fall anywhere in an FB cycle and costs at most one count, so these paths are
false paths for timing, as are the paths through the output gating of ERR, PRE, CPEN, GEAR,
LOCK, LOL and SEN.

6 Counts and times
==================

The counts come from the plan. The times are taken from the mapper table (model). The SCKC
period is eight control-ring periods, 18.1 ns at the fastest SCKC of the fitted range
(Dc 2262 ps at Nr 319) and 54.4 ns at the slowest (Dc 6796 ps at Nr 200). REF counts are
at 4 ns.

==========================  =====  ======  ==========================================
Count                       Value  Clock   Time
==========================  =====  ======  ==========================================
ENABLE_WAIT_SCKC            128    SCKC    2.32 to 6.96 µs
Count window (SENSOR_NC)    64     SCKC    1.16 to 3.48 µs
PRESET_SETTLE_SCKC          256    SCKC    4.63 to 13.92 µs
PRESET_SETTLE_REF           1159   REF     4.64 µs, PRESET_SETTLE_SCKC at the fastest
                                           SCKC of the range
REF_EDGES_BEFORE_RELEASE    16     REF     64 ns
GEAR_REF_CYCLES             120    REF     480 ns
CHECK_REF_CYCLES            30     REF     120 ns
STEP_CHECK_REF_CYCLES       15     REF     60 ns
STEP_CODES_MAX              4      code    Largest band step
LOCK_WINDOW_REF             32     REF     128 ns
LOCK_WINDOWS                3      window  LOCK 3 windows and 2 cycles (392 ns) after
                                           GEAR falls
MISSING_REF_FB              4      FB      16 ns at 250 MHz
SENSOR_OFF_REF              8      REF     32 ns
CALIBRATION_TIMEOUT_REF     9134   REF     36.5 µs, 1.5 times the enable wait, count
                                           window and 256 cycles at the slowest SCKC
SCKR_TIMEOUT_SCKC           16     SCKC    0.29 to 0.87 µs
SCKC_TIMEOUT_SCKR           256    SCKR    41 SCKC periods at Nr 400
==========================  =====  ======  ==========================================

These values follow the plan and the mapper table, and ``python3 -m model.rtl_tables``
must be run again after either changes.

7 Mapper arithmetic and band look-up
====================================

The mapper evaluates exactly the integer arithmetic of the model's ``dc_ps()``, with the
fixed point of the mapper table (16 fraction bits in the ratio, 8 in the coefficients). Its
registers are listed in the following table.

==========  =====  ===========================================================
Register    Bits   Content
==========  =====  ===========================================================
ratio       15     ``(64 << 16) / Nr``, truncated
remainder   10     Divider remainder
product     30     Partial product, signed
total       30     Horner total, signed
==========  =====  ===========================================================

The ratio comes from a 15-step restoring divider, one quotient bit a SCKC cycle, whose
remainder starts from the dividend bits above the ratio width. The calibrator maps no Nr
outside the fitted range, and every Nr of 129 or more gives a ratio below one half, which
15 bits hold.

Dc is then found by two Horner steps ``total = c + ((total * ratio) >>> 16)``, starting
from c2 and adding c1 and then c0. Each multiply is a 16-cycle shift and add that starts
from the low ratio bit and halves the partial product every cycle. The bits shifted out are
dropped, and the result is still the floor of the full product over 2^16. One 30-bit adder
does the shift and add and then the coefficient add of each step. Because the ratio is below
one half, one bit over the 29-bit coefficients holds every total for any values the
registers take. Dc is ``(total + 128) >>> 8``, limited to 0 to 65535, and is decoded from
the total, which holds from the end of a pass until the next start. The calibrator stores
it with the result, so the mapper has no Dc register. The datapath registers have no reset,
because every pass loads them before it reads them. A pass takes about 50 SCKC cycles, and
a calibration spends at least one more cycle in READY before it.

The fitted c0, c1 and c2 take 23, 26 and 28 bits with their sign, so the 29-bit registers
keep one bit spare, which ``python3 -m model.rtl_tables`` requires of every table. In the
model, over Nr 150 to 400 at every N, 7 coefficient fraction bits still give the band codes
of the table's fixed point, 6 change one code and 15 ratio fraction bits change two. The
table's 8 and 16 fraction bits are kept.

The band code is the code after the last threshold that Dc reaches in the table for N. It
is found by a walk through that table, one threshold a cycle, and is decoded from N and the
walk's index, so it holds from the end of the walk until the next start. The module
(``band_lookup.sv``) takes copies of N and Dc at the start by default (HOLD_INPUTS = 1), and
reads them directly with HOLD_INPUTS = 0. Its two instances are listed in the following
table.

=========  ===========  ===========================  ===================================
Domain     HOLD_INPUTS  Started by                   Runs
=========  ===========  ===========================  ===================================
SCKC       0            Mapper done, in MAP          In every calibration that maps Nr
REF        1            Sequencer, in LOOKUP         When N was written after the
                                                     calibration, with the override off
=========  ===========  ===========================  ===================================

The SCKC look-up reads the mapper's Dc, which holds from the end of a pass, and the N of
the crossing's bundle, which can't change until the calibrator accepts a handshake after
MAP. MAP ends on the look-up's done, and STORE registers the code and N with the result.
The walk adds up to 28 SCKC cycles to a calibration.

With the override off, REF runs its own look-up on the Dc that it has taken when the N of a
captured result differs from the N in use, or on a valid write to NDIV after a calibration
has been taken. It then spends up to 28 REF cycles (112 ns) before ACQUIRE or SETTLE.

8 Verification
==============

The checks below are development runs on the committed RTL of this description, with the
band look-up on SCKC, using Icarus Verilog 13, cocotb 2.1 and Yosys 0.69. They have not yet
been repeated in CI, and none of them involves a transistor corner.

=============================================  ==========================================
Check                                          Result
=============================================  ==========================================
Mapper testbench (``tb/mapper/run.py``), the   4 of 4 tests pass. Equal to the model at
mapper followed by the band look-up. Dc and    every Nr of 150 to 400 and every N (1506
band code at every Nr of 150 to 400 and        points) and in every other case
every N, Dc with written coefficients across
the range and at Nr 129 and 1023, and Dc
with the widest coefficients of either sign
Logic bench (``bench/rtl.py``), reset test     No unknown output (reset_x_outputs 0),
and closed-loop cases around the sampled       27 of 27 cases pass (failures 0),
model                                          34.0 s of CPU
``iverilog -g2012 -Wall -I rtl rtl/*.sv``      No warnings
Synthesis of pll_ctrl (``read_slang``,         4492 cells, 644 flip-flops, no warnings
``synth``)                                     from read_slang
=============================================  ==========================================

Every case of the logic bench that reaches lock fails on any WCK edge while LOCK is high,
on a LOCK that rises while GEAR is high, and on a LOCK that comes sooner than the lock
windows after GEAR falls, and none saw one. The case lock_after_gear starts from a preset
that the model steps, so that the gear runs twice, and also fails when LOCK comes more than
four REF cycles after those windows. The case start_n24 holds LOCK within one REF cycle of
LOCK_NS of the plan (872 ns after release). The case coefficient_write moves C0 by 4 ps through the crossing while the
sensor runs, writes C2 with bits 31:29 set, and checks the read-back values, the Dc that REF
takes and the lock. The case n_change writes NDIV in lock and checks that the loop acquires
again at the new N without a calibration.

Of the 644 flip-flops of the synthesis run, the crossing of N and the coefficients
(``config_cross.sv``) holds 95, the calibrator 73 besides its mapper and look-up, the SCKC
look-up 7 and the REF look-up 28.

The times from REF to release in the same logic bench run are listed in the next table.
They include no band look-up, because REF takes the code with the calibration.

==========  ===================  =================  ==================
Case        Measured from        To release (ns)    To LOCK (ns)
==========  ===================  =================  ==================
ref_late    First REF edge       175.6              1048
outage_n24  REF return           172.6              1045
outage_n14  REF return           153.1              1025
==========  ===================  =================  ==================

No case of the logic bench yet makes REF run its own look-up at the capture, which happens
when N is written during the last mapper pass of the calibration that REF takes. That path
is not covered.

8.1 In the transistor loop
--------------------------

The settling run of the loop bench runs pll_ctrl itself in Icarus through the d_cosim
instance of ngspice, with one input and one output vector. A wrapper
(``bench/cosim/loop_logic.sv``) holds pll_ctrl and a register master that writes BAND
(override with the preset code), NDIV and COMMAND (re-acquire) on the three REF edges before
the command is taken, so the run starts at the calibrated code and spans the release to
lock without a calibration. The wrapper's vectors are joined to the deck as follows.

=========  ==========================  ============================================
Vector     Nets, first net on top bit  Bridge into or out of the deck
=========  ==========================  ============================================
inputs     REF, FB, WLO, WHI           adc_bridge, threshold VDD/2
outputs    PRE (inverted), GEAR,       dac_bridge with 20 ps edges, then a kit-size
           CPEN, DIVRSTB, WCK,         inverter pair (``drive`` in
           BAND[0..4], DIVSEL[0..3],   ``bench/decks/bench_parts.sp``) onto the net
           LOCK, ERR                   that the IP sees
=========  ==========================  ============================================

PRE leaves the wrapper inverted and its bridge inverts it back, so that the all-zero outputs
that d_cosim holds through the operating point leave the preset asserted. The shim
(``ivlng.so``, ``ivlng.vpi`` and ``libvvp.so`` in ngspice's library folder) is checked by CI
before any bench runs. ``python3 bench/cosim.py`` prints the CPU that the instance adds to a
short deck, about 16 s a 2 µs deck at tt 27 °C (schematic).
