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
     - lpf bench from 0 V to within 1 mV: 845 ns at tt, 1398 ns at ss with cspread 1.2; logic bench start_n24 holds PRE for the count; model from C1 = 0 V open
   * - R2
     - high
     - A window comparator offset of 64 mV (3 sigma) against a 50 mV half-window trips WHI at
       tt with a perfect preset, and the step then raises ERR.
     - Comparator input pairs of repeated units (3 sigma at most 16 mV) and a window of
       ±57 mV at 0.665 V.
     - win bench with ±3 sigma threshold offsets at 0.665 and 0.735 V; RTL and model case
       with offset thresholds.
     - win cell built with repeated input units; logic bench window_plus and window_minus
       pass (model, ±16 mV); the mismatch bench gives 14.2 to 16.9 mV at 3 sigma for the
       trips at tt 27 and ss -40 °C and the low trip at ff 125 °C, but at ff 125 °C the high
       comparator never sets for 3 of 8 seeds (schematic, open, mismatch_offsets)
   * - R3
     - high
     - A regulator offset of 45 mV with a -4.5 % preset puts VCTRL below VLO, and the band
       step still leaves it there (3.6 % of parts end in ERR).
     - Regulator input pair of 16 or more unit instances (3 sigma at most 16 mV), counted in
       the window budget.
     - preset and model benches with ±3 sigma on both regulators' pairs at ss -40 °C and
       ff 125 °C, N 14 and 24.
     - ldo input pair of 24 units a side; the model bench applies its own first-order 3 sigma
       (17.7 mV at ss -40 °C, 23.8 mV at ff 125 °C) and ends with no band step and no ERR
       at N 14 and 24, but eight seeds give 22.1 and 27.2 mV there, over the 16 mV budget
       (mismatch bench, schematic, open, mismatch_offsets)
   * - R4
     - high
     - At ss 125 °C and N = 24 acquisition peaks near 6.8 GHz, pdiv sees 3.4 GHz and loses a
       count, VCTRL runs to the ceiling and the window steps the wrong way.
     - div2 to 8.5 GHz and pdiv to 4.3 GHz at ss at both temperature ends, dividers and PFD
       released together on a REF edge, loss of lock restarts from calibration.
     - div2 and pdiv benches at ss -40 and 125 °C; loop at ss with the peak VCO frequency
       logged; RTL loss-of-lock case.
     - div2 and pdiv divide to the top of their bench lists (20 and 10 GHz) at ss -40 and 125 °C; logic bench lock_loss restarts from calibration; loop at ss 125 °C locks from preset code 4 (held 6.1 ps); peak frequency not logged
   * - R5
     - high
     - With C2 = C1/15 no damping keeps peaking under 1.5 dB at ff -40 °C with R and C at 0.8.
     - C1/C2 near 40 and damping near 1.8 at tt (Icp·R 32 mV, R·C1 240 ns).
     - Behavioural loop run (``make behavioural``); model bench over N, temperature, VCTRL
       ±30 mV and the four R and C spread combinations; unit test of the peaking measure.
     - model bench at nine points: peaking at most 1.22 dB (ff 125 °C)
   * - R6
     - high
     - Random jitter at ss reaches 4.3 to 4.9 ps with an 8 nV/√Hz regulator and a 2 kΩ
       filter resistor.
     - Icp 54 µA with R 0.6 kΩ, C1 400 pF, C2 10 pF, and regulator noise at most
       3.5 nV/√Hz.
     - Noise bench at ss at both temperature ends with every contributor; unit test with an
       injected resistor noise.
     - met in development runs of the noise bench (estimate, schematic and model): 2.53 ps at
       ss -40 °C and 2.84 ps at ss 125 °C; the filter R gives 1.89 to 1.93 ps, over its
       1.5 ps share; the resistor test holds within 2 % of 4kTR; ldo block bench 1.2 to
       2.5 nV/√Hz at tt, ss and ff
   * - R7
     - high
     - At ss the slow closed-loop pole makes a 4.5 % preset error take 1.04 to 1.13 µs and
       the band-step case 1.5 to 2.5 µs.
     - Fast-lock gear (Icp × 4, R / 2) for 300 ns after release and after a step, window
       sampled at a counted 250 ns.
     - Model lock sweep at ss over start phase and preset ±1 code; loop at ss from a preset
       one code off.
     - model bench: 0.56 to 1.14 µs over the nine points, band-step cases included, with a 1 µs gear and the band search of M1
   * - R8
     - high
     - A 3:1 binary bank has 2.2 % steps near code 31, so a 2.7 % estimate error lands the
       preset two codes off at ff 125 °C, N = 14.
     - Bank steps of 2 to 5 %, modelling error at most 1.5 % and quantisation at most 0.5 %.
     - preset bench prints the code error at every corner, temperature end and N; ring bench
       prints its smallest and largest code step.
     - open: on the junction ring the steps between codes in use are 2.0 to 5.7 % at the nine
       points, over the 5 % aim by up to 0.7 % (ring bench, code_step); the preset bench
       prints the code error at every point and N
   * - R9
     - high
     - REF stops while locked; the lock detector runs on REF, so LOCK stays high while VCTRL
       ramps down and the ring nearly stops.
     - Missing-reference counter on FB that clears LOCK, sets LOL, stops the pump and
       asserts PRE.
     - cocotb with the model, REF stuck low and high for 3 µs, N 14 and 24.
     - fixed: logic bench outage_n24 and outage_n14 (LOL 13 ns after the first missing edge, relock 1.05 to 1.07 µs after REF returns)
   * - R10
     - high
     - A stopped sensor clock hangs calibration with ERR low, and reading a running counter
       gives a wrong R that passes the range check.
     - Saturating Nr with an overrun flag, stop and acknowledge handshake with timeouts, ERR
       from the sensor domains, a REF-domain timeout.
     - cocotb cases with either sensor clock stuck, both stuck and SCKR three times fast;
       Icarus reset test.
     - fixed: logic bench sensor-clock cases (ERR 1.2 to 22 µs, preset held), Icarus reset test with no unknown output
   * - R11
     - medium
     - Kvco/f near VPRESET is 5.7 to 6.7 per volt cold, so bandwidth reaches 14.5 MHz at
       ff -40 °C and falls to 6.5 MHz at ss 125 °C.
     - The model takes Kvco/f from the ring bench at VPRESET and ±30 mV for every corner and
       temperature.
     - Model bench prints the least and greatest bandwidth with the point that sets each.
     - model bench prints both with the point that sets each: 6.3 MHz at ss 125 °C, 14.0 MHz at tt -40 °C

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
     - loop bench (model agreement row); cp block bench checks the charge of 40 ps and
       100 ps pulses in normal gear.
     - fixed: 2.3 % at tt, 8.3 % at ss 125 °C, 2.8 % at ff -40 °C
   * - S2
     - high
     - After a reference outage the loop restarts with a band code calibrated at another
       supply and temperature, and the repeated window check can raise ERR on a good part.
     - While REF is absent, at power-up or in an outage, calibration and mapping repeat,
       and the latest completed result is used when REF arrives.
     - RTL case with the supply and temperature moved during an outage.
     - fixed: logic bench outage_n24 and outage_n14 use the calibration made during the outage
   * - S3
     - high
     - The preset budget counts neither sensor mismatch nor the gain dDc/dR from an error in
       R to an error in Dc, so the preset row passes on nominal devices while parts miss by
       several codes.
     - Mismatch and quantisation, each multiplied by the fitted dDc/dR, are in the preset
       budget, sensor stage and unit counts follow from it, and the preset row takes the
       worst over fixed mismatch seeds.
     - preset bench with fixed mismatch seeds.
     - partly carried: the preset row takes the worst over the nominal devices and seed 1
       in CI, and the mismatch bench gives the sensor ratio's 3 sigma (9.0 to 16.5 %); the
       budget with dDc/dR and the sweep over five or more seeds are open (mismatch_offsets)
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
     - fixed: logic bench ref_late; model bench counts lock from the first valid REF edge

