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

RESULTS_TABLE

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

RUNS_TABLE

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
