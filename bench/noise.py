#!/usr/bin/env python3
# ==========================================================================================
# noise.py  random-jitter estimate from ISF and device noise
# ==========================================================================================
"""Sign-off bench noise: python3 bench/noise.py --corner ss [--temp T].

ngspice devices are silent in transient, so every figure here is an estimate: time
sensitivities from charge kicks and a supply step, device noise from .noise at bias points,
combined through the sampled loop model measured at the same corner.
"""

import argparse
import csv
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import model as model_bench  # noqa: E402
from bench import junction, ring, spicelib  # noqa: E402
from bench.blocks import ldo as ldo_bench  # noqa: E402
from model import measure, noise, plan, sampled  # noqa: E402

N_VALUES = (24, 14)
NODES = ("p0", "p1", "p2")
KICKS_PER_NODE = 12
KICK_SPACING = 7
KICK_SETTLE = 2.0
KICK_WIDTH = 1 / 40
# 1 fC left the 2x kick 10.3 % off linear at ss 125 C, N 24, on the repeated-unit regulator
KICK_CHARGE_AT_6GHZ = 0.5e-15
LINEARITY_RATIO = 2.0
LINEARITY_MAX = 0.10
LINEARITY_PHASES = (0.3, 0.8)
ISF_HARMONICS = 5
STEPS_PER_CYCLE = 100
WARMUP = 5e-9
PERIOD_RUN_CYCLES = 12
LOCK_STEPS = 4
LOCK_TOLERANCE = 0.002
BANK_STEP = 0.010
BANK_SETTLE_PERIODS = 3
BANK_PERIODS = 10
PHASES = 16
NOISE_SWEEP = "dec 10 1k 10g"
GRID = noise.band_grid(points=400)
SUPPLY_REFERENCE = 1e-9

# Logic stages on each path, as (name, PMOS fins, NMOS fins). TSPC stages count as
# inverters of their widest device, which overstates their current noise a little.
LSH_STAGES = (("lsh input", 4, 4), ("lsh restorer", 2, 2), ("lsh nor", 4, 4), ("lsh output", 6, 6))
BUF_STAGES = (("buf 1", 2, 2), ("buf 2", 6, 6), ("buf 3", 20, 18), ("buf 4", 64, 54))
DIVIDER_STAGES = (("div2 a", 1, 1), ("div2 b", 1, 2), ("div2 q", 2, 2), ("pdiv clock 1", 2, 2),
                  ("pdiv clock 2", 4, 4), ("pdiv retime a", 1, 1), ("pdiv retime b", 1, 1),
                  ("pdiv fb", 3, 3))
PFD_STAGES = tuple((f"pfd {side} {index}", 2, 2) for side in ("ref", "fb") for index in (1, 2, 3)) + \
    (("pfd up", 4, 4), ("pfd dn", 4, 4))

SOURCES = ("ring", "ldo", "r", "cp", "dividers", "buffer", "supply")