3 Review of the first loop
==========================

The first loop that locked at typical was read as a design review: every netlist, bench and
the measurement code, with a short regulator run, a linear loop check, a rerun of CI and a
probe of the sensor rings and the VCO at 27 points. The table gives each finding, numbered
D1 to D14, with its state in this repository. Figures in the State column come from schematic runs of
the benches named there (one bench at one point, or the CI rehearsal of the loop bench),
except those of the model bench and the logic bench, which are model figures. D11 and D14 are judged at the corners in the
next step.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - D1
     - high
     - The regulators' tail gates are filtered by 1 MΩ and 20 pF and start from 0 V at every
       enable, so VREG and VDDR take about 20 µs to settle and a calibration right after
       enable counts the rings near VDD, about 2.2 times fast.
     - The regulators settle within a counted time after EN, and the sequencer waits
       ENABLE_WAIT_SCKC sensor periods before it calibrates.
     - Enable bench from EN low at ss and ff at both temperature ends (VREG and VDDR within
       5 mV of their reference by the counted time).
     - fixed at tt 27 °C, ss -40 and 125 °C and ff -40 °C (enable bench, both regulators settled within 191 ns, against 821 ns for 128 SCKC periods at the fastest sensor clock); ff 125 °C open (ldo_hot_drive)
   * - D2
     - medium-high
     - bias sets the pump current from a fraction of VDD over R, but the behavioural model
       scaled Icp by 1/rspread only, so bw_high at ff -40 °C was under-estimated (15.8 MHz
       in a linear check).
     - The sampled model takes Icp in both gears from the cp cell with bias at its own
       corner.
     - Model bench, bw_high at ff -40 °C.
     - fixed: the model bench takes Icp from cp with bias; bias resistor 39 kΩ, bw 6.3 to 14.0 MHz over nine points
   * - D3
     - medium
     - The mapper's three 27 °C fit points are also the preset bench's 27 °C points, so the
       row is met there by construction, and a control divider dividing by 4 would give the
       same extrapolated Nr.
     - The README names the fit points and says that Nr is extrapolated; the sensor
       transient shows both dividers dividing by exactly 8; a full-window run is a make
       target.
     - Preset bench divider-ratio check; recorded full-window run at tt.
     - fixed: divider edge-count check in the sensor bench; full-window run at tt counted Nr 278 against 278 extrapolated
   * - D4
     - high
     - With PRE low the preset buffer's output floats near VDD and leaks through the off
       switches into VCTRL (94 to 129 nA at 125 °C), about 9 ps of the -36 ps static offset
       at ss 125 °C; the rest comes from the PFD and pump in operation.
     - The leak path is cut; the pump's net charge at zero phase error is measured and
       budgeted as a static offset at every corner.
     - lpf leakage run with PRE low at ss, tt and ff 125 °C; pump offset bench at every
       corner.
     - fixed in the blocks: leak -0.8 to -2.8 nA at 125 °C; the static-offset budget at all
       nine points (doc/static_offset.rst, make static-offset) gives +0.60 to +1.08 ps, of
       which the pump's net charge is +0.45 to +0.98 ps; the settling run at ss 125 °C
       locks with a 1.06 ps static offset (loop bench development run, schematic)
   * - D5
     - medium
     - The locked run's check of a correction of the right sign passed when no edge could be
       judged, and judged nothing.
     - The check fails with fewer than three judged edges, the phase step gives it edges,
       and a wrong count or sign makes the loop bench exit non-zero.
     - Loop bench at tt; unit test with a planted wrong-sign and a too-few-edges case.
     - fixed: check_correction with a planted wrong-sign and too-few-edges test; the loop bench exits non-zero
   * - D6
     - medium
     - The reference sensor ring was of parallel rvt and slvt inverters, not of stacked
       devices, and its temperature slope left Dc 11 % high at ss 125 °C.
     - A reference ring of stacked devices, refitted at 27 °C.
     - Preset bench at tt at -40, 27 and 125 °C (every corner in the next step).
     - built: nine stages of two-high stacked inverters, refitted; preset misses 2 codes at ss -40 °C (preset_band)
   * - D7
     - medium
     - With a ring stopped the AC-coupled restorer parks at its trip point and the output
       buffer draws crowbar current.
     - The restorer's output goes to a rail when its ring is stopped.
     - lsh block bench: supply current and CKOUT level with VCOEN low and with SEN low.
     - fixed: lsh bench, 10 µA with VCOEN low and 20 µA with SEN low at tt, outputs at VDD
   * - D8
     - medium
     - WCK is held low in both loop runs, so the comparators' kickback onto VCTRL, VLO and
       VHI at the band check is never simulated.
     - The settling run samples the window at the logic's counted time, with the logic
       driving it through d_cosim.
     - Loop bench settling run: VCTRL step at the sampling edge (kickback_mv).
     - fixed with W1's run: the settling run reads the window through d_cosim, and VCTRL
       steps 0.07, 1.14 and 0.45 mV at the sampling edge at tt, ss 125 °C and ff -40 °C
       (kickback_mv, loop bench, CI rehearsal of commit 3c8477f, schematic); in LOCKED WCK is stopped, so the
       kick no longer reaches the locked loop
   * - D9
     - medium
     - The sensor bench took VPRESET from an ideal source through 10 kΩ, and the sensor
       deck found no operating point at -40 °C.
     - VPRESET from the window cell's ladder; the cold operating point mended.
     - Sensor, preset and loop benches with the ladder, at -40 °C too.
     - fixed: ladder in the sensor deck, operating point found at -40 °C
   * - D10
     - medium
     - .ci/run took 35 to 59 minutes on 8 cores and the loop bench 1685 CPU-seconds at tt,
       before the model, the logic and the comparison were added.
     - The loop bench within 25 CPU-minutes a corner with the comparison; the whole CI
       within 200 CPU-minutes and 45 minutes on 8 cores; each bench prints its CPU and CI
       prints the sum.
     - bench_cpu_s of every bench and the CPU total in the CI log.
     - open: with the logic in the settling run the loop bench took 2304 s at tt and 1632 s
       at ss in development runs (loop_cpu); steps above 4 ps stall with the d_cosim
       instance; the ring bench is now at most 132 s a point
   * - D11
     - medium, not shown
     - The bank's gates swing to VDD, so the bank capacitance and the frequency follow VDD
       with no regulation between.
     - Measure the ring's VDD sensitivity; regulate the bank's level if its share is large.
     - Noise bench, VDD sensitivity among the contributors.
     - shown: -3.4 to -3.8 MHz/mV of the bank drivers' supply at ss, 0.40 and 0.64 ps of
       the estimate from the drivers' own noise; supply noise from outside the IP is not
       in the estimate
   * - D12
     - medium
     - The ring bench supplied VREG from an ideal source, and the loop's ring at the settled
       VCTRL ran 2.15 % slower than the settling run's fitted ring predicted.
     - The ring bench drives the ring through the ldo from VCTRL, and the settling run's ring
       is fitted to that; the ring rows are rerun and the mapper refitted.
     - Ring bench through the ldo; first probe of the locked run within 0.5 % of its target.
     - fixed: the ring bench drives the band bits through kit-size drivers and holds each
       code by its highest changed bit, and the loop bench fits the same settled cycles;
       first probe within 0.018 % at tt, ss 125 °C and ff -40 °C (loop bench, development
       runs of the junction design)
   * - D13
     - high
     - The control sensor ring did not follow the VCO over temperature (at tt the VCO 4.6 %
       faster from 27 to 125 °C, the control ring 0.8 % slower), so an exact Dc still missed
       the VCO by up to 5.5 %.
     - The control ring is a scaled replica of the VCO stage with its load, bank unit
       included.
     - Preset bench at -40 and 125 °C; VCO-to-control-ring period ratio at the nine corner
       and temperature points.
     - fixed: control ring a 1/66 VCO stage replica with a bank unit; period ratio within 1.7 % from -40 to 125 °C
   * - D14
     - medium
     - The fit's process points carry their corners' supplies, so a supply change moves R as
       a process change would, and the predicted VCO period missed by ±8 % at tt at 0.665
       and 0.735 V.
     - A sensor whose supply sensitivity follows the VCO's, and the fit checked across
       supply in CI.
     - The mapper's check across supply at every corner and temperature end, printed by the
       preset bench.
     - open: printed in CI; at tt 27 °C the code error is 3 at both supply ends (Dc -8.5 %
       and +9.7 %), and no stacked reference ring tried holds across supply (sensor_supply)

