# ammratioring

ammratioring is the sampling-clock PLL of an 8-bit time-interleaved converter on the ASAP7
predictive FinFET kit. It is an integer-N charge-pump loop that multiplies a 250 MHz
reference by N = 14 to 24 (even) to 3.5 to 6.0 GHz. The oscillator is a three-stage
inverter ring on a regulated supply that follows the loop filter voltage, with a 5-bit
switched MOS-capacitor bank that sets the band. The band is preset before the loop closes,
without a reference, by a relative delay ratio sensor: two free-running rings of different
device kinds are counted against each other, and the ratio predicts the ring delay and so
the band code. A control logic block in SystemVerilog (pll_ctrl) sequences
calibration, preset, acquisition in a fast-lock gear, the band check and lock, and catches a
missing reference or a failed sensor. Its ports and registers are given in `doc/logic.rst`.

```
 REF ---> PFD --UP/DN--> CP ---> LPF --VCTRL--> LDO --VREG--> VCO (ring, bank) ---> LSH --+--> BUF ---> CKOUT
           ^                      ^     |                       ^ BAND[4:0]              |
           |                 PRE  |     +--> WIN ---> WLO, WHI                           |
           +----- FB <---- PDIV 7..12 <---- DIV2 <---------------------------------------+

 sensor:  LDO at VPRESET --> sring_ctl (plain)   --> LSH --> SDIV8 --> SCKC --+
                         --> sring_ref (stacked) --> LSH --> SDIV8 --> SCKR --+--> count ratio --> mapper --> BAND
```

## Results

The table gives the sign-off rows at the typical corner (tt, 0.70 V, 27 °C), N = 24, and their
range over the corner and temperature points that each row names. Each figure names the
bench that printed it and whether it comes from transistors (schematic) or the sampled model
with block parameters from schematic decks. The runs are listed under *Runs* below.

<!-- results-begin -->

Figures from the CI rehearsal of commit 9ce42af (.ci/run on a fresh clone, 8 cores),
schematic with junction areas.

| Row | Limit | Figure at tt 27 °C | Over the points the row names | Run | Source |
|---|---|---|---|---|---|
| Lowest band frequency at VPRESET (range_low) | at most 3.5 GHz | 2.80 GHz | 2.44 to 3.26 GHz at 9 points | ring | schematic |
| Highest band frequency at VPRESET (range_high) | at least 6 GHz | 8.31 GHz | 6.46 to 10.9 GHz at 9 points | ring | schematic |
| Least overlap of adjacent bands (band_overlap) | at least 20 % | 88.4 % | 85.3 to 91.8 % at 9 points | ring | schematic |
| Preset code error, worst over N, nominal and seed 1 (preset_band) | at most 1 code | 1 code | 0 to 3 codes at 9 points, unmet at tt -40 °C, ss -40 °C, ss 125 °C, ff -40 °C | preset | schematic |
| Lock time from a valid REF, worst (lock_time) | at most 1200 ns | 612 ns | 448 to 684 ns at 9 points | model | model |
| Least closed-loop bandwidth (bw_low) | at least 6 MHz | 8.31 MHz | 7.06 to 8.42 MHz at 9 points | model | model |
| Greatest closed-loop bandwidth (bw_high) | at most 15 MHz | 11.4 MHz | 10.3 to 12.9 MHz at 9 points | model | model |
| Closed-loop peaking (peaking) | at most 1.5 dB | 0.753 dB | 0.589 to 1.10 dB at 9 points | model | model |
| Reference spur (ref_spur) | at most -30 dBc | -59.1 dBc | -64.4 to -59.1 dBc at 3 points | loop, locked run | schematic, noiseless |
| Deterministic jitter, TIE peak to peak (det_jitter) | at most 5 ps | 2.05 ps | 1.26 to 2.05 ps at 3 points | loop, locked run | schematic, noiseless |
| Random jitter, 10 kHz to 125 MHz (random_jitter) | at most 4 ps | not judged at tt | 2.06 to 2.12 ps at 2 points | noise | estimate from schematic device noise and the model |
| Supply power at 6.0 GHz, sensor off (power) | at most 20 mW | 1.65 mW | judged at tt 27 °C only | loop, locked run | schematic |
| Held phase error at tt, last 10 reference cycles (lock_tt) | at most 10 ps | 2.78 ps | judged at tt 27 °C only | loop, settling and locked runs | schematic |
| Held phase error, last 10 reference cycles (lock_corners) | at most 10 ps | 2.78 ps | 1.93 to 4.34 ps at 3 points | loop, settling and locked runs | schematic |
| Model against transistors, phase step (model_agreement) | at most 20 % | 8.21 % | 2.75 to 10.2 % at 3 points | loop, locked run | schematic and model |
| Failed checks of the logic benches (logic_bench) | at most 0 checks | 0 checks | one logic bench run | rtl | RTL and model |
| Unknown outputs after reset (logic_reset) | at most 0 outputs | 0 outputs | one logic bench run | rtl | RTL |
| Routing violations of the logic (logic_route) | at most 0 violations | 0 violations | one flow run | flow | routed layout |
| Setup slack of the logic, slow corner (logic_setup) | at least 0 ps | 132 ps | one flow run, timed at the slow Liberty | flow | routed layout |
| Hold slack of the logic, fast corner (logic_hold) | at least 0 ps | 19.4 ps | one flow run, timed at the fast Liberty | flow | routed layout |
| Reference spur, stretch goal (ref_spur_stretch) | at most -35 dBc | -59.1 dBc | -64.4 to -59.1 dBc at 3 points | loop, locked run | schematic, noiseless |
| Largest sideband at k fref/8, window clock as in LOCKED (wck_sideband) | at most -30 dBc | -41.9 dBc | -45.1 to -41.9 dBc at 3 points | loop, locked run | schematic, noiseless |
| Preset code error at tt 27 °C, planted sensor fault's row (preset_band_tt) | at most 1 code | 1 code | judged at tt 27 °C only | preset | schematic |
| Greatest closed-loop bandwidth at tt 27 °C, planted bias fault's row (bw_high_tt) | at most 15 MHz | 11.4 MHz | judged at tt 27 °C only | model | model |

