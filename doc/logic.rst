=====================================
pll_ctrl control logic
=====================================

1 Design
========

pll_ctrl is the control logic of ammratioring. It brings the loop up from reset without a
reference, presets the band from the relative delay ratio sensor, releases the loop, corrects
the band from the window comparators and reports lock. It is synthesisable SystemVerilog in ``rtl/``, one module
a file, and runs in four clock domains: the two sensor clocks SCKC and SCKR, the reference
REF and the divider output FB.

The sensor side (SCKC and SCKR) calibrates over and over for as long as the REF side has not
taken a result, so the latest calibration is ready whenever REF arrives. The REF side holds
the registers, the sequencer, the band search and the lock detector. The FB side counts FB
edges for the lock detector and watches for a missing reference, which it must handle alone
because the REF domain stops with REF.

The sequencer counts, the default coefficients, the fitted Nr range and the band table are
generated into ``rtl/pll_ctrl_params.svh`` by ``python3 -m model.rtl_tables`` from the plan
and the mapper table. Every module includes that file, so a compile needs ``-I rtl``. The two
band search constants (STEP_CHECK_REF_CYCLES and STEP_CODES_MAX) are localparams of
``band_step.sv``, and a test holds them equal to the plan.

2 Operation
===========

2.1 Start-up
------------

EN and SEN rise with RSTN, without a clock, and SRSTB follows SEN. PRE is asserted, CPEN and
DIVRSTB are low. The SCKC domain leaves reset two SCKC cycles after SEN rises and then runs
these steps.

1. Enable wait of ENABLE_WAIT_SCKC periods, so that the regulators have settled.
2. Count. VCOEN is low while SCKR is counted over 64 SCKC periods.
3. Range check of Nr, then R = 64/Nr by a restoring divider and Dc by Horner's rule.
4. Band look-up for the N last sent from REF.
5. The result (Nr, Dc, band code, N, error cause) is stored, and the count starts again
   unless REF holds the sensor.

The preset settling count (PRESET_SETTLE_SCKC) starts with the SCKC domain, which never
starts before PRE is asserted. The REF side waits in CALIBRATE until a result is valid, then
asserts a hold. The SCKC side acknowledges once the preset has settled, stopping any count
in progress, and the result is held until SEN falls. REF takes it, applies the band code
(or runs its own look-up if N has been written meanwhile) and moves to ACQUIRE.

2.2 Acquisition
---------------

After REF_EDGES_BEFORE_RELEASE REF edges in ACQUIRE, the next REF edge asserts DIVRSTB, CPEN
and GEAR together and deasserts PRE and SEN. GEAR stays high for GEAR_REF_CYCLES. WCK runs at
REF/8 from the same edge and rises 3, 11, 19 and so on REF cycles after it. WLO and WHI pass
through two-flop synchronisers, so each comparator sample is read three REF cycles after its
WCK edge (cycles 6, 14, 22 and so on).

The band search first reads the sample of cycle 59, at cycle 62 (CHECK_REF_CYCLES). With
VCTRL inside the window the lock detector is enabled, and every sample is still read for the
next 160 REF cycles, the (LOCK_WINDOWS + 1) detector windows before LOCK can first be
asserted. The later reads are needed because a preset far off can still be moving VCTRL
toward an edge at cycle 62. WHI moves BAND down (a faster band, since a higher code is
slower) and WLO moves it up. The first step is one code. While VCTRL stays beyond the same
edge each further step doubles, up to STEP_CODES_MAX codes, and a sample inside the window
brings the size back to one. Every step restarts the gear, returns the sequencer to CHECK
(which disables the lock detector) and waits STEP_CHECK_REF_CYCLES before the next first
read. WCK restarts from the edge that applies the new code, so that read comes from the WCK
edge 11 cycles after it. The table below lists the steps of a search in which every read
finds VCTRL beyond the same edge.

=====  ===========  ==========  ================================
Step   Read at      Step size   Codes moved in total
=====  ===========  ==========  ================================
1      cycle 62     1           1
2      cycle 77     2           3
3      cycle 92     4           7
4      cycle 107    4           11
5      cycle 122    4           15
=====  ===========  ==========  ================================

A step is limited to four codes because the window spans 11 or more codes at every corner,
temperature and N of the model bench, so a step can't cross it. A step that would pass code 0
or 31 stops at that code. The search raises ERR with cause 5 when WLO and WHI are both high,
when a step would go against an earlier step, or when a step is needed at code 0 or 31. LOCK
is not asserted while the search still reads, so it never rises before a late step.

2.3 Lock detection
------------------

FB edges are counted in the FB domain and passed to REF as an 8-bit Gray code through a
two-flop synchroniser. At the end of every LOCK_WINDOW_REF-cycle window the REF side adds the
FB count minus the REF count to a running slip. The sampled count is uncertain by one cycle,
so a slip within one cycle is taken as no slip. LOCK is asserted after LOCK_WINDOWS windows in
a row with the slip within one cycle. A slip of two cycles clears LOCK, sets LOL and restarts
from calibration, because the temperature may have moved since the last one. LOL stays set
until the next release. Note that LOCK is a frequency lock from edge counts. It does not
say that the phase error is under 10 ps, which the sampled model and the loop bench judge.

