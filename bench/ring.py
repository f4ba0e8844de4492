#!/usr/bin/env python3
# ==========================================================================================
# ring.py  ring oscillator tuning table over band codes
# ==========================================================================================
"""Sign-off bench ring: python3 bench/ring.py --corner tt [--temp T].

The preset bench imports tuning() and ideal_code() from here.
"""

import argparse
import copy
import csv
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import spicelib  # noqa: E402
from model import measure, plan  # noqa: E402

STEP = 2e-12
EDGE = 20e-12
START = 0.3e-9
WARMUP = 8.0e-9
STOP_MARGIN = 1.5
MIN_PERIODS = 2

# A code holds for whole slots of four ring cycles and is measured over the last two cycles
# of its last slot. The band bits come from kit-size drivers, and a rising bit line settles
# slowly while the bank's channels form, so a change of a high bit gets more slots. At ff
# -40 C a change of B4 took 10 cycles to settle to 0.05 %, B3 7 cycles and B2 5 cycles.
SLOT_CYCLES = 4
SETTLE_SLOTS = (1, 1, 2, 2, 3)
FINE_STEP = 1e-12
OPERATING_POINT_FAILURE = "Transient op failed"
VREG_DRIFT_MAX = 2e-3
TARGET_LOW_HZ = plan.target_hz(min(plan.N_VALUES))
TARGET_HIGH_HZ = plan.target_hz(max(plan.N_VALUES))


# ------------------------------------------------------------------------------------------
# Cells and loads
# ------------------------------------------------------------------------------------------

def present(name):
    return (spicelib.ROOT / "netlist" / f"{name}.sp").exists()


def cells():
    return ["bias", "ldo", "vco", "lsh"] + [name for name in ("div2", "buf") if present(name)]


def merged(workspace):
    """The workspace with repeated units merged, since the regulator holds hundreds of them."""
    path = workspace.folder / "ring_cells_merged.spice"
    if Path(workspace.netlist) == path:
        return workspace
    path.write_text(spicelib.merge_parallel(Path(workspace.netlist).read_text()))
    view = copy.copy(workspace)
    view.netlist = path
    return view