<!-- results-end -->

The loop rows run at tt 27 °C, ss 125 °C and ff -40 °C, each corner at its own supply and
spread, and the ring, preset and model rows at all three temperatures of each corner.
Random jitter is an estimate: the ring's impulse sensitivity from small charge kicks and
every source's .noise at its bias point, combined through the sampled model
(`doc/noise.rst`). Jitter and spur of the loop bench come from a noiseless transient, so
they are deterministic only. The logic's rows come from the kit's stock OpenROAD flow of
pll_ctrl, routed and timed at the slow and fast Liberty with a 5 % derate (`doc/flow.rst`).

The mapper is fitted at tt, ss and ff at 27 °C, each at its own supply (0.70, 0.665 and
0.735 V). These three are the fit points; the temperature ends, the other supplies and the
fixed mismatch seeds are checks, and the preset bench names which kind each point is. In the
preset bench Nr is extrapolated: the sensor transient runs until both dividers have shown
their first edges, the ring periods are fitted to the ring outputs' rising edges, and Nr is
counted as the logic counts it over divider edge trains carried on at eight ring periods
(`doc/sensor.rst`). `make sensor-window` runs the whole window in one
transient. It counted Nr = 278 at tt 27 °C against 279 extrapolated on an earlier sensor,
without junction areas and before the sensor had a regulator of its own, and it has not been
run on the present sensor (Nr 270 extrapolated at tt 27 °C).

The loop is judged by the two runs that the specification allows. The settling run has the
bias, window, PFD, pump, filter and regulator on transistors and a behavioural ring and
dividers fitted at the corner to the ring deck, which drives the ring through the ldo. The
logic pll_ctrl runs in Icarus through d_cosim from its re-acquire command at the preset code
(`doc/logic.rst`, section 8.1), so release, gear, window clock and band step come from the
logic itself. The run starts with a phase error and stops once LOCK has been high with GEAR
low for 17 reference cycles and GEAR has been low for 41. A run that reaches 600 reference
cycles after the release without that fails. The last ten cycles are held, after GEAR's
fall, and the gear exit's move is the largest change of FB minus REF over the 40 cycles
after the fall.
The locked run has the whole core on transistors (pll_core, its repeated
units merged): after a lead-in of about 4.5 reference cycles from the dividers' release it holds
ten cycles, over which the held error, the TIE, the spur and the power are measured, and then
REF moves 20 ps later with GEAR low. The comparison with the model uses that step: eight
cycles of FB minus REF on transistors against the sampled model's phase_step_response(), with
parameters that the same bench run measured through the model bench's characterise(), which
runs in a second process beside the calibration, ring fit and settling runs. The
settling tail is continued from the held cycles and subtracted, and the model's own offset is
removed.