One more fault was found while the model bench was built. It is kept here as M1.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - M1
     - medium
     - The ±57 mV window spans ±30 to 50 % of frequency and a code only 2 to 7 %, so VCTRL
       settles beyond the window only from a preset 9 or more codes off. One code step then
       cannot bring it back: the loop locks outside the window after the check (1.44 µs at
       ss -40 °C) or steps and ends in ERR (ss 125 °C).
     - A band search in place of the single step, reviewed here as a change of the
       architecture. The window is read at every WCK sample for 160 REF cycles after VCTRL
       is first found inside, and the step repeats while VCTRL stays beyond one edge, 1, 2
       and then 4 codes, 15 REF cycles apart, each step restarting the gear. The window
       spans 11 codes or more at every point, so a 4-code step cannot cross it. ERR is
       left for both comparators high, a step against an earlier one, or a step needed at
       code 0 or 31. A right or one-off preset still takes no step, and with 3 sigma
       offsets no run steps (R2, R3).
     - Model bench band-step cases at nine points (1136 ns at worst, tt -40 °C,
       development run); logic bench step_far and step_end_err, the RTL stepping as the
       model does; lock and band table (make lock-band).
     - fixed in the model; a preset 5 to 12 codes off that stays inside the window locks
       in 1.2 to 1.4 µs at ss -40 °C, outside the row's cases (open, band_step_reach)