2.4 Special cases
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
* N change. A valid write to NDIV restarts from the REF look-up with the latest Dc, holds the
  preset for PRESET_SETTLE_REF cycles when the loop had been released, and acquires again.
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
WCK        out    1      Window comparator clock, REF/8 while the loop is released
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
6      C0       RW      Signed, ps with 8 fraction bits
7      C1       RW      Signed, ps with 8 fraction bits
8      C2       RW      Signed, ps with 8 fraction bits
=====  =======  ======  ==================================================================

A write to BAND with the override enabled puts the override code in use at once, and every
later calibration or look-up result is replaced by it. A band step still moves the code in
use. New coefficients and a new N reach the SCKC domain by a handshake and take effect from
the next count.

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

==========  ==============  ============================================================
Domain      Clock           Reset released by
==========  ==============  ============================================================
REF         REF             RSTN, two REF edges
FB          FB              RSTN, two FB edges
SCKC        SCKC            SEN (RSTN and the sensor enable), two SCKC edges
SCKC copy   SCKC            RSTN, two SCKC edges (N and coefficients only)
SCKR        SCKR            SEN, two SCKR edges
==========  ==============  ============================================================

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
N and coefficients          REF to SCKC         Four-phase handshake, bundle held on REF
FB count                    FB to REF           8-bit Gray code, two-flop synchroniser
Missing REF flag            FB to REF           Two-flop synchroniser
Missing REF flag clear      REF to FB           Asynchronous clear of the flag
REF level                   REF to FB           Asynchronous clear of the missing-edge counters
WLO, WHI                    Comparators to REF  Two-flop synchronisers
==========================  ==================  ===============================================

Note that the missing-REF counters and their flag have REF-driven asynchronous clears. Their
release can fall anywhere in an FB cycle and costs at most one count, so these paths are
false paths for timing, as are the paths through the output gating of ERR, PRE, CPEN, GEAR,
LOCK, LOL and SEN.

6 Counts and times
==================

The counts come from the plan. The SCKC period is eight control-ring periods, 14.8 ns at the
highest Nr of the fitted range (Dc 1849 ps) and 33.0 ns at the lowest (Dc 4120 ps). REF
counts are at 4 ns.

==========================  =====  ======  ==========================================
Count                       Value  Clock   Time
==========================  =====  ======  ==========================================
ENABLE_WAIT_SCKC            128    SCKC    1.89 to 4.22 µs
Count window (SENSOR_NC)    64     SCKC    0.95 to 2.11 µs
PRESET_SETTLE_SCKC          256    SCKC    3.79 to 8.44 µs
PRESET_SETTLE_REF           940    REF     3.76 µs, PRESET_SETTLE_SCKC at the fastest
                                           SCKC of the range
REF_EDGES_BEFORE_RELEASE    16     REF     64 ns
GEAR_REF_CYCLES             250    REF     1000 ns
CHECK_REF_CYCLES            62     REF     248 ns
STEP_CHECK_REF_CYCLES       15     REF     60 ns
STEP_CODES_MAX              4      code    Largest band step
LOCK_WINDOW_REF             32     REF     128 ns
LOCK_WINDOWS                4      window  LOCK at least 5 windows (640 ns) after the
                                           check
MISSING_REF_FB              4      FB      16 ns at 250 MHz
SENSOR_OFF_REF              8      REF     32 ns
CALIBRATION_TIMEOUT_REF     5488   REF     22.0 µs, 1.5 times the enable wait, count
                                           window and 256 cycles at the slowest SCKC
SCKR_TIMEOUT_SCKC           16     SCKC    0.24 to 0.53 µs
SCKC_TIMEOUT_SCKR           256    SCKR    41 SCKC periods at Nr 400
==========================  =====  ======  ==========================================

These values follow the plan and the mapper table, and ``python3 -m model.rtl_tables``
must be run again after either changes.

7 Mapper arithmetic
===================

The mapper evaluates exactly the integer arithmetic of the model's ``dc_ps()``. The ratio is
``(64 << 16) / Nr``, truncated, from a 23-step restoring divider. Dc is then found by two
Horner steps ``total = c + ((total * ratio) >>> 16)``, starting from c2, each by a 23-step
shift-and-add multiply into a 64-bit product. The result is ``(total + 128) >>> 8``,
limited to 0 to 65535. The widths hold any 32-bit coefficients at every Nr from 1 to 1023.
The band code is the code after the last threshold that Dc reaches, found by a walk through
the table for N, one threshold a cycle. A calibration spends about 80 SCKC cycles in the
mapper and up to 30 in the look-up.

8 Verification
==============

The checks below were run on the committed RTL with Icarus Verilog 13, cocotb 2.1 and
Yosys 0.69. None of them involves a transistor corner.

=============================================  ==========================================
Check                                          Result
=============================================  ==========================================
Mapper testbench (``tb/mapper/run.py``), Dc    Equal to the model at every Nr of 200 to
and band code at every Nr of the fitted range  400 and every N (1206 points), and with
and every N, and Dc with written coefficients  written coefficients
Logic bench (``bench/rtl.py``), reset test     No unknown output, 25 of 25 cases pass
and closed-loop cases around the sampled
model
``iverilog -g2012 -Wall -I rtl rtl/*.sv``      No warnings
Synthesis of pll_ctrl (``read_slang``,         5600 cells, no warnings
``synth``)
=============================================  ==========================================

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
