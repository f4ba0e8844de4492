# ammratioring

ammratioring is the sampling-clock PLL of an 8-bit time-interleaved converter on the ASAP7
predictive FinFET kit. It is an integer-N charge-pump loop that multiplies a 250 MHz
reference by N = 14 to 24 (even) to 3.5 to 6.0 GHz. The oscillator is a three-stage
inverter ring on a regulated supply that follows the loop filter voltage, with a 5-bit
switched MOS-capacitor bank that sets the band. The band is preset before the loop closes,
without a reference, by a relative delay ratio sensor: two free-running rings of different
device kinds are counted against each other, and the ratio predicts the ring delay and so
the band code.

```
 REF ---> PFD --UP/DN--> CP ---> LPF --VCTRL--> LDO --VREG--> VCO (ring, bank) ---> LSH --+--> BUF ---> CKOUT
           ^                      ^     |                       ^ BAND[4:0]              |
           |                 PRE  |     +--> WIN ---> WLO, WHI                           |
           +----- FB <---- PDIV 7..12 <---- DIV2 <---------------------------------------+

 sensor:  LDO at VPRESET --> sring_ctl (plain)   --> LSH --> SDIV8 --> SCKC --+
                         --> sring_ref (stacked) --> LSH --> SDIV8 --> SCKR --+--> count ratio --> mapper --> BAND
```

## Results

The table gives the figures of the sign-off rows at the typical corner (tt, 0.70 V,
27 °C), N = 24. Each figure names the bench and run that printed it and says whether it
comes from transistors (schematic) or the model. The runs are listed under *Runs* below.

| Row | Limit | tt figure | Run | Source |
|---|---|---|---|---|
| Lowest band frequency at VPRESET (range_low) | at most 3.5 GHz | 2.68 GHz | ring | schematic |
| Highest band frequency at VPRESET (range_high) | at least 6.0 GHz | 9.16 GHz | ring | schematic |
| Least overlap of adjacent bands (band_overlap) | at least 20 % | 90.2 % | ring | schematic |
| Preset code error, worst over N (preset_band) | at most 1 code | 0 codes | preset | schematic |
| Held phase error, last 10 reference cycles (lock_tt) | at most 10 ps | 5.99 ps | loop, settling and locked | schematic, see below |
| Supply power at 6.0 GHz, sensor off (power) | at most 20 mW | 1.67 mW | loop, locked | schematic |
| Reference spur (ref_spur) | at most -30 dBc | -47.7 dBc | loop, locked | schematic, noiseless |
| Deterministic jitter, TIE peak to peak (det_jitter) | at most 5 ps | 7.5 (unmet) ps | loop, locked | schematic, noiseless |
| Closed-loop bandwidth, least and greatest | 6 to 15 MHz | 7.8 to 14.9 MHz | behavioural | model, not yet a sign-off figure |
| Closed-loop peaking | at most 1.5 dB | 1.29 dB | behavioural | model, not yet a sign-off figure |

The ring rows hold at every corner and temperature end. Over the nine points the slowest
code reaches at most 3.09 GHz (ff 125 °C) and the fastest at least 7.00 GHz (ss -40 °C),
both at VREG = VPRESET. The preset row holds at the three 27 °C points only.

The held phase error is the larger of two runs, as the specification allows where the whole
loop can't settle on transistors within 30 minutes a corner. The settling run (transistor
bias, window, PFD, pump, filter and regulator, behavioural ring and dividers fitted to the
ring bench at the preset code) starts 1 ns out of phase and locks in 498 ns with a held
error of 5.54 ps. The locked run (the whole core on transistors, 774 devices, for ten
reference cycles started in lock) holds 5.99 ps, with 24 output cycles per FB period
and a filter correction of the right sign. Jitter and spur figures come from a noiseless
transient, so they are deterministic only. The settling figures are from the loop bench in
`.ci/run`; the locked-run figures are from the locked stage run alone at this commit, started
from the trimmed state of that tt run, because the full bench run in `.ci/run` had the
earlier locked stage whose pump enable threw the loop out of lock (design failures, 1.5).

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
the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3.11, GNU make, and `signoff`, the project's
sign-off command. `signoff run signoff/ammratioring.toml` runs every bench at every corner
and judges each figure against the locked limits. **Only a last line of `SIGNOFF PASS` is
signed off.** `SIGNOFF OPEN` means every failure is on the pending list.

Other targets, one corner at a time (`CORNER=tt|ss|ff`, `TEMP=-40|27|125`):

| Target | What it runs |
|---|---|
| `make loop` | loop bench (calibration, settling run, locked run) |
| `make ring` | ring bench, every code at VPRESET, VLO and VHI |
| `make preset` | preset bench, sensor and mapper against the ring's ideal code |
| `make sensor-fit` | the mapper fit, which regenerates `model/mapper_table.json` |
| `make behavioural` | behavioural loop (model) that fixed the filter values |
| `make blocks` | the block benches |
| `make plots` | `doc/tuning_tt.png` and `doc/lock_tt.png` from the ring and loop runs |
| `make signoff` | the whole sign-off, as CI runs it |

## Runs

The figures above were printed by these runs. All ran on the schematic netlists of this
repository with the ASAP7 BSIM-CMG models in ngspice 45.

| Run | Command | Corner | CPU |
|---|---|---|---|
| ring | `signoff run` in `.ci/run` (bench ring), and `make ring CORNER=tt` | every corner and temperature | 153 s at tt |
| preset | `signoff run` in `.ci/run` (bench preset), and `make preset CORNER=tt` | every corner and temperature | 199 s at tt |
| loop | `signoff run` in `.ci/run` (bench loop) | tt, ss, ff | about 3900 s at tt |
| behavioural | `make behavioural` | Kvco/f 4 to 6.7 per volt, N 14 and 24, R and C spread | seconds |

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a cell, `pll_top.sp` (core, sensor and top), `wire.sp` |
| `bench/` | sign-off benches (`ring.py`, `preset.py`, `loop.py`), block benches, the ngspice runner |
| `model/` | measurement code, behavioural loop, sensor mapper and its generated table |
| `tests/` | pytest tests of the measurement code, mapper, runner and loop model |
| `signoff/` | configuration, locked limits copy, pending list |
| `doc/` | design review table, design failures, plots and their generator |

The reference document for the band preset is "An All-Digital Clock Generator Using
Relative Delay Ratio Modeling" (Sun et al., Microelectronics & Computer, 2017), sections
2.2 to 4.