# ------------------------------------------------------------------------------------------
# Kick transient
# ------------------------------------------------------------------------------------------
def kick_plan(start, period, charge):
    """Kicks as (node index, time, charge): KICKS_PER_NODE evenly spread phases on every node
    in turn, then pairs of one and LINEARITY_RATIO charges on p0 at the same phase."""
    kicks = []
    for index in range(KICKS_PER_NODE * len(NODES)):
        phase = (index // len(NODES) + 0.5) / KICKS_PER_NODE
        kicks.append((index % len(NODES), start + (index * KICK_SPACING + phase) * period, charge))
    for phase in LINEARITY_PHASES:
        for ratio in (1.0, LINEARITY_RATIO):
            slot = len(kicks)
            kicks.append((0, start + (slot * KICK_SPACING + phase) * period, ratio * charge))
    return kicks


def kick_sources(kicks, period):
    """One PWL current source a node, triangles of the given charge into the node."""
    width = KICK_WIDTH * period
    lines = []
    for node, name in enumerate(NODES):
        points = []
        for where, time, charge in kicks:
            if where != node:
                continue
            peak = 2 * charge / width
            points += [f"{(time - width / 2) * 1e12:.4f}p 0", f"{time * 1e12:.4f}p {peak:.6g}",
                       f"{(time + width / 2) * 1e12:.4f}p 0"]
        source = f"pwl(0 0 {' '.join(points)})" if points else "0"
        lines.append(f"Ik{node}     0      {name}     {source}")
    return "\n".join(lines)


def bit_drivers(code, bank_step_at):
    """Band bits from kit-size drivers on their own supply, which steps by BANK_STEP."""
    lines = [f"Vbank   vbank  0      pwl(0 {{vdd}} {bank_step_at * 1e12:.3f}p {{vdd}} "
             f"{bank_step_at * 1e12 + 20:.3f}p {{vdd+{BANK_STEP:g}}})"]
    for bit in range(plan.BAND_BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"Vb{bit}s    b{bit}s    0      {level}",
                  f"Xd{bit}     b{bit}s    b{bit}     vbank  0      drive",
                  f"Cb{bit}     b{bit}     0      {{cwire}}"]
    return "\n".join(lines)


def kick_body(vctrl, code, kicks, period, bank_step_at, stop, guess):
    step = period / STEPS_PER_CYCLE
    return f"""
{spicelib.BENCH_PARTS}
* supply and enables
Vdd     vdd    0      {{vdd}}
Vens    ens    0      {{vdd}}
Ren     ens    en     100
Vvcoens vcoens 0      pwl(0 0 {ring.START * 1e12:.1f}p 0 {(ring.START + ring.EDGE) * 1e12:.1f}p {{vdd}})
Rvcoen  vcoens vcoen  100

* band bits
{bit_drivers(code, bank_step_at)}

* VCTRL held as the filter node holds it
Vctrls  vctrls 0      {vctrl:.6f}
Rctrl   vctrls vctrl  {plan.R_OHM:g}
Cctrl   vctrl  0      {plan.C2_F:g}

* regulator, ring and restorer
Xbias   vdd 0 en ibp ibn bias
Xldo    vdd 0 en vctrl vreg ibn ldo
Vring   vreg   vregr  0
Xvco    vregr 0 vcoen b0 b1 b2 b3 b4 p0 p1 p2 vco
Xlsh    vdd 0 vregr p0 ckv lsh

* loads
{ring.load_text()}

* wire load
Cibp    ibp    0      {{cwire}}
Cibn    ibn    0      {{cwire}}
Cvreg   vreg   0      {{cwire}}
Cp0     p0     0      {{cwire}}
Cp1     p1     0      {{cwire}}
Cp2     p2     0      {{cwire}}
Cckv    ckv    0      {{cwire}}

* charge kicks
{kick_sources(kicks, period)}

* The bank's MOS capacitors hold nodes with no DC path, so the operating point needs a shunt.
.options method=trap rshunt=1e10
{guess}
.tran {step * 1e12:.4f}p {stop * 1e12:.3f}p 0 {step * 1e12:.4f}p
.control
run
wrdata kick_wave.txt v(p0) v(p1) v(p2) v(vreg) v(ckv) v(ckout) i(vring)
.endc
"""


def transient(workspace, vctrl, code, kicks, period, bank_step_at, stop, name):
    view = ring.merged(workspace)
    title = f"ring kicks at code {code}, VCTRL {vctrl:.4f} V, {workspace.point}"
    guesses = ring.operating_guesses(vctrl, workspace.point.vdd)
    for guess in guesses:
        try:
            view.simulate(name, title, kick_body(vctrl, code, kicks, period, bank_step_at, stop, guess))
            break
        except spicelib.SimulationError as error:
            if ring.OPERATING_POINT_FAILURE not in str(error) or guess == guesses[-1]:
                raise
            print(f"note: {name} found no operating point, tried again with node guesses", flush=True)
    wave = spicelib.read_wrdata(workspace.folder / "kick_wave.txt",
                                list(NODES) + ["vreg", "ckv", "ckout", "iring"])
    if wave["time"][-1] < stop * 0.999:
        raise spicelib.SimulationError(f"{name} ended at {wave['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return wave


def locked_point(workspace, vctrl, code, carrier, slope, name):
    """VCTRL at which the ring runs at the carrier in this deck, by Newton steps on short
    runs from the model's VCTRL, and the ring's period there.

    The model's ring curve comes from the ring bench's short code slots and can be a few
    percent off this steady run, so the locked point is found here.
    """
    estimate = 1.0 / carrier
    for attempt in range(LOCK_STEPS):
        stop = WARMUP + PERIOD_RUN_CYCLES * estimate
        wave = transient(workspace, vctrl, code, [], estimate, 2 * stop, stop, f"{name}_period")
        rises = measure.edge_times(wave["time"], wave["p0"], float(np.median(wave["p0"])), "rise")
        period = float(np.mean(np.diff(rises[rises > WARMUP])))
        miss = period * carrier - 1.0
        print(f"# {name}: VCTRL {vctrl * 1e3:.2f} mV gives {1e-9 / period:.4f} GHz", flush=True)
        if abs(miss) < LOCK_TOLERANCE:
            return vctrl, period
        vctrl += (carrier - 1.0 / period) / slope
    raise measure.MeasurementError(f"ring at {1e-9 / period:.4f} GHz after {LOCK_STEPS} VCTRL steps, "
                                   f"{carrier / 1e9:.4f} GHz wanted")


def kick_run(workspace, vctrl, code, period, name):
    """The kicked transient at phases of the ring's period; returns the waveform, the kicks,
    their charge and the bank step."""
    charge = KICK_CHARGE_AT_6GHZ * 6e9 * period
    kicks = kick_plan(WARMUP + 4 * period, period, charge)
    bank_step_at = kicks[-1][1] + (KICK_SPACING + BANK_PERIODS) * period
    stop = bank_step_at + (BANK_SETTLE_PERIODS + BANK_PERIODS + 1) * period
    wave = transient(workspace, vctrl, code, kicks, period, bank_step_at, stop, name)
    return wave, kicks, charge, bank_step_at


# ------------------------------------------------------------------------------------------
# ISF and the cycle's bias points
# ------------------------------------------------------------------------------------------
def clean_window(wave, kicks, period):
    return (wave["time"] > WARMUP) & (wave["time"] < kicks[0][1] - period)


def node_edges(wave, kicks, period):
    inside = clean_window(wave, kicks, period)
    thresholds = {name: 0.5 * (wave[name][inside].max() + wave[name][inside].min()) for name in NODES}
    return {name: measure.edge_times(wave["time"], wave[name], thresholds[name], "rise") for name in NODES}


def isf_from_kicks(wave, kicks, period):
    """The pooled ISF (phase from each node's own rising edge), the worst linearity error of
    the kick pairs, and the kicks' phases and sensitivities."""
    edges = node_edges(wave, kicks, period)
    phases, shifts = [], []
    for node, time, charge in kicks:
        # Every node's edges carry the same shift once the kick has settled. The median of
        # the three leaves out the kicked node's own edge when the kick lands on it.
        found = [noise.kick_response(edges[name], time, period, KICK_SETTLE) for name in NODES]
        phases.append(found[node].phase)
        shifts.append(float(np.median([kick.shift for kick in found])))
    charges = np.array([charge for _, _, charge in kicks])
    phases, sensitivity = np.array(phases), np.array(shifts) / charges
    count = KICKS_PER_NODE * len(NODES)
    isf = noise.isf_fit(phases[:count], sensitivity[:count], ISF_HARMONICS)
    errors = [noise.linearity_error(shifts[index], shifts[index + 1], LINEARITY_RATIO, isf.rms * charges[index])
              for index in range(count, len(kicks), 2)]
    return isf, max(errors), phases, sensitivity


def bias_points(wave, kicks, period):
    """Gate, drain and VREG of each stage at PHASES points of one clean period, taken from
    the rising edge of the stage's output node."""
    edges = node_edges(wave, kicks, period)
    points = []
    for index, name in enumerate(NODES):
        driver = NODES[index - 1]
        rises = edges[name][(edges[name] > WARMUP) & (edges[name] < kicks[0][1] - 2 * period)]
        if rises.size < 2:
            raise measure.MeasurementError(f"{name}: no clean period before the kicks")
        times = rises[-2] + np.arange(PHASES) / PHASES * (rises[-1] - rises[-2])
        points.append([(float(np.interp(t, wave["time"], wave[driver])), float(np.interp(t, wave["time"], wave[name])),
                        float(np.interp(t, wave["time"], wave["vreg"]))) for t in times])
    return points


def transition(wave, name, low, high):
    """Mean 10-90 % rise time of a node swinging from low to high."""
    lower, upper = low + 0.1 * (high - low), low + 0.9 * (high - low)
    starts = measure.edge_times(wave["time"], wave[name], lower, "rise")
    ends = measure.edge_times(wave["time"], wave[name], upper, "rise")
    spans = [end - starts[starts < end][-1] for end in ends if np.any(starts < end)]
    if not spans:
        raise measure.MeasurementError(f"no whole rising edge on {name}")
    return float(np.median(spans))


def bank_sensitivity(wave, period, bank_step_at):
    """Ring frequency per volt of the bank's gate supply, VREG held by the regulator."""
    rises = measure.edge_times(wave["time"], wave["p0"], float(np.median(wave["p0"])), "rise")
    before = rises[(rises > bank_step_at - BANK_PERIODS * period) & (rises < bank_step_at)]
    after_start = bank_step_at + BANK_SETTLE_PERIODS * period
    after = rises[(rises > after_start) & (rises < after_start + BANK_PERIODS * period)]
    if before.size < BANK_PERIODS - 1 or after.size < BANK_PERIODS - 1:
        raise measure.MeasurementError(f"{before.size} and {after.size} edges around the bank step")
    return (measure.frequency(after) - measure.frequency(before)) / BANK_STEP


# ------------------------------------------------------------------------------------------
# .noise decks
# ------------------------------------------------------------------------------------------
def vco_body(netlist):
    body = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b", netlist)
    if not body:
        raise spicelib.SimulationError("no vco cell in the netlist")
    return body.group(0)


_VCO_DEVICE = re.compile(r"(?im)^(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+l=(\S+)\s+nfin=(\d+)\b")


def device_line(netlist, name):
    """Model, length and fins of one device of the vco cell."""
    for match in _VCO_DEVICE.finditer(vco_body(netlist)):
        if match.group(1).lower() == name.lower():
            return match.group(6), match.group(7), int(match.group(8))
    raise spicelib.SimulationError(f"no device {name} in the vco cell")


def bank_units(netlist, bit):
    """Model, length and fins of every bank device on bit line B<bit>, with its terminals.

    The bank units have their gate on a ring node and source, drain and well on the bit
    line, so a unit is found by its drain on the bit.
    """
    line = f"b{bit}"
    units = [(match.group(6), match.group(7), int(match.group(8)),
              tuple(match.group(index).lower() for index in (2, 3, 4, 5)))
             for match in _VCO_DEVICE.finditer(vco_body(netlist)) if match.group(2).lower() == line]
    if not units:
        raise spicelib.SimulationError(f"no bank device on B{bit} in the vco cell")
    for model, _, _, terminals in units:
        drain, gate, source, bulk = terminals
        if gate not in ("p0", "p1", "p2") or source != line or bulk != line:
            raise spicelib.SimulationError(f"bank unit {model} on B{bit} is not gate on a ring node with "
                                           "source, drain and well on the bit")
    return [(model, length, fins) for model, length, fins, _ in units]


def read_spectrum(path):
    if not Path(path).exists():
        raise spicelib.SimulationError(f"no noise spectrum in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise spicelib.SimulationError(f"{path}: {data.shape} is not a noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def ring_device_noise(workspace, points):
    """Drain current noise of each stage's NMOS and PMOS at each bias point."""
    netlist = Path(workspace.netlist).read_text()
    nmos, nlength, nfins = device_line(netlist, "Nn0")
    pmos, plength, pfins = device_line(netlist, "Np0")
    lines = [f"""
* one stage's devices, each drain held and its current sensed
Vgn     gn     0      0 ac 1
Vdn     dnx    0      0
Vsn     dn     dnx    0
Nn      dn     gn     0      0     {nmos} l={nlength} nfin={nfins} {junction.parameters(nfins)}
Hn      hn     0      Vsn    1
Vgp     gp     0      0
Vsp     sp     0      {{vdd}}
Vdp     dpx    0      0
Vsnp    dp     dpx    0
Np      dp     gp     sp     sp    {pmos} l={plength} nfin={pfins} {junction.parameters(pfins)}
Hp      hp     0      Vsnp   1
.control"""]
    plot = 1
    for node, row in enumerate(points):
        for phase, (gate, drain, vreg) in enumerate(row):
            lines += [f"alter vgn dc = {gate:.6f}", f"alter vdn dc = {drain:.6f}",
                      f"alter vgp dc = {gate:.6f}", f"alter vdp dc = {drain:.6f}", f"alter vsp dc = {vreg:.6f}",
                      f"noise v(hn) vgn {NOISE_SWEEP}", f"setplot noise{plot}",
                      f"wrdata ring_n_{node}_{phase}.txt onoise_spectrum",
                      f"noise v(hp) vgn {NOISE_SWEEP}", f"setplot noise{plot + 2}",
                      f"wrdata ring_p_{node}_{phase}.txt onoise_spectrum"]
            plot += 4
    lines.append(".endc")
    workspace.simulate("noise_ring", f"ring device noise at {len(points) * PHASES} bias points, {workspace.point}",
                       "\n".join(lines))
    found = {}
    for kind in ("n", "p"):
        for node in range(len(points)):
            found[kind, node] = [noise.white_and_flicker(*read_spectrum(workspace.folder / f"ring_{kind}_{node}_{phase}.txt"),
                                                         GRID) for phase in range(PHASES)]
    return found


def simulate_with_retries(workspace, name, title, body):
    """Run a .noise deck, and where its operating point fails, again with VREF 0.1 mV
    higher and then with a 10 GOhm shunt on every node.

    The regulator's operating point fails at a few isolated points (ss -40 C at 0.435 V
    with the ring's load) and passes beside them. The shunt's current noise is about
    1e-30 A^2/Hz, far below every source here.
    """
    tries = (body(0.0, ""), body(1e-4, ""), body(0.0, ".options rshunt=1e10"))
    for attempt, text in enumerate(tries):
        try:
            return workspace.simulate(name, title, text)
        except spicelib.SimulationError as error:
            if "op failed" not in str(error) and "Timestep too small" not in str(error) or attempt == len(tries) - 1:
                raise
            print(f"note: {name} found no operating point, tried again", flush=True)


def ldo_noise(workspace, vctrl, load_a):
    def body(nudge, options):
        vref = vctrl + nudge
        return ldo_bench.supplies(vref, True) + ldo_bench.ring_load(load_a * 1e3, vref) + f"""
Xldo    vdd 0 en ref vreg ibn ldo
{options}
* the default solver stays, because KLU breaks .noise
.control
noise v(vreg) vref {NOISE_SWEEP}
setplot noise1
wrdata noise_ldo.txt onoise_spectrum
.endc
"""
    simulate_with_retries(workspace, "noise_ldo",
                          f"ldo output noise at VREF {vctrl:.4f} V, {load_a * 1e3:.2f} mA, {workspace.point}", body)
    return read_spectrum(workspace.folder / "noise_ldo.txt")


def pump_noise(workspace, vctrl):
    """Current noise into VCTRL with UP and DN both on, as in the PFD's reset overlap."""
    def body(nudge, options):
        return f"""
Vdd     vdd    0      {{vdd}}
Ven     en     0      {{vdd}}
Vgear   gear   0      0
Vup     up     0      {{vdd}}
Vupb    upb    0      0
Vdn     dn     0      {{vdd}}
Vdnb    dnb    0      0
Xbias   vdd 0 en ibp ibn bias
Xcp     vdd 0 up upb dn dnb en gear ibn vctrl cp
Vc      vcx    0      {vctrl + nudge:.6f} ac 1
Vsense  vctrl  vcx    0
Hsense  hout   0      Vsense 1
{options}
.control
noise v(hout) vc {NOISE_SWEEP}
setplot noise1
wrdata noise_cp.txt onoise_spectrum
.endc
"""
    simulate_with_retries(workspace, "noise_cp", f"pump current noise at VCTRL {vctrl:.4f} V, {workspace.point}", body)
    return read_spectrum(workspace.folder / "noise_cp.txt")


def stage_figures(workspace, stages, vreg):
    """White density, flicker on GRID and drive current of each stage."""
    figures = []
    for index, stage in enumerate(stages):
        log = workspace.simulate(f"noise_stage_{index}", f"{stage[0]} held at mid-swing, {workspace.point}",
                                 stage_noise_one(workspace, stage, vreg, index))
        values = spicelib.measures(log, f"drive_n_{index}", f"drive_p_{index}")
        current = 0.5 * (abs(values[f"drive_n_{index}"]) + abs(values[f"drive_p_{index}"]))
        white, flicker = noise.white_and_flicker(*read_spectrum(workspace.folder / f"stage_{index}.txt"), GRID)
        figures.append((white, flicker, current))
    return figures


def stage_noise_one(workspace, stage, vreg, index):
    name, pfins, nfins = stage
    on_ring = name == "lsh input"
    level = vreg if on_ring else workspace.point.vdd
    supply = f"{vreg:.6f}" if on_ring else "{vdd}"
    return f"""
Vs      sup    0      {supply}
Vi      in     0      {level / 2:.6f} ac 1
Vo      outx   0      {level / 2:.6f}
Vsense  out    outx   0
Hsense  hout   0      Vsense 1
Np      out    in     sup    sup   pmos_lvt l=20n nfin={pfins} {junction.parameters(pfins)}
Nn      out    in     0      0     nmos_lvt l=20n nfin={nfins} {junction.parameters(nfins)}
.control
noise v(hout) vi {NOISE_SWEEP}
setplot noise1
wrdata stage_{index}.txt onoise_spectrum
alter vi dc = {level:.6f}
op
echo "drive_n_{index} = $&vsense#branch"
alter vi dc = 0
op
echo "drive_p_{index} = $&vsense#branch"
.endc
"""


def bank_driver_noise(workspace, code, vreg):
    """Output noise of the driver of the largest high bit, loaded by its bank devices.

    The load is a copy of that bit's units in the vco cell, each with its gate on a node
    held at mid-swing of the ring and its source, drain and well on the driven bit line.
    """
    high = [bit for bit in range(plan.BAND_BITS) if code >> bit & 1]
    if not high:
        return None
    bit = max(high)
    units = bank_units(Path(workspace.netlist).read_text(), bit)
    lines = [f"Nb{index}     y      mid    y      y     {model} l={length} nfin={fins} {junction.parameters(fins)}"
             for index, (model, length, fins) in enumerate(units)]
    body = f"""
{spicelib.BENCH_PARTS}
Vdd     vdd    0      {{vdd}}
Va      a      0      {{vdd}} ac 1
Xd      a      y      vdd    0      drive
Vmid    mid    0      {vreg / 2:.6f}
{chr(10).join(lines)}
.control
noise v(y) va {NOISE_SWEEP}
setplot noise1
wrdata noise_bank.txt onoise_spectrum
.endc
"""
    workspace.simulate("noise_bank", f"bank bit {bit} driver noise, {workspace.point}", body)
    return read_spectrum(workspace.folder / "noise_bank.txt")


# ------------------------------------------------------------------------------------------
# One N
# ------------------------------------------------------------------------------------------
def estimate(workspace, parameters, n):
    p = parameters
    code = sampled.codes_in_use(p, n)[1]
    model_vctrl = sampled.locked_vctrl(p, n, code)
    carrier = plan.target_hz(n)
    gain = p.ring[code].gain(p.vreg(model_vctrl))
    print(f"# N {n}: code {code}, model VCTRL {model_vctrl * 1e3:.1f} mV, Kvco {gain / 1e9:.2f} GHz/V at VREG",
          flush=True)

    # locked point, kicks, linearity and the bank step
    name = f"noise_kicks_n{n}"
    vctrl, period = locked_point(workspace, model_vctrl, code, carrier, gain * p.ldo_gain, name)
    wave, kicks, charge, bank_step_at = kick_run(workspace, vctrl, code, period, name)
    isf, linearity, phases, sensitivity = isf_from_kicks(wave, kicks, period)
    if linearity > LINEARITY_MAX:
        raise measure.MeasurementError(f"a kick of {LINEARITY_RATIO:g} times the charge is {100 * linearity:.1f} % "
                                       f"of a typical shift off linear")
    inside = clean_window(wave, kicks, period)
    measured = 1.0 / period
    load = float(np.mean(wave["iring"][inside]))
    vreg_run = float(np.mean(wave["vreg"][inside]))
    bank = bank_sensitivity(wave, period, bank_step_at)
    print(f"# N {n}: ring {measured / 1e9:.4f} GHz in the kick run, {load * 1e3:.3f} mA, VREG {vreg_run * 1e3:.1f} mV; "
          f"ISF fit residual {isf.residual / isf.rms * 100:.1f} % of its rms", flush=True)
    closed, error = noise.loop_transfers(sampled.open_loop_z(p, n, code, model_vctrl), GRID)

    # ring devices through the ISF, each node's own phases
    device = ring_device_noise(workspace, bias_points(wave, kicks, period))
    grid_phases = np.arange(PHASES) / PHASES
    h = isf.values(grid_phases)
    free = np.zeros(GRID.size)
    for (kind, node), rows in device.items():
        white = np.array([row[0] for row in rows])
        flicker = np.array([row[1] for row in rows])
        free += noise.isf_time_density(GRID, h, white, flicker)
    densities = {"ring": free * error}
    ring_free = float(np.interp(np.log(1e6), np.log(GRID), noise.phase_noise_dbc(GRID, free, carrier)))

    # regulator and filter resistor, through the ring's gain
    frequency, vreg_density = ldo_noise(workspace, vctrl, load)
    ldo_10mhz = math.sqrt(float(noise.resample(frequency, vreg_density, [10e6])[0]))
    densities["ldo"] = noise.control_time_density(GRID, noise.resample(frequency, vreg_density, GRID), gain,
                                                  carrier) * error
    through = np.abs(noise.filter_divider(GRID, p.r, p.c1, p.c2)
                     * noise.regulator_transfer(GRID, p.ldo_gain, p.ldo_pole_hz)) ** 2
    densities["r"] = noise.control_time_density(GRID, noise.resistor_density(p.r, p.temp) * through, gain,
                                                carrier) * error

    # pump, gated by the reset overlap
    frequency, pump_density = pump_noise(workspace, vctrl)
    white, flicker = noise.white_and_flicker(frequency, pump_density, GRID)
    icp = 0.5 * (p.icp_up + p.icp_dn)
    densities["cp"] = noise.pump_input_density(white, flicker, p.pfd_reset / sampled.TREF_S, icp,
                                               sampled.TREF_S) * closed

    # logic edges
    fast = transition(wave, "ckv", 0.0, workspace.point.vdd)
    output = transition(wave, "ckout", 0.0, workspace.point.vdd)
    paths = {"dividers": (DIVIDER_STAGES + PFD_STAGES, plan.FREF_HZ, closed),
             "buffer_loop": (LSH_STAGES, carrier, error), "buffer_out": (BUF_STAGES, carrier, 1.0)}
    logic = {}
    for key, (stages, rate, transfer) in paths.items():
        total = np.zeros(GRID.size)
        for stage, (white, flicker, current) in zip(stages, stage_figures(workspace, stages, vreg_run)):
            edge = output if stage[0] == "buf 4" else fast
            total += noise.edge_density(white, flicker, edge, current, rate)
        logic[key] = total * transfer
    densities["dividers"] = logic["dividers"]
    densities["buffer"] = logic["buffer_loop"] + logic["buffer_out"]

    # bank gates on the logic supply
    driver = bank_driver_noise(workspace, code, vreg_run)
    bank_density = np.zeros(GRID.size) if driver is None else noise.resample(*driver, GRID)
    densities["supply"] = noise.control_time_density(GRID, bank_density, bank, carrier) * error
    per_nv = noise.rms_jitter(GRID, noise.control_time_density(GRID, np.full(GRID.size, SUPPLY_REFERENCE ** 2), bank,
                                                               carrier) * error)

    found, total = noise.shares(GRID, densities)
    return dict(n=n, code=code, vctrl=vctrl, carrier=carrier, isf=isf, linearity=linearity, bank=bank,
                per_nv=per_nv, densities=densities, found=found, total=total, transitions=(fast, output),
                ldo_10mhz=ldo_10mhz, ring_free=ring_free, phases=phases, sensitivity=sensitivity)


def write_csv(folder, result):
    path = Path(folder) / f"phase_noise_n{result['n']}.csv"
    names = list(result["densities"])
    total = sum(result["densities"].values())
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "total"] + names)
        levels = [noise.phase_noise_dbc(GRID, total, result["carrier"])] + \
            [noise.phase_noise_dbc(GRID, result["densities"][name], result["carrier"]) for name in names]
        for index, frequency in enumerate(GRID):
            writer.writerow([f"{frequency:.6e}"] + [f"{level[index]:.3f}" for level in levels])
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    arguments = parser.parse_args()
    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    folder = spicelib.run_folder("noise", point)
    print(f"# {point}; random jitter is an estimate from kick sensitivities and .noise device noise, "
          f"combined in the sampled loop model (schematic and model)", flush=True)

    try:
        parameters = model_bench.characterise(point, folder / "model")
        workspace = spicelib.Workspace(folder / "noise", point,
                                       cells=["bias", "cp", "ldo", "vco", "lsh", "div2", "buf"])
        results = [estimate(workspace, parameters, n) for n in N_VALUES]
        for result in results:
            write_csv(folder, result)
    except (spicelib.SimulationError, measure.MeasurementError, sampled.ParameterError, noise.NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for result in results:
        shares = ", ".join(f"{name} {value * 1e12:.2f}" for name, value in result["found"].items())
        print(f"# N {result['n']}: {result['total'] * 1e12:.3f} ps rms ({shares} ps)", flush=True)
    worst = max(results, key=lambda result: result["total"])
    print(f"note: figures at N {worst['n']}, code {worst['code']}, the larger jitter", flush=True)
    spicelib.figure("rj_rms_ps", worst["total"] * 1e12)
    for name in SOURCES:
        spicelib.figure(f"rj_{name}_ps", worst["found"][name] * 1e12)
    spicelib.figure("isf_rms_ps_per_fc", worst["isf"].rms * 1e-3)
    spicelib.figure("isf_dc_ps_per_fc", worst["isf"].dc * 1e-3)
    spicelib.figure("isf_linearity_pct", 100 * worst["linearity"])
    spicelib.figure("ring_free_dbc_1mhz", worst["ring_free"])
    spicelib.figure("ldo_nv_rthz_10mhz", worst["ldo_10mhz"] * 1e9)
    spicelib.figure("kbank_mhz_per_mv", worst["bank"] / 1e9)
    spicelib.figure("supply_ps_per_nv", worst["per_nv"] * 1e12)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    spicelib.figure("bench_cpu_s", usage.ru_utime + usage.ru_stime + spicelib.child_cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