The locked run at tt also printed a TIE of 7.5 ps peak to peak that came from the loop still
settling in its first cycles. The locked run now measures the TIE over its ten held cycles only, after a lead-in of about 4.5 reference cycles from the dividers' release and before the phase step: 3.9 ps at tt and 3.5 ps at ff -40 °C, 12.3 ps at ss 125 °C. With
the restorer's input started at its bias and the ring fitted on settled slots it is 0.44,
2.00 and 0.94 ps (CI rehearsal of commit 3d02024, det_jitter met).

4 Review of the plan after the first loop
=========================================

The revised plan was read once more for faults between its steps. The table gives the five
cases, P1 to P5, and how each is carried.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Failing case
     - Fix
     - State
   * - P1
     - The CPU of CI, faults included, added up to about 250 CPU-minutes, over 120 minutes
       on a 2-core machine.
     - A budget of 200 CPU-minutes for the whole CI with a share for each bench, one fixed
       seed in CI, longer sweeps as recorded make targets.
     - carried: CI prints each bench's CPU and the total
   * - P2
     - The model bench was to take the worst offsets of the mismatch bench's seeds, but
       benches share no results, and the worst of five seeds is near 1.3 sigma.
     - The model bench applies ±3 sigma offsets itself; the mismatch bench reports sigma and
       3 sigma.
     - carried: the model bench applies ±3 sigma from its own regulator deck and the
       comparator pair's unit count; the mismatch bench prints sigma and 3 sigma over eight
       seeds (doc/mismatch.rst). The model bench's estimates are below the seeds' figures
       (open, mismatch_offsets)
   * - P3
     - The comparison with the model needs a loop bench that calibrates at ff -40 °C, and a
       logic fault must turn a passing item into a failing one while failing cases stay
       listed.
     - The cold operating point is mended with the logic and model; the logic fault is
       caught by one named case run alone, and every case's expected outcome comes from the
       model.
     - carried: the sensor deck finds its cold operating point; the logic fault is caught by outage_n14 run alone
   * - P4
     - The logic started from reset in the transistor settling run would need calibration
       and preset settling first, several microseconds of simulation.
     - A re-acquire command from the current band code starts the logic in that run.
     - carried: COMMAND re-acquire, logic bench case reacquire; the settling run starts the
       logic through d_cosim with it (cosim check, loop bench)
   * - P5
     - A redesign at doubled wire load after the corners were closed would leave the lock
       table and the datasheet describing a design that was never closed again.
     - The doubled wire load is a measurement with a table; a redesign it prompts is
       reviewed and closed at every corner first.
     - measured (make wire-doubled, doc/wire_load.rst): the sensor's Nr falls about 23 % at
       0.30 fF and calibration ends in ERR at four points; the redesign it prompts
       (design failures 2.10) is not made, so the lock table and the datasheet describe the
       design signed off at 0.15 fF and say so (open, wire_doubled)