Every transistor carries source and drain junction areas by one rule, defined once in
`netlist/junction.sp` and included by every deck ahead of the cells. ASAP7's BSIM-CMG model
cards set no junction parameters, so the model's defaults apply (CJS 5e-4 F/m², CJSWS
5e-10 F/m). Each source and drain is a diffusion nfin fin pitches wide and half a contacted
gate pitch long, with the fin pitch of 27 nm and the contacted gate pitch of 54 nm from
"ASAP7: A 7-nm FinFET Predictive Process Design Kit", section on front-end design rules. The
perimeter term dominates at about 27 aF a fin and terminal. Two devices of a stack that share
a diffusion count it once. `python3 bench/junction.py` and the tests check every transistor
line against the rule. `doc/sizing/junction.csv`, generated by `bench/sizing.py` at tt 27 °C
on a schematic device deck, shows what the rule adds: a 4-fin nmos_lvt holds 170 aF of drain capacitance against 46 aF
without junctions, and a 4-fin inverter into its copy slows from 4.0 to 5.6 ps. The sizing
tables of `doc/sizing/` are generated with the rule.

Rows that are not met or not built stand in `signoff/pending`, with their reasons.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first installs the Python packages
and runs the main job, the whole loop at the typical corner, printing its figures. The
second installs the same packages and passes the tests.

```
make main
make test
```

The project needs these tools on the machine: ngspice 45 with the OSDI BSIM-CMG model of
the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog 13, Python 3.11 (cocotb and the other
packages of `requirements.txt` are installed by `make`), GNU make, and `signoff`, the
project's sign-off command. `signoff run signoff/ammratioring.toml` runs every bench at every corner
and judges each figure against the locked limits. **Only a last line of `SIGNOFF PASS` is
signed off.** `SIGNOFF OPEN` means every failure is on the pending list.

Other targets, one corner at a time (`CORNER=tt|ss|ff`, `TEMP=-40|27|125`):

| Target | What it runs |
|---|---|
| `make loop` | loop bench (calibration, settling run, locked run) |
| `make ring` | ring bench, every code at VPRESET, VLO and VHI |
| `make preset` | preset bench, sensor and mapper against the ring's ideal code |
| `make model` | model bench: block decks at the corner, own ±3 sigma offsets, Icp at ±3 sigma and the pump at the fixed seed, then the sampled loop model over every N |
| `make noise` | random-jitter estimate at the corner: ring ISF from charge kicks, .noise of every source, the sampled model's transfer functions |
| `make rtl` | logic benches: Icarus reset test, cocotb cases around the sampled model, mapper check |
| `make rtl-tables` | regenerates `rtl/pll_ctrl_params.svh` from `model/plan.py` and the mapper table |
| `make sensor-fit` | the mapper fit, which regenerates `model/mapper_table.json` |
| `make sensor-check` | the fitted mapper at the other temperatures, supplies and one mismatch seed |
| `make sensor-window` | the sensor's whole count window in one transient |
| `make behavioural` | behavioural loop (model) that fixed the filter values |
| `make blocks` | the block benches, the enable, restorer and pump-offset benches among them |
| `make lpf-table` | the loop filter bench at the nine points, gear exit included, into doc/lpf.rst |
| `make mismatch` | regulator, comparator and pump offsets, Icp's spread and the sensor ratio's spread over eight fixed seeds (doc/mismatch.rst) |
| `make preset-seeds` | the preset bench over eight fixed mismatch seeds, without the supply ends |
| `make static-offset` | DC currents into the filter and the pump's net charge at the nine points (doc/static_offset.rst) |
| `make crossings` | each block's shortest bench at the four corner crossings (doc/crossings.rst) |
| `make sizing` | gm/ID, density, gain and inverter-delay tables in doc/sizing/ |
| `make plots` | `doc/tuning_tt.png` and `doc/lock_tt.png` from the ring and loop runs |
| `make flow` | the stock OpenROAD flow of pll_ctrl, routed violations and slack at the slow and fast Liberty (doc/flow.rst) |
| `make wire-doubled` | every row again with the wire load doubled to 0.30 fF, and the margin table doc/wire_load.rst |
| `make lock-band` | chosen band, ideal band, band steps and model lock time at the nine points (doc/lock_band.rst); `FROM=` reads the preset codes of a sign-off run |
| `make datasheet` | the results tables of doc/datasheet.rst and of this file from a sign-off run's values.csv |
| `make signoff` | the whole sign-off, as CI runs it |

