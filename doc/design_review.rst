.. ==========================================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==========================================================================================

====================================
ammratioring design review findings
====================================

1 First review of the plan
==========================

The plan was reviewed before any circuit was drawn, against the specification alone. The
table below gives each finding with its failing case, the fix carried by the plan, the test
or run that covers it and its state in this repository. A state of *open* means the covering
test does not exist yet and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - R1
     - high
     - With REF already running at power-up, PRE is closed only a few ns and the filter sits
       near 0 V behind a ladder tap, so the pump slews it at 0.3 to 0.4 V/us and lock takes
       over 1.6 us.
     - PRE is asserted from reset through calibration and a preset buffer drives C1 and C2,
       with a counted settling of six time constants at ss and cspread 1.2.
     - lpf block bench from VCTRL = 0 V (preset_settle_ns); RTL case with REF running from
       reset; model from C1 = 0 V and from 0.50 V.
     - lpf bench at tt: 1231 ns from 0 V to within 1 mV; ss open (bench stalls); RTL and model open
   * - R2
     - high
     - A window comparator offset of 64 mV (3 sigma) against a 50 mV half-window trips WHI at
       tt with a perfect preset, and the step then raises ERR.
     - Comparator input pairs of repeated units (3 sigma at most 16 mV) and a window of
       ±57 mV at 0.665 V.
     - win bench with ±3 sigma threshold offsets at 0.665 and 0.735 V; RTL and model case
       with offset thresholds.
     - win cell built with repeated input units; mismatch runs open
   * - R3
     - high
     - A regulator offset of 45 mV with a -4.5 % preset puts VCTRL below VLO, and the band
       step still leaves it there (3.6 % of parts end in ERR).
     - Regulator input pair of 16 or more unit instances (3 sigma at most 16 mV), counted in
       the window budget.
     - preset and model benches with ±3 sigma on both regulators' pairs at ss -40 °C and
       ff 125 °C, N 14 and 24.
     - ldo input pair of 24 units a side; mismatch runs open
   * - R4
     - high
     - At ss 125 °C and N = 24 acquisition peaks near 6.8 GHz, pdiv sees 3.4 GHz and loses a
       count, VCTRL runs to the ceiling and the window steps the wrong way.
     - div2 to 8.5 GHz and pdiv to 4.3 GHz at ss at both temperature ends, dividers and PFD
       released together on a REF edge, loss of lock restarts from calibration.
     - div2 and pdiv benches at ss -40 and 125 °C; loop at ss with the peak VCO frequency
       logged; RTL loss-of-lock case.
     - div2 and pdiv divide to the top of their bench lists (20 and 10 GHz) at ss -40 and 125 °C; loop at ss and RTL open
   * - R5
     - high
     - With C2 = C1/15 no damping keeps peaking under 1.5 dB at ff -40 °C with R and C at 0.8.
     - C1/C2 near 40 and damping near 1.8 at tt (Icp·R 32 mV, R·C1 240 ns).
     - Behavioural loop run (``make behavioural``); model bench over N, temperature, VCTRL
       ±30 mV and the four R and C spread combinations; unit test of the peaking measure.
     - behavioural run (model): 7.8 to 14.9 MHz, peaking at most 1.29 dB; model bench open
   * - R6
     - high
     - Random jitter at ss reaches 4.3 to 4.9 ps with an 8 nV/√Hz regulator and a 2 kΩ
       filter resistor.
     - Icp 54 µA with R 0.6 kΩ, C1 400 pF, C2 10 pF, and regulator noise at most
       3.5 nV/√Hz.
     - Noise bench at ss at both temperature ends with every contributor; unit test with an
       injected resistor noise.
     - ldo block bench: 1.2 to 2.5 nV/√Hz at tt, ss and ff; noise bench open
   * - R7
     - high
     - At ss the slow closed-loop pole makes a 4.5 % preset error take 1.04 to 1.13 µs and
       the band-step case 1.5 to 2.5 µs.
     - Fast-lock gear (Icp × 4, R / 2) for 300 ns after release and after a step, window
       sampled at a counted 250 ns.
     - Model lock sweep at ss over start phase and preset ±1 code; loop at ss from a preset
       one code off.
     - gear built in cp and lpf; loop settling run at tt locks in 498 ns; model sweep open
   * - R8
     - high
     - A 3:1 binary bank has 2.2 % steps near code 31, so a 2.7 % estimate error lands the
       preset two codes off at ff 125 °C, N = 14.
     - Bank steps of 2 to 5 %, modelling error at most 1.5 % and quantisation at most 0.5 %.
     - preset bench prints the code error at every corner, temperature end and N; ring bench
       prints its smallest and largest code step.
     - ring bench prints steps of 2.3 to 7.6 % at tt (over the 5 % aim at low codes); preset bench in
   * - R9
     - high
     - REF stops while locked; the lock detector runs on REF, so LOCK stays high while VCTRL
       ramps down and the ring nearly stops.
     - Missing-reference counter on FB that clears LOCK, sets LOL, stops the pump and
       asserts PRE.
     - cocotb with the model, REF stuck low and high for 3 µs, N 14 and 24.
     - open (logic)
   * - R10
     - high
     - A stopped sensor clock hangs calibration with ERR low, and reading a running counter
       gives a wrong R that passes the range check.
     - Saturating Nr with an overrun flag, stop and acknowledge handshake with timeouts, ERR
       from the sensor domains, a REF-domain timeout.
     - cocotb cases with either sensor clock stuck, both stuck and SCKR three times fast;
       Icarus reset test.
     - open (logic)
   * - R11
     - medium
     - Kvco/f near VPRESET is 5.7 to 6.7 per volt cold, so bandwidth reaches 14.5 MHz at
       ff -40 °C and falls to 6.5 MHz at ss 125 °C.
     - The model takes Kvco/f from the ring bench at VPRESET and ±30 mV for every corner and
       temperature.
     - Model bench prints the least and greatest bandwidth with the point that sets each.
     - ring bench: Kvco/f 5.8 per volt at tt, 7.7 at ss -40 °C; model bench open