def load_text():
    """The divider and output buffer on the restorer, or copies of their inputs where missing."""
    lines = []
    if present("div2"):
        lines += ["Xdiv2   vdd 0 ckv vdd q2 q2b div2",
                  "Cq2     q2     0      {cwire}",
                  "Cq2b    q2b    0      {cwire}"]
    else:
        lines += ["Ndivp   ckd    ckv    vdd    vdd   pmos_lvt l=20n nfin=4",
                  "Ndivn   ckd    ckv    0      0     nmos_lvt l=20n nfin=5",
                  "Cckd    ckd    0      {cwire}"]
    if present("buf"):
        lines += ["Xbuf    vdd 0 ckv ckout buf",
                  "Xload   ckout  0      sampling_load"]
    else:
        lines += ["Nbufp   ckb    ckv    vdd    vdd   pmos_lvt l=20n nfin=4",
                  "Nbufn   ckb    ckv    0      0     nmos_lvt l=20n nfin=4",
                  "Cckb    ckb    0      {cwire}"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

def period_estimate(vreg, code):
    """A generous period for bounding the run's length, never used as a result.

    It bounds the slowest corner at each VREG: ss at -40 C below VPRESET and at 125 C
    above it. Code 31 is up to 3.8 times slower than code 0 (ff, -40 C, VLO).
    """
    ratio = 0.4275 / max(vreg, 0.25)
    fastest = max(160e-12 * ratio ** 3.8, 150e-12 * ratio ** 2.2)
    return fastest * (1.0 + 3.0 * code / 31)


def settle_slots(previous, code):
    """Slots that a code holds after the previous one, set by the highest bit that changes."""
    changed = previous ^ code
    return SETTLE_SLOTS[changed.bit_length() - 1] if changed else 1


def slots_held(codes):
    """Slots of each code of the sequence; the first is settled in the warm-up."""
    codes = list(codes)
    return [1] + [settle_slots(previous, code) for previous, code in zip(codes, codes[1:])]


def time_bound(vreg, codes):
    """Latest end of the sequence, after which a run that has not finished it fails."""
    held = slots_held(codes)
    return WARMUP + STOP_MARGIN * SLOT_CYCLES * sum(slots * period_estimate(vreg, code)
                                                    for slots, code in zip(held, codes))


def state_table(codes):
    """d_state table clocked every half slot, which steps the band code and then raises DONE.

    Outputs are B0..B4, DONE and MARK. State 0 holds the first code through the warm-up.
    Each code then holds its slots, two states a slot, and MARK is high in the first half
    of its first slot only, so MARK rises once a code however long it is held and the
    last state's MARK closes the last code.
    """
    def outputs(code, done, mark):
        bits = [(code >> bit) & 1 for bit in range(plan.BAND_BITS)] + [done, mark]
        return " ".join(f"{bit}s" for bit in bits)

    codes = list(codes)
    states = [(codes[0], 0, 0)]
    for code, slots in zip(codes, slots_held(codes)):
        states += [(code, 0, 1)] + [(code, 0, 0)] * (2 * slots - 1)
    states.append((codes[-1], 1, 1))
    lines = []
    for index, (code, done, mark) in enumerate(states):
        following = min(index + 1, len(states) - 1)
        lines += [f"{index} {outputs(code, done, mark)} 0 -> {following}", f"  1 -> {following}"]
    return "\n".join(lines) + "\n"


def sequencer(vdd, states):
    """Band bits stepped by the ring itself, every half slot of the restorer output.

    The count starts on the first rising edge after the warm-up, through a flop clocked on
    the falling edge, so the first slot is whole. The bits leave through dac bridges into
    the kit-size drivers, as the logic drives them, and MARK leaves as the slot clock.
    """
    names = [f"b{bit}s" for bit in range(plan.BAND_BITS)]
    return f"""
Vseq    seqs   0      pwl(0 0 {WARMUP * 1e12:.1f}p 0 {(WARMUP + EDGE) * 1e12:.1f}p {{vdd}})
Vone    ones   0      {{vdd}}
Aseqin  [ckv seqs ones] [ckd seqa one] seqadc
Ackn    ckd    ckdn   seqinv
Aseqff  seqa   ckdn   null   null  seqon  null  seqdff
Agate   [ckd seqon] slotin seqand
Adiv    slotin half   seqdiv
Astate  [one]  half   null   [{' '.join(f"{name}d" for name in names)} doned markd] seqstate
Adac    [{' '.join(f"{name}d" for name in names)} doned markd] [{' '.join(names)} dones slots] seqdac
{chr(10).join(f"Xd{name[:-1]}    {name}    {name[:-1]}     vddb   0     drive" for name in names)}
.model seqadc   adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)
.model seqinv   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model seqdff   d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model seqand   d_and(rise_delay=1e-12 fall_delay=1e-12)
.model seqdiv   d_fdiv(div_factor={SLOT_CYCLES // 2} high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model seqstate d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="{states}" reset_state=0)
.model seqdac   dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise={EDGE:.3e} t_fall={EDGE:.3e})
"""


def deck_body(vctrl, vdd, codes, states, wave, step=STEP, guess=""):
    stop = time_bound(vctrl, codes)
    return f"""
{spicelib.BENCH_PARTS}

* supplies, enables and band bits
Vdd     vdd    0      {{vdd}}
Vddb    vddb   0      {{vdd}}
Vens    ens    0      {{vdd}}
Ren     ens    en     100
Vvcoens vcoens 0      pwl(0 0 {START * 1e12:.1f}p 0 {(START + EDGE) * 1e12:.1f}p {{vdd}})
Rvcoen  vcoens vcoen  100
{sequencer(vdd, states)}
* VCTRL held as the filter node holds it
Vctrls  vctrls 0      {vctrl:.6f}
Rctrl   vctrls vctrl  {plan.R_OHM:g}
Cctrl   vctrl  0      {plan.C2_F:g}

* regulator, with the ring and its restorer behind a zero-volt ammeter
Xbias   vdd 0 en ibp ibn bias
Xldo    vdd 0 en vctrl vreg ibn ldo
Vring   vreg   vregr  0
Xvco    vregr 0 vcoen b0 b1 b2 b3 b4 p0 p1 p2 vco
Xlsh    vdd 0 vregr p0 ckv lsh

* loads
{load_text()}

* wire load
Cibp    ibp    0      {{cwire}}
Cibn    ibn    0      {{cwire}}
Cvreg   vreg   0      {{cwire}}
Cp0     p0     0      {{cwire}}
Cp1     p1     0      {{cwire}}
Cp2     p2     0      {{cwire}}
Cckv    ckv    0      {{cwire}}

* The bank's devices hold source, drain and well on one net, and the model's internal nodes
* of such a device have no DC path, so the operating point needs a shunt.
.options method=trap rshunt=1e10
{guess}
.tran {step * 1e12:g}p {stop * 1e12:.3f}p 0 {step * 1e12:g}p
.control
stop when v(dones) > {0.9 * vdd:.4f}
run
wrdata {wave} v(ckv) i(vring) v(vreg) v(slots)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def timed_rises(rises, slot):
    """The last MIN_PERIODS + 1 rising edges inside a slot, the cycles that a code is timed on."""
    start, stop = slot
    inside = rises[(rises > start) & (rises < stop)]
    if inside.size < MIN_PERIODS + 1:
        raise spicelib.SimulationError(
            f"{inside.size} rising edges in the slot at {start * 1e9:.3f} ns, {MIN_PERIODS + 1} needed")
    return inside[-(MIN_PERIODS + 1):]


def slot_figures(time, output, current, vreg, threshold, slot):
    """Frequency, mean ring current, duty and mean VREG over the last MIN_PERIODS cycles of a slot.

    A slot starts just after the edge on which its code was switched, and the cycles before
    the last ones carry the band bits' settling.
    """
    start, stop = slot
    rises = timed_rises(measure.edge_times(time, output, threshold, "rise"), slot)
    falls = measure.edge_times(time, output, threshold, "fall")
    frequency = measure.frequency(rises)

    # whole cycles between the first and last rising edge
    inside = (time >= rises[0]) & (time <= rises[-1])
    span = rises[-1] - rises[0]
    mean_current = np.trapezoid(current[inside], time[inside]) / span
    mean_vreg = np.trapezoid(vreg[inside], time[inside]) / span
    period = 1 / frequency
    highs = [fall - rise for rise in rises[:-1] for fall in falls[(falls > rise) & (falls < rise + period)]]
    duty = float(np.mean(highs)) / period
    return frequency, mean_current, duty, mean_vreg


def operating_guesses(vctrl, vdd):
    """VREG held at VCTRL in the operating point, then guesses for the restorer's output too.

    With the ring stopped the regulator sees only its own minimum load, and the pass device's
    leakage lifts VREG towards VDD at hot fast corners (0.72 V at ff 125 C), which the
    running ring would take about 15 ns to pull down. VREG starts at VCTRL instead.
    """
    held = f".ic v(vreg)={vctrl:.6f} v(vregr)={vctrl:.6f}"
    return (held,
            f"{held}\n.nodeset v(ckv)={vdd:g} v(ckout)={vdd:g}",
            f"{held}\n.nodeset v(ckv)={vdd / 2:g} v(ckout)={vdd:g}")


def check_settled(time, vreg, slot):
    """VREG must not move by more than VREG_DRIFT_MAX across the first code's slot."""
    start, stop = slot
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise spicelib.SimulationError(f"no VREG samples in the slot at {start * 1e9:.3f} ns")
    quarter = (stop - start) / 4
    first = vreg[inside & (time < start + quarter)].mean()
    last = vreg[inside & (time > stop - quarter)].mean()
    if abs(last - first) > VREG_DRIFT_MAX:
        raise spicelib.SimulationError(f"VREG moved {(last - first) * 1e3:.1f} mV in the first slot, still settling")


def slot_bounds(time, clock, threshold, count):
    """Rising edges of the slot clock, the bounds of count codes held; any other number fails."""
    edges = measure.edge_times(time, clock, threshold, "rise")
    if edges.size != count + 1:
        raise spicelib.SimulationError(f"{edges.size} slot clock edges, {count + 1} expected: the code "
                                       "sequence did not finish within the run")
    return list(zip(edges[:-1], edges[1:]))


def sweep(workspace, vctrl, codes, name):
    """Frequency, ring current, output duty and VREG of every code at one VCTRL, one transient.

    The ring sits on VREG from the regulator and bias cell, whose input is VCTRL, so the
    workspace must hold the cells that cells() lists. Each code gives one row, taken after
    the slots that settle_slots() gives it.
    """
    workspace = merged(workspace)
    vdd = workspace.point.vdd
    codes = list(codes)
    states = f"{name}_states.txt"
    (workspace.folder / states).write_text(state_table(codes))
    wave = f"{name}_wave.txt"
    title = f"ring tuning at VCTRL {vctrl:.4f} V, {workspace.point}"
    # The kit model now and then stalls the step control on a slow edge at the restorer input,
    # so a stalled run is repeated once with a 1 ps step. The operating point fails at some
    # corners for no clear reason (the gate-only devices' internal nodes show as singular), so
    # a failed one is tried again with guesses for the restorer's output.
    for guess in operating_guesses(vctrl, vdd):
        try:
            workspace.simulate_finer(name, title,
                                     lambda step: deck_body(vctrl, vdd, codes, states, wave, step, guess),
                                     (STEP, FINE_STEP))
            break
        except spicelib.SimulationError as error:
            if OPERATING_POINT_FAILURE not in str(error) or guess == operating_guesses(vctrl, vdd)[-1]:
                raise
            print(f"note: {name} found no operating point, tried again with node guesses", flush=True)
    data = spicelib.read_wrdata(workspace.folder / wave, ["out", "current", "vreg", "slot"])
    slots = slot_bounds(data["time"], data["slot"], vdd / 2, len(codes))
    check_settled(data["time"], data["vreg"], slots[0])
    figures = [slot_figures(data["time"], data["out"], data["current"], data["vreg"], vdd / 2, slot)
               for slot in slots]
    return np.array(figures)


def tuning(workspace, vctrl_volts, codes):
    """Frequency in Hz of every code at every VCTRL, as an array [vctrl][code]."""
    codes = list(codes)
    table = [sweep(workspace, vctrl, codes, f"ring_{index}")[:, 0] for index, vctrl in enumerate(vctrl_volts)]
    return np.array(table)


def ideal_code(table_at_vpreset, target_hz):
    """The code whose frequency at VPRESET is nearest the target."""
    table = np.asarray(table_at_vpreset, dtype=float)
    return int(np.argmin(np.abs(table - target_hz)))


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------

def reaching(low, high):
    """Codes whose band, from VLO to VHI, reaches into the target range."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2 or not np.all(np.isfinite(low + high)):
        raise spicelib.SimulationError("band edges must be two equal rows of finite frequencies")
    return (high >= TARGET_LOW_HZ) & (low <= TARGET_HIGH_HZ)


def overlap_min_pct(low, high):
    """Least overlap of adjacent bands that reach the target range, percent of the smaller span."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    reach = reaching(low, high)
    overlaps = []
    for code in range(low.size - 1):
        if not (reach[code] or reach[code + 1]):
            continue
        shared = min(high[code], high[code + 1]) - max(low[code], low[code + 1])
        span = min(high[code] - low[code], high[code + 1] - low[code + 1])
        overlaps.append(100 * shared / span)
    if not overlaps:
        raise spicelib.SimulationError("no band reaches the target range")
    return min(overlaps)


def code_steps_pct(preset):
    """Frequency step from each code to the next at VPRESET, percent of the slower one."""
    preset = np.asarray(preset, dtype=float)
    if preset.ndim != 1 or preset.size < 2 or not np.all(preset > 0):
        raise spicelib.SimulationError("code steps need two or more positive frequencies")
    return 100 * (preset[:-1] / preset[1:] - 1)


def used_steps_pct(low, preset, high):
    """Smallest and largest code step between two codes that both reach the target range."""
    reach = reaching(low, high)
    steps = code_steps_pct(preset)
    used = steps[reach[:-1] & reach[1:]]
    if used.size == 0:
        raise spicelib.SimulationError("no two adjacent bands reach the target range")
    return float(used.min()), float(used.max())


def gain_over_f(low, preset, high, vlo, vhi):
    """Kvco/f per volt of VCTRL for each code, from VLO to VHI and over the VPRESET frequency."""
    low, preset, high = (np.asarray(row, dtype=float) for row in (low, preset, high))
    if not vhi > vlo or not np.all(preset > 0):
        raise spicelib.SimulationError("Kvco/f needs VHI above VLO and positive frequencies")
    return (high - low) / (vhi - vlo) / preset


def margins_pct(preset):
    """Distance of the fastest code above and the slowest code below the target range, percent."""
    preset = np.asarray(preset, dtype=float)
    if preset.size == 0 or not np.all(preset > 0):
        raise spicelib.SimulationError("margins need positive frequencies")
    return 100 * (preset.max() / TARGET_HIGH_HZ - 1), 100 * (1 - preset.min() / TARGET_LOW_HZ)


def probe(workspace, vpreset, codes, started):
    """A few codes at VPRESET, for runs away from the sign-off corners."""
    try:
        result = sweep(workspace, vpreset, codes, "ring_probe")
    except (spicelib.SimulationError, measure.MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    for code, row in zip(codes, result):
        print(f"# code {code}: {row[0] / 1e9:.4f} GHz, duty {row[2]:.4f}")
    spicelib.figure("fmin_ghz", result[:, 0].min() / 1e9)
    spicelib.figure("fmax_ghz", result[:, 0].max() / 1e9)
    spicelib.figure("duty_min", result[:, 2].min())
    spicelib.figure("duty_max", result[:, 2].max())
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    return 0


def main():
    started = time.process_time()
    parser = spicelib.add_point_options(argparse.ArgumentParser(description=__doc__.splitlines()[0]))
    parser.add_argument("--codes", help="only these codes (comma separated), at VPRESET alone")
    arguments = parser.parse_args()
    point = spicelib.point_from(arguments)
    folder = spicelib.run_folder("vco_ring", point)
    workspace = spicelib.Workspace(folder, point, cells=cells(), merged=True)
    for name in ("div2", "buf"):
        if not present(name):
            print(f"note: netlist/{name}.sp missing, the restorer drives a copy of its input instead")

    low, preset, high = plan.window(point.vdd)[0], plan.vpreset(point.vdd), plan.window(point.vdd)[1]
    if arguments.codes:
        return probe(workspace, preset, [int(code) for code in arguments.codes.split(",")], started)
    codes = list(plan.CODES)
    try:
        results = [sweep(workspace, vctrl, codes, f"ring_{name}")
                   for vctrl, name in ((low, "vlo"), (preset, "vpreset"), (high, "vhi"))]
    except (spicelib.SimulationError, measure.MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    table = np.array([result[:, 0] for result in results])
    try:
        steps = code_steps_pct(table[1])
        used_step_min, used_step_max = used_steps_pct(table[0], table[1], table[2])
        overlap = overlap_min_pct(table[0], table[2])
        gains = gain_over_f(table[0], table[1], table[2], low, high)
        top_margin, bottom_margin = margins_pct(table[1])
    except spicelib.SimulationError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    in_use = reaching(table[0], table[2])
    nearest = ideal_code(table[1], TARGET_HIGH_HZ)
    currents = np.concatenate([result[:, 1] for result in results])

    with open(folder / "ring_tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "f_vlo_hz", "f_vpreset_hz", "f_vhi_hz", "kvco_over_f_per_v", "duty_vpreset",
                         "i_vreg_vpreset_a", "vreg_vpreset_v"])
        for code in codes:
            writer.writerow([code, f"{table[0, code]:.6e}", f"{table[1, code]:.6e}", f"{table[2, code]:.6e}",
                             f"{gains[code]:.4f}", f"{results[1][code, 2]:.4f}", f"{results[1][code, 1]:.6e}",
                             f"{results[1][code, 3]:.6f}"])

    spicelib.figure("fmin_ghz", table[1].min() / 1e9)
    spicelib.figure("fmax_ghz", table[1].max() / 1e9)
    spicelib.figure("fmax_margin_pct", top_margin)
    spicelib.figure("fmin_margin_pct", bottom_margin)
    spicelib.figure("overlap_min_pct", overlap)
    spicelib.figure("step_min_pct", steps.min())
    spicelib.figure("step_max_pct", steps.max())
    spicelib.figure("step_used_min_pct", used_step_min)
    spicelib.figure("step_used_max_pct", used_step_max)
    spicelib.figure("kvco_per_v", gains[nearest])
    spicelib.figure("kvco_over_f_min_per_v", gains[in_use].min())
    spicelib.figure("kvco_over_f_max_per_v", gains[in_use].max())
    spicelib.figure("fmin_window_ghz", table[0].min() / 1e9)
    spicelib.figure("fmax_window_ghz", table[2].max() / 1e9)
    spicelib.figure("ring_current_ma", results[1][nearest, 1] * 1e3)
    spicelib.figure("ring_current_min_ma", currents.min() * 1e3)
    spicelib.figure("ring_current_max_ma", currents.max() * 1e3)
    spicelib.figure("vreg_offset_mv", (results[1][nearest, 3] - preset) * 1e3)
    spicelib.figure("duty_min", min(result[:, 2].min() for result in results))
    spicelib.figure("duty_max", max(result[:, 2].max() for result in results))
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