## Runs

The figures above were printed by `signoff run` in a rehearsal of `.ci/run` on a fresh clone,
on the schematic netlists of this repository with the ASAP7 BSIM-CMG models in ngspice 45,
Icarus Verilog 13 with cocotb for the logic, and the kit's stock OpenROAD flow for its
layout. The same benches run alone at one point with the make targets above. `.ci/run`
prints every run's CPU, the planted faults' reruns and the sum of the whole run. The rehearsal
that the tables come from, of commit 9ce42af, took 2731 s on 8 cores and 218.9 CPU-minutes,
tests and faults included (sign-off runs 184.8 CPU-minutes, fault reruns 31.9), which is over
the 200 CPU-minutes aimed at (signoff/pending, ci_cpu). The CPU column gives the range over the
points of each bench there. The same benches read 15 to 30 % more CPU on a busy machine than
on a quiet one, so the sums move with the machine.

| Run | Command | Points | CPU a point |
|---|---|---|---|
| ring | `make ring CORNER=tt` | every corner and temperature | 160 to 192 s |
| preset | `make preset CORNER=tt` | every corner and temperature | 125 to 201 s |
| model | `make model CORNER=tt` | every corner and temperature | 183 to 209 s |
| noise | `make noise CORNER=ss TEMP=125` | ss at -40 and 125 °C | 328 to 343 s |
| loop | `make loop CORNER=tt` | tt, ss, ff | 1331 s at tt, 1243 s at ss, 1610 s at ff (settling run again at trtol 2) |
| rtl | `make rtl` | once | 37 s |
| flow | `make flow` | once | 1429 s (four threads) |

Each planted fault reruns only the row that it is aimed at, at the points that row names.
The rehearsal's reruns are given in the next table.

| Fault | Row | Rerun | CPU |
|---|---|---|---|
| sensor_ref_stages | preset_band_tt (code error 7 against 1) | preset at tt 27 °C | 204 s |
| bias_mirror_ratio | bw_high_tt (26.8 MHz against 15) | model at tt 27 °C | 221 s |
| logic_missing_ref | case outage_n14 fails | one logic bench case | seconds |
| flow_hold_repair | logic_hold (-111.8 ps) | whole flow | 1491 s (four threads) |

Longer runs outside CI are listed below.

| Run | Command | Points | CPU a point |
|---|---|---|---|
| wire-doubled | `make wire-doubled` | every row at 0.30 fF (outside CI, last run before the junction design) | 131 CPU-minutes in all |
| lock-band | `make lock-band FROM=...` | nine points, codes from a sign-off run (outside CI, last run before the junction design) | 58 to 65 s |
| mismatch | `make mismatch CORNER=tt` | tt 27, ss -40 and ff 125 °C, eight seeds (outside CI, doc/mismatch.rst, section 2) | 1061 to 1098 s |
| lpf-table | `make lpf-table` | the nine points (outside CI, doc/lpf.rst) | 25 to 39 s |
| behavioural | `make behavioural` | Kvco/f 4 to 6.7 per volt, N 14 and 24, R and C spread | seconds |

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a cell, `pll_top.sp` (core, sensor and top), `wire.sp` and `wire_doubled.sp` |
| `rtl/` | the control logic pll_ctrl in SystemVerilog, one module a file, and its generated parameters |
| `tb/` | Icarus reset test, cocotb cases closed around the sampled model, mapper testbench |
| `bench/` | sign-off benches (`ring.py`, `preset.py`, `model.py`, `loop.py`, `rtl.py`), the mapper fit, block benches, the ngspice runner |
| `model/` | measurement code, sampled loop model, behavioural loop, sensor mapper and its generated table, the logic's parameter generator |
| `flow/` | the OpenROAD flow script of the logic, its configuration and constraints |
| `tests/` | pytest tests of the measurement code, mapper, runner, loop models and logic bench; `tests/faults/` holds the planted faults |
| `signoff/` | configuration, locked limits copy, pending list |
| `doc/` | datasheet and its generator, logic datasheet, flow, wire-load and lock tables, design review table, design failures, plots and their generator |

The reference document for the band preset is "An All-Digital Clock Generator Using
Relative Delay Ratio Modeling" (Sun et al., Microelectronics & Computer, 2017), sections
2.2 to 4.