2 Second review of the plan
===========================

A second reading of the plan found five more cases. They are numbered S1 to S5 and are kept
here with their state.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - S1
     - high
     - The phase step at release is corrected almost wholly in the fast-lock gear, so a
       normal-gear pump that delivers half its charge for narrow pulses still agrees with
       the model within 20 %, while the true bandwidth is half the model's.
     - The loop bench applies a small REF phase step after lock with GEAR low, and the
       model agreement figure is taken from that response.
     - loop bench (model agreement row), once the model bench exists; cp block bench checks
       the charge of 40 ps and 100 ps pulses in normal gear now.
     - not built yet (listed)
   * - S2
     - high
     - After a reference outage the loop restarts with a band code calibrated at another
       supply and temperature, and the repeated window check can raise ERR on a good part.
     - While REF is absent, at power-up or in an outage, calibration and mapping repeat,
       and the latest completed result is used when REF arrives.
     - RTL case with the supply and temperature moved during an outage.
     - not built yet (listed)
   * - S3
     - high
     - The preset budget counts neither sensor mismatch nor the gain dDc/dR from an error in
       R to an error in Dc, so the preset row passes on nominal devices while parts miss by
       several codes.
     - Mismatch and quantisation, each multiplied by the fitted dDc/dR, are in the preset
       budget, sensor stage and unit counts follow from it, and the preset row takes the
       worst over fixed mismatch seeds.
     - preset bench with fixed mismatch seeds.
     - still open (listed)
   * - S4
     - medium
     - Range rows measured at the window edges pass when the end code reaches the target
       only near VHI, leaving no room for the regulator offset, so 6.0 GHz ends in ERR at
       ss -40 °C.
     - The ring bench measures fmin and fmax at VREG = VPRESET.
     - ring bench (range_low, range_high).
     - fixed
   * - S5
     - high
     - Powered up without REF, the band look-up and the preset settling wait for REF, and
       then leave no time of the 1.2 µs lock budget.
     - The look-up and the settling count run on SCKC during calibration, the REF look-up
       serves N changes only, and the lock time is counted from the first valid REF edge.
     - RTL case powered up without REF; model lock time from the first REF edge.
     - not built yet (listed)