5 Review of the corners, the wire load and the flow
===================================================

The design closed at every corner was read again with short runs at tt and a probe of every
netlist with junction areas added by the sizing tables' rule. Two faults were found, each shown
failing. D8 was open again until W1's run stood.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - W1
     - high
     - The logic runs WCK at fref/8 in LOCKED, but the locked run ties WCK low through its ten
       held REF cycles, so det_jitter and the spur are judged without it. Each WCK rise
       swings the reset devices of the win cell's VCTRL-side inputs rail to rail and draws
       2.45 fC from VCTRL at tt (2.11 fC at ss 125 °C, 2.95 fC at ff -40 °C), returned at
       the fall. In the settling run at tt after LOCK, FB minus REF moves 5.74 ps peak to
       peak over the last 24 REF edges against the 5 ps row.
     - The window's reading made to cost the loop no jitter, by an input stage that isolates
       VCTRL or comparators stopped in LOCKED, with what then watches the window written down.
     - Locked run with WCK driven as the logic drives it in LOCKED over a whole WCK period,
       TIE over it and the largest sideband at k·fref/8; kick charge per WCK edge from the
       win bench at every corner.
     - fixed: WCK stops low on the edge that enters LOCKED (nothing reads the window there),
       and the datasheet says that the lock detector and the missing-reference counter
       watch the locked loop. The locked run replays the logic's outputs as the settling run
       saw them over 16 REF cycles after LOCK (PRE low, CPEN high, WCK low), and gives TIE
       1.34, 0.48 and 0.84 ps, the reference spur -62.7, -86.8 and -68.8 dBc and the largest
       sideband at k·fref/8 -45.3, -52.5 and -50.9 dBc at tt, ss 125 °C and ff -40 °C (loop
       bench, CI rehearsal of commit 3c8477f, schematic, noiseless). The kick is 2.23 to 3.37 fC a rise at the nine
       points (win bench, development runs). With WCK forced to run in LOCKED the locked run
       at tt gave TIE 6.24 ps and a sideband of -24.9 dBc (development run), so the bench
       sees a logic that toggles it.
   * - J1
     - high
     - The schematics carried no junction areas. With the sizing tables' rule on every device
       the ring's top frequency fell from 9.30 to 5.68 GHz at tt 27 °C and from 7.03 to
       3.95 GHz at ss -40 °C, so range_high failed at every point, and the preset at tt 27 °C
       missed Dc by -29 %. The bank's capacitors held source and drain on the ring node,
       about 30 fF of junction a node.
     - One junction rule, defined once and used by every netlist and by the sizing tables,
       with a shared diffusion of a stack counted once. The bank's diffusion off the ring
       node. Ring, regulator, sensor rings, model and mapper closed again on it.
     - tests/test_junction.py fails on any transistor line in netlist/ off the rule and on a
       garbled or missing rule; ring, preset, model, noise and loop benches at every point
       with junctions.
     - fixed: the rule is in netlist/junction.sp and on every transistor line, checked by
       tests/test_junction.py; the bank is a PMOS with its gate on the stage node and its
       channel and well on the bit line. The ring reaches 2.44 to 3.26 GHz at the bottom and
       6.46 to 10.94 GHz at the top at the nine points, overlap 85.3 % or more (ring bench,
       CI rehearsal of commit f559284, schematic), and 6.44 GHz at ss 125 °C at 0.30 fF
       (ring bench, development run)

6 Review of the steps after the corners
=======================================

The steps that answer J1 and W1 were read once more for faults between them. Five were found,
and the table gives each with the step that carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Failing case
     - Fix
     - State
   * - Q1
     - Junction parameters rewrite every device line, so the circuit fault patches no longer
       apply by their context lines. A fault that signoff cannot plant fails CI.
     - Both circuit patches rebased on the junction netlists and the faults run before
       landing; the logic and flow faults checked again after the logic is resized; the
       sensor fault rewritten for a new reference ring.
     - carried for the junction step: both circuit patches rebased on the junction
       netlists and applying with no fuzz; in the CI rehearsal of commit f559284
       bias_mirror_ratio, logic_missing_ref and flow_hold_repair were caught (bw_high 22.5
       to 27.6 MHz with the fault), and sensor_ref_stages stays listed until preset_band
       passes everywhere; for the window step the logic and flow faults were rebased on the
       resized logic and caught in the CI rehearsal of commit 3c8477f (outage_n14 fails,
       hold slack -113.4 ps), and sensor_ref_stages, aimed at preset_band_tt, was caught
       there with a code error of 7
   * - Q2
     - A preset 6 to 9 codes off settles inside the window and takes no band step. At ss
       -40 °C, N 24, the model locks in 1240 ns (6 codes off) and 1404 ns (9 off), over
       1.2 µs, and the supply ends and 0.30 fF give presets that far off.
     - Lock from any preset the sensor can give is a model case of lock_time, and the band
       search reaches a VCTRL settled far inside the window.
     - fixed: the first window read at REF cycle 30 and reads on to the gear's end, with a
       120-cycle gear; lock_time's cases include the sensor's farthest preset, 6 codes off
       either side at N 14 and 24, and the model bench prints presets 8 and 9 codes off. At
       ss -40 °C, N 24, presets 6, 8 and 9 codes off lock in 604, 844 and 904 ns, and the
       farthest presets lock in 1012 ns at worst over the nine points (model bench, sampled
       model, development runs)
   * - Q3
     - With WCK running, each 8-cycle phase step of the locked run holds one WCK rise and one
       fall, and the decay trend fitted to the held cycles cannot follow a periodic pattern.
     - The held response one WCK period earlier subtracted, or the win bench's kick charge in
       the sampled model.
     - fixed: with WCK stopped in LOCKED the step holds no WCK edge; the loop bench takes the
       held response one WCK period earlier as the step's baseline whenever a replayed output
       toggles inside the step, and the decay trend otherwise (step_baseline_periodic,
       tests/test_loop_checks.py); model_agreement 8.06, 6.28 and 1.88 % at tt, ss 125 °C
       and ff -40 °C (loop bench, CI rehearsal of commit 3c8477f)
   * - Q4
     - Each fault reruns its row at every point, so the faults cost about 60 CPU-minutes
       against the 38 planned, and the fixed-seed mismatch run in CI covers only the sensor.
     - Each circuit fault aimed at a row of the project's own at tt 27 °C with the
       specification's limit, and the saving spent on a fixed-seed run of ldo, win and cp.
     - fixed: sensor_ref_stages is aimed at preset_band_tt and bias_mirror_ratio at
       bw_high_tt, both at tt 27 °C with the specification's limits, and the README's CPU
       table gives each fault's reruns; the model bench runs ldo, win, bias and cp at the
       fixed seed at every point and prints the regulator offset, both trip errors, Icp and
       the pump's UP/DN mismatch
   * - Q5
     - The control sensor ring carried the VCO's code-15 bank at 1/66 scale with source and
       drain on its node. If the VCO's bank changed topology and the copy did not, the
       control ring would keep about 0.5 fF a node of junction that the VCO loses.
     - The control ring's bank units redrawn in the VCO's new topology and scale in the same
       change, and the VCO-to-control-ring period ratio printed at the nine points.
     - fixed: the control ring is a 1/48 replica of the new stage with its PMOS bank units
       at code 15; the preset bench prints vco_ctl_period_ratio, 0.923 to 0.992 at the nine
       points (CI rehearsal of commit f559284, schematic)

7 Review of the junction and window landings
============================================

The junction and window steps were read again with the loop bench's settling run carried past
the gear's end, one-sigma offsets on the bias cell's devices through the model's own sweep, and
the preset bench's eight-seed sweep at three points. Four faults were found, and the table gives
each with the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 22 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - E1
     - high
     - The gear runs 250 REF cycles after release and LOCK comes near cycle 225, so GEAR
       falls about 25 cycles after LOCK at every corner. Opening the gear switch kicks VCTRL
       by +0.52 to +1.12 mV (3.7 to 5.2 mV·ns), 12 to 26 ps at FB by a linear estimate. The
       settling run at tt carried on to 1.3 µs shows FB minus REF moving from +1.6 ps to
       -13.8 ps 104 ns after LOCK. The settling run stopped before the exit, the locked run
       held GEAR low and the model switched R without charge.
     - A gear exit that leaves the locked loop within its budget, and LOCK counted only
       after the gear has ended, in the logic and the model alike.
     - lpf bench prints the gear-exit charge and VCTRL area at the nine points; the settling
       run goes past the gear's end with its held cycles after it; the model's lock cases
       carry the measured charge; a logic case fails if LOCK rises while GEAR is high.
     - fixed: the gear switch ramps its gates through equal RC and returns its channel and
       overlap charge through swapped-gate twins on C1 (design failures 4.18 to 4.20), for an
       exit area of -0.19 to +0.23 mV·ns and a peak of 0.020 to 0.067 mV at the nine points
       (lpf bench, make lpf-table, schematic). The gear is 120 REF cycles, and the lock
       windows are counted only after it, so LOCK comes 872 ns after the release, 392 ns
       after GEAR falls (logic bench, RTL). The settling run stops only with GEAR low for 41
       cycles and LOCK high for 17, its held cycles follow GEAR's fall, and FB minus REF moves
       by +1.75, -4.28 and +1.73 ps after the fall at tt 27 °C, ss 125 °C and ff -40 °C
       against 5 ps (loop bench, settling run, CI rehearsal of commit 9ce42af, behavioural
       ring). The sampled model
       carries the measured exit charge (0.69 fC at tt 27 °C) in every lock case
   * - E2
     - high
     - Icp hung on one 4-fin IBN diode and on weak-inversion rvt copies. One sigma (15 mV)
       on the diode alone moves Icp by ×1.26 to ×1.47 and ×0.65 to ×0.77 over six points,
       which takes bw_high at ff -40 °C to about 19.5 MHz and bw_low at ss 125 °C to about
       5.3 MHz (model estimate). No mismatch run looked at Icp's size.
     - Every device that sets Icp built from repeated units at moderate gm/ID, with Icp's
       three-sigma spread budgeted inside the bandwidth, peaking and lock rows.
     - Mismatch run prints Icp and its sigma; the model bench gives bw_low, bw_high, peaking
       and lock_time with Icp at ±3 sigma.
     - partly fixed, open (icp_spread): every device that sets Icp is drawn as one-fin units
       (two-fin at the source), which brought Icp's first-order sigma from 55 to 28 % at
       tt 27 °C; over eight seeds Icp's 3 sigma is 50.9, 65.5 and 37.7 % at tt 27, ss -40
       and ff 125 °C against 12 % (mismatch bench, schematic, development runs). The model
       bench prints bw, peaking and lock with Icp at ±3 sigma first order: at tt 27 °C
       16.5 to 21.8 MHz at +3 sigma and 1.54 to 1.88 MHz, unlocked, at -3 sigma (sampled
       model, development run). Icp's temperature slope still comes from weak-inversion rvt
       copies, and the two other slopes tried are in design failures 4.22 and 4.23
   * - E3
     - high
     - The preset budget has no mismatch term. Over the preset bench's eight seeds the
       sensor's error of Dc has a sigma of 5.3 % at tt 27 °C, 9.8 % at ss -40 °C and 2.9 % at
       ff 125 °C, and the code error reaches 3 codes at tt 27 °C and 6 at ss -40 °C, while
       the row judges the fixed seed only.
     - A reference ring whose offset averages over many more units or runs at a larger
       overdrive, so that the sensor's sigma of Dc is at most 1 %, and a mismatch term in the
       preset split.
     - make preset-seeds at the nine points with the sigma of Dc and the worst code error;
       the datasheet's split of the preset error with a mismatch term.
     - open: carried by the sensor step (sensor_mismatch in signoff/pending)
   * - E4
     - low
     - The flow's constraints put 4 fF on every output, while B4 drives about 160 fF of bank
       bit line and GEAR about 56 fF.
     - Output loads in the constraints from the netlists' gate and bit-line loads.
     - Flow rows (logic_route, logic_setup, logic_hold) with those loads.
     - fixed: flow/loads.py follows each output of pll_ctrl through the netlists and writes
       its largest and smallest load into the constraints from a per-fin charge measured
       with ngspice (BAND[4] 220.7 fF, BAND[3] 110.4 fF, SEN 49.9 fF, GEAR 1.1 fF after the
       ramped gear switch); flow/run.sh fails when the constraints no longer match the
       netlists. The flow gives 0 routing violations, setup slack 132.5 ps at the slow
       Liberty and hold slack 19.4 ps at the fast Liberty (flow bench, routed layout,
       development run on the merged logic, two threads)
