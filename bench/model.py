#!/usr/bin/env python3
# ==========================================================================================
# model.py  block characterisation and sampled loop figures
# ==========================================================================================
"""Sign-off bench model: python3 bench/model.py --corner tt [--temp T].

The loop bench imports characterise() from here.
"""

import argparse
import dataclasses
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from bench import mismatch, ring, seeds, spicelib  # noqa: E402
from bench.blocks import cp as cp_bench  # noqa: E402
from bench.blocks import ldo as ldo_bench  # noqa: E402
from bench.blocks import lpf as lpf_bench  # noqa: E402
from model import measure, plan, sampled  # noqa: E402

VCTRL_SPREAD = sampled.VCTRL_SPREAD_V
LDO_SWEEP = 0.06
LDO_STEP = 0.005
DIVIDER_N = max(plan.N_VALUES)
DIVIDER_FB_PERIODS = 2
DIVIDER_EDGE = 15e-12
DIVIDER_STEP = 3e-12
LOCK_PHASES_EVERY_N = (-0.9, 0.9)
STEP_PHASES = (-0.9, 0.0, 0.9)
OFFSET_PHASES = (-0.9, 0.0, 0.9)
OFFSET_PRESETS = ("ideal", "neighbours")
OFFSET_SIGMAS = 3.0
OFFSET_N_VALUES = (14, 24)
SENSOR_CODES_OFF = (6,)
FARTHER_CODES = (8, 9)
FAR_PHASES = (-0.9, 0.0, 0.9)
PRESET_ERROR_V = 0.006
DRIFT_RESERVE_V = 0.015
OP_NUDGES_V = (0.0, 1e-4, -1e-4)
GAIN_N_VALUES = (14, 18, 24)
ICP_SIGMAS = 3.0
RIPPLE_STEPS = 400

# Three-sigma offsets over seeds 1 to 8 of the mismatch bench, the worst of tt 27 C,
# ss -40 C and ff 125 C (schematic, Mismatch offsets, section 2).
OFFSET_KEYS = ("ldo", "window_lo", "window_hi")
SEED_3SIGMA_V = {"ldo": 0.0082, "window_lo": 0.0074, "window_hi": 0.0119}


# ------------------------------------------------------------------------------------------
# Filter values from the netlist text
# ------------------------------------------------------------------------------------------
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def header_spread(text):
    """rspread and cspread as the run's header sets them."""
    found = {}
    for name in ("rspread", "cspread"):
        match = re.findall(rf"(?im)^\s*\.param\b.*?\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise spicelib.SimulationError(f"no {name} in the header")
        found[name] = float(match[-1])
    return found


def element_value(text, name, spread):
    """The value of one R or C line of a subcircuit: a number with a suffix, times a spread."""
    match = re.search(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)\s*$", text)
    if not match:
        raise spicelib.SimulationError(f"no element {name} in the filter subcircuit")
    value = match.group(1)
    parts = re.fullmatch(r"\{\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg]?)\s*\*\s*(rspread|cspread)\s*\}",
                         value, re.I)
    if not parts:
        raise spicelib.SimulationError(f"{name} = {value}: not a value times rspread or cspread")
    number, suffix, kind = parts.groups()
    return float(number) * SUFFIX[suffix.lower()] * spread[kind.lower()]


def filter_values(netlist, header):
    """R, R in gear, C1 and C2 of lpf at the run's spread.

    The gear resistor Rg is switched across R, so R in gear is the two in parallel. The
    switch's own resistance is left out, which reads R in gear 3 % low at ss.
    """
    match = re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends\b", netlist)
    if not match:
        raise spicelib.SimulationError("no lpf subcircuit in the netlist")
    spread = header_spread(header)
    values = {name: element_value(match.group(0), name, spread) for name in ("R1", "Rg", "C1", "C2")}
    r_gear = values["R1"] * values["Rg"] / (values["R1"] + values["Rg"])
    return values["R1"], r_gear, values["C1"], values["C2"], spread


# ------------------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------------------
def pump(workspace, vpreset):
    """Icp up and down in both gears, and the current with the pump idle, at VPRESET."""
    found = {}
    for name, up, down, gear in (("up", True, False, False), ("dn", False, True, False),
                                 ("up_gear", True, False, True), ("dn_gear", False, True, True),
                                 ("idle", False, False, False)):
        vctrl, current = cp_bench.sweep(workspace, f"model_cp_{name}", up, down, gear=gear)
        if not vctrl[0] <= vpreset <= vctrl[-1]:
            raise spicelib.SimulationError(f"cp sweep {vctrl[0]:.3f} to {vctrl[-1]:.3f} V misses VPRESET")
        found[name] = float(np.interp(vpreset, vctrl, current))
    for name in ("up", "up_gear"):
        if found[name] <= 0.0:
            raise spicelib.SimulationError(f"cp {name} current {found[name]:.3g} A is not into VCTRL")
    for name in ("dn", "dn_gear"):
        if found[name] >= 0.0:
            raise spicelib.SimulationError(f"cp {name} current {found[name]:.3g} A is not out of VCTRL")
    return found


# ------------------------------------------------------------------------------------------
# Regulator with the ring's load
# ------------------------------------------------------------------------------------------
def ldo_body(vpreset, load_a):
    load = ldo_bench.ring_load(load_a * 1e3, vpreset)
    return ldo_bench.supplies(vpreset, True) + load + f"""
Xldo    vdd 0 en ref vreg ibn ldo

.control
ac dec 40 10k 20g
wrdata closed.txt v(vreg)
dc vref {vpreset - LDO_SWEEP:.5f} {vpreset + LDO_SWEEP + 1e-6:.5f} {LDO_STEP:g}
wrdata model_ldo_dc.txt v(vreg)
.endc
"""


def regulator(workspace, vpreset, load_a):
    """Gain and offset at VPRESET (DC sweep of VREF) and the closed-loop -3 dB pole."""
    workspace.simulate("model_ldo", f"ldo with the ring's load at {workspace.point}", ldo_body(vpreset, load_a))
    pole, _ = ldo_bench.closed_loop(workspace.folder / "closed.txt")
    data = np.loadtxt(workspace.folder / "model_ldo_dc.txt", ndmin=2)
    vref, vreg = data[:, 0], data[:, 1]
    near = np.abs(vref - vpreset) <= VCTRL_SPREAD + 1e-6
    if np.count_nonzero(near) < 3:
        raise spicelib.SimulationError("too few ldo DC points near VPRESET")
    gain = float(np.polyfit(vref[near], vreg[near], 1)[0])
    offset = float(np.interp(vpreset, vref, vreg)) - vpreset
    return gain, float(pole), offset


# ------------------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------------------
def ring_rows(workspace, vctrl, codes, name):
    """Frequency, current and VREG of each code, whichever form the ring bench returns.

    The ring deck's operating point fails now and then at one VCTRL and passes 0.1 mV away
    (tt at 0.48 V), so a failed operating point is retried once on each side. The curves are
    fitted against the VREG that each run measures, so the nudge costs no accuracy.
    """
    for nudge in OP_NUDGES_V:
        try:
            rows = np.asarray(ring.sweep(workspace, vctrl + nudge, codes, name), dtype=float)
            break
        except spicelib.SimulationError as error:
            if "op failed" not in str(error) or nudge == OP_NUDGES_V[-1]:
                raise
            print(f"note: {name} found no operating point at VCTRL {vctrl + nudge:.4f} V, moved", flush=True)
    vctrl += nudge
    if rows.ndim != 2 or rows.shape[0] != len(codes) or rows.shape[1] not in (3, 4):
        raise spicelib.SimulationError(f"ring sweep returned shape {rows.shape} for {len(codes)} codes")
    vreg = rows[:, 3] if rows.shape[1] == 4 else np.full(len(codes), vctrl)
    return rows[:, 0], rows[:, 1], vreg


def ring_curves(workspace, vpreset):
    """Ring curves against VREG for every code, the current at the fastest code in use, and the
    codes whose gain was measured.

    Every code is run at VPRESET. The ideal codes of the N in GAIN_N_VALUES are run at
    VPRESET +- 30 mV as well, which gives their curves. The other codes take the curve shape
    (coefficients over frequency) interpolated in code between those, held flat beyond them,
    because Kvco/f moves smoothly and by a few percent from one N to the next.
    """
    codes = list(plan.CODES)
    hz, current, vreg = ring_rows(workspace, vpreset, codes, "model_ring_vpreset")
    if np.any(hz <= 0.0):
        raise spicelib.SimulationError("a ring code gave no frequency at VPRESET")
    measured = sorted({ring.ideal_code(hz, plan.target_hz(n)) for n in GAIN_N_VALUES})

    # measured codes at the two other VCTRL points
    points = {code: [(vreg[code], hz[code])] for code in measured}
    for index, shift in enumerate((-VCTRL_SPREAD, VCTRL_SPREAD)):
        more_hz, _, more_vreg = ring_rows(workspace, vpreset + shift, measured, f"model_ring_{index}")
        for code, f, v in zip(measured, more_hz, more_vreg):
            points[code].append((v, f))
    shapes = []
    for code in measured:
        volts, frequencies = zip(*points[code])
        curve = sampled.RingCurve.fit(volts, frequencies, vreg[code])
        if curve.gain(vreg[code]) <= 0.0:
            raise spicelib.SimulationError(f"ring gain at code {code} is not positive")
        shapes.append(np.array(curve.coefficients) / curve.coefficients[-1])

    # shape of every code from the measured ones
    shapes = np.array(shapes)
    curves = {}
    for code in codes:
        shape = [np.interp(code, measured, shapes[:, column]) for column in range(shapes.shape[1])]
        curves[code] = sampled.RingCurve(float(vreg[code]), tuple(float(value * hz[code]) for value in shape))
    fastest = ring.ideal_code(hz, plan.target_hz(max(plan.N_VALUES)))
    return curves, float(current[fastest]), measured


# ------------------------------------------------------------------------------------------
# Dividers
# ------------------------------------------------------------------------------------------
def divider_body(frequency, n):
    period = 1.0 / frequency
    release = 2.3 * period
    stop = release + (1.5 + DIVIDER_FB_PERIODS * n) * period
    ratio = n // 2
    selects = "\n".join(f"Vs{bit}     s{bit}     0      {{{'vdd' if ratio >> bit & 1 else '0'}}}" for bit in range(4))
    return f"""
* supply, select, and reset through an inverter
Vdd     vdd    0      {{vdd}}
Vrstb   rstbs  0      pwl(0 {{vdd}} {release * 1e12:.3f}p {{vdd}} {release * 1e12 + 20:.3f}p 0)
Nrstp   rstb   rstbs  vdd    vdd   pmos_lvt l=20n nfin=1 asej={{jarea(1)}} adej={{jarea(1)}} psej={{jperim(1)}} pdej={{jperim(1)}}
Nrstn   rstb   rstbs  0      0     nmos_lvt l=20n nfin=1 asej={{jarea(1)}} adej={{jarea(1)}} psej={{jperim(1)}} pdej={{jperim(1)}}
Crstb   rstb   0      {{cwire}}
{selects}

* clock through a kit-sized inverter, as the level restorer drives it
Vcks    cks0   0      pulse({{vdd}} 0 0 {DIVIDER_EDGE * 1e12:g}p {DIVIDER_EDGE * 1e12:g}p {period / 2 * 1e12 - DIVIDER_EDGE * 1e12:.4f}p {period * 1e12:.4f}p)
Rcks    cks0   cks    50
Nckp    ckv    cks    vdd    vdd   pmos_lvt l=20n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}
Nckn    ckv    cks    0      0     nmos_lvt l=20n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}
Cckv    ckv    0      {{cwire}}

Xdiv2   vdd 0 ckv rstb q2 q2b div2
Xpdiv   vdd 0 q2 rstb s0 s1 s2 s3 fb pdiv
Cq2     q2     0      {{cwire}}
Cq2b    q2b    0      {{cwire}}

* load, a copy of the PFD clock input
Nlfp    lf     fb     vdd    vdd   pmos_lvt l=20n nfin=2 asej={{jarea(2)}} adej={{jarea(2)}} psej={{jperim(2)}} pdej={{jperim(2)}}
Nlfn    lf     fb     0      0     nmos_lvt l=20n nfin=2 asej={{jarea(2)}} adej={{jarea(2)}} psej={{jperim(2)}} pdej={{jperim(2)}}
Clf     lf     0      {{cwire}}

.options method=trap rshunt=1e10
.tran {DIVIDER_STEP * 1e12:g}p {stop * 1e12:.3f}p 0 {DIVIDER_STEP * 1e12:g}p
.control
run
wrdata model_div.txt v(ckv) v(q2) v(fb)
.endc
"""


def stage_delay(clock, output):
    """Mean delay from each output rising edge back to the clock's last rising edge."""
    index = np.searchsorted(clock, output) - 1
    if np.any(index < 0):
        raise measure.MeasurementError("an output edge comes before any clock edge")
    return float(np.mean(output - clock[index]))


def dividers(workspace, vdd):
    """Delay from a ring edge to FB through div2 and pdiv at N = 24, 6 GHz."""
    n = DIVIDER_N
    workspace.simulate("model_div", f"div2 and pdiv delay at {workspace.point}",
                       divider_body(plan.target_hz(n), n))
    wave = spicelib.read_wrdata(workspace.folder / "model_div.txt", ["ckv", "q2", "fb"])
    release = 2.3 / plan.target_hz(n)
    clock, half, fb = (measure.edge_times(wave["time"], wave[name], vdd / 2) for name in ("ckv", "q2", "fb"))
    clock, half, fb = clock[clock > release], half[half > release], fb[fb > release]
    if fb.size < DIVIDER_FB_PERIODS:
        raise measure.MeasurementError(f"{fb.size} FB edges, {DIVIDER_FB_PERIODS} expected")
    counts = np.diff(fb) * plan.target_hz(n)
    if np.any(np.abs(counts - n) > 0.1):
        raise measure.MeasurementError(f"FB periods of {np.round(counts, 2)} ring cycles, {n} expected")
    return stage_delay(clock, half) + stage_delay(half, fb)


# ------------------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------------------
def workspace_cells():
    names = ["bias", "cp", "lpf", "ldo"] + ring.cells() + ["div2", "pdiv"]
    return list(dict.fromkeys(names))


def characterise(point, folder):
    """Loop parameters measured on the block decks at this corner and temperature.

    Icp comes from the pump on the bias cell, so it carries VDD and rspread. R, C1 and C2 are
    the lpf netlist's values times the header's rspread and cspread.
    """
    return characterise_blocks(point, folder)[0]


def characterise_blocks(point, folder):
    """The loop parameters and the ring's current at the fastest code in use (A)."""
    workspace = spicelib.Workspace(folder, point, cells=workspace_cells())
    vpreset = plan.vpreset(point.vdd)
    currents = pump(workspace, vpreset)
    r, r_gear, c1, c2, _ = filter_values(Path(workspace.netlist).read_text(), Path(workspace.header).read_text())
    curves, load, measured = ring_curves(workspace, vpreset)
    print(f"# ring gain measured at codes {', '.join(map(str, measured))}, interpolated between", flush=True)
    gain, pole, offset = regulator(workspace, vpreset, load)
    delay = dividers(workspace, point.vdd)
    exit_charge = lpf_bench.gear_exit(workspace)[0]
    parameters = sampled.Parameters(
        source=f"model, block parameters from schematic decks at {point.name} {point.temp:g} C",
        corner=point.name, temp=point.temp, vdd=point.vdd,
        icp_up=currents["up"], icp_dn=-currents["dn"],
        icp_up_gear=currents["up_gear"], icp_dn_gear=-currents["dn_gear"],
        leakage=currents["idle"], r=r, r_gear=r_gear, c1=c1, c2=c2,
        ldo_gain=gain, ldo_pole_hz=pole, ldo_offset=offset,
        divider_delay=delay, pfd_reset=sampled.PFD_RESET_S, ring=curves, gear_exit_charge_c=exit_charge)
    return parameters, load


# ------------------------------------------------------------------------------------------
# Mismatch offsets
# ------------------------------------------------------------------------------------------
def offset_sigmas(point, folder, load_a):
    """First-order sigmas and the fixed seed's offsets (V) at this point.

    The regulator's sigma comes from its own deck of ldo copies with each unit group shifted,
    at VPRESET and the ring's load. The comparators' comes from the unit counts of their input
    pairs, which leaves out the latch. The fixed seed is drawn as the mismatch bench draws it.
    """
    workspace = spicelib.Workspace(folder, point, cells=mismatch.CELLS)
    ldo, _ = mismatch.regulator_first_order(workspace, plan.vpreset(point.vdd), load_a * 1e3,
                                            name="model_ldo_groups")
    window = mismatch.window_unit_sigma(Path(workspace.netlist).read_text())
    first = {"ldo": ldo, "window_lo": window["lo"], "window_hi": window["hi"]}
    return first, mismatch.fixed_seed_offsets(workspace, load_a * 1e3)


def applied_sigmas(first, fixed, recorded=None):
    """Sigma of each offset for the lock cases, a third of the largest three-sigma figure.

    The figures are the first-order estimate, the mismatch bench's eight seeds and the fixed
    seed's own offset. A fixed seed beyond its search counts at the search span.
    """
    recorded = SEED_3SIGMA_V if recorded is None else recorded
    if set(first) != set(OFFSET_KEYS) or set(fixed) != set(OFFSET_KEYS) or set(recorded) != set(OFFSET_KEYS):
        raise measure.MeasurementError(f"offsets of {sorted(first)}, {sorted(fixed)} and {sorted(recorded)}")
    found = {}
    for key in OFFSET_KEYS:
        seed = mismatch.FIXED_SEED_SPAN_V if fixed[key] is None else abs(fixed[key])
        values = (OFFSET_SIGMAS * first[key], recorded[key], seed)
        if not all(np.isfinite(value) and value >= 0.0 for value in values):
            raise measure.MeasurementError(f"{key}: three-sigma figures {values}")
        found[key] = max(values) / OFFSET_SIGMAS
    return found


def window_margin(vdd, sigmas):
    """What the half-window keeps after the preset error, the drift reserve and 3 sigma offsets."""
    low, high = plan.window(vdd)
    half = min(plan.vpreset(vdd) - low, high - plan.vpreset(vdd))
    trip = max(sigmas["window_lo"], sigmas["window_hi"])
    return half - PRESET_ERROR_V - DRIFT_RESERVE_V - OFFSET_SIGMAS * (sigmas["ldo"] + trip)


def offset_verdict(cases):
    """Worst step count and ERR runs of the offset cases, and whether R2 and R3 hold."""
    cases = list(cases)
    if not cases:
        raise measure.MeasurementError("no offset case to judge")
    steps = max(case.steps for case in cases)
    errors = sum(bool(case.error) for case in cases)
    return steps, errors, steps <= 1 and errors == 0


# ------------------------------------------------------------------------------------------
# Pump spread
# ------------------------------------------------------------------------------------------
def pump_spread(point, folder):
    """Icp and the UP/DN mismatch at the fixed seed, and their first-order sigmas.

    The seed draws on bias and cp alone, in netlist order, which are the mismatch bench's
    first draws of the same seed.
    """
    workspace = spicelib.Workspace(folder, point, cells=["bias", "cp"])
    vpreset = plan.vpreset(point.vdd)
    window = plan.window(point.vdd)
    text = seeds.cells(Path(workspace.netlist).read_text(), ["bias", "cp"])
    nominal = workspace.folder / "pump_cells.spice"
    nominal.write_text(text)
    workspace.netlist = nominal
    found = {}
    found["icp_sigma"], found["gap_sigma"], _ = mismatch.pump_first_order(workspace, vpreset, "model_cp_groups")
    seed = seeds.SEEDS_CI[0]
    workspace.netlist = workspace.folder / f"pump_cells_seed{seed}.spice"
    workspace.netlist.write_text(seeds.with_mismatch(text, seed))
    _, gap, found["seed_icp"] = mismatch.pump_mismatch(workspace, f"model_cp_seed{seed}", *window, vpreset)
    found["seed_gap"] = float(gap[np.argmax(np.abs(gap))])
    found["seed"] = seed
    return found


def with_pump(parameters, scale=1.0, gap_pct=0.0):
    """The parameters with Icp in both gears scaled, and UP above DN by gap_pct of their mean."""
    up, down = 1.0 + gap_pct / 200.0, 1.0 - gap_pct / 200.0
    if not (scale > 0.0 and down > 0.0):
        raise sampled.ParameterError(f"Icp scaled by {scale:.3f} with UP/DN {up:.3f}/{down:.3f}")
    p = parameters
    mean = 0.5 * (p.icp_up + p.icp_dn)
    gear = 0.5 * (p.icp_up_gear + p.icp_dn_gear)
    return dataclasses.replace(p, icp_up=mean * scale * up, icp_dn=mean * scale * down,
                               icp_up_gear=gear * scale * up, icp_dn_gear=gear * scale * down)


def spur_dbc(frequencies, fref=plan.FREF_HZ):
    """Sideband at fref of a ring whose frequency runs over one reference period as given.

    The deviation's fundamental a1 is a phase modulation of index a1 / fref, and each
    sideband holds half of it.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 8 or not np.all(np.isfinite(frequencies)):
        raise measure.MeasurementError("ripple of fewer than 8 finite points")
    phase = np.exp(-2j * np.pi * np.arange(frequencies.size) / frequencies.size)
    first = 2.0 * abs(np.mean(frequencies * phase))
    return 20.0 * np.log10(max(first / fref / 2.0, 1e-300))


def locked_ripple(parameters, n, code, vctrl):
    """Static phase offset (FB minus REF, s) and the ring's frequency over one locked period."""
    errors = sampled.phase_step_response(parameters, n, code, vctrl, 0.0, 4)
    plant = sampled.Plant(parameters, n, code, vctrl)
    settings = dict(cpen=True, gear=False, pre=False, code=code, n=n, divrstb=True)
    plant._remaining = plant.frequency_hz * (sampled.TREF_S - parameters.divider_delay)
    plant.run(sampled.TREF_S, ref_edges=[], **settings)
    for _ in range(sampled.SETTLE_CYCLES):
        plant.run(sampled.TREF_S, ref_edges=[0.0], **settings)
    span = sampled.TREF_S / RIPPLE_STEPS
    ripple = []
    for step in range(RIPPLE_STEPS):
        plant.run(span, ref_edges=[0.0] if step == 0 else [], **settings)
        ripple.append(plant.frequency_hz)
    return float(np.mean(errors)), np.array(ripple)


def pump_cases(parameters, spread):
    """bw, peaking and lock at Icp +-3 sigma, and the static offset and spur at 3 sigma UP/DN.

    Returns {label: figures} for the Icp cases (None where Icp would not be positive) and
    {sign: (offset, spur)} for the mismatch, each at N = 24 on its ideal code at VPRESET.
    """
    cases = {}
    for label, sign in (("plus", 1), ("minus", -1)):
        scale = 1.0 + sign * ICP_SIGMAS * spread["icp_sigma"]
        if scale <= 0.0:
            cases[label] = None
            continue
        moved = with_pump(parameters, scale)
        bandwidths, peakings = sampled.bandwidth_sweep(moved)
        # the far presets are left out here, as the row's own cases run them at the nominal Icp
        kinds = lock_cases(moved, None, far=False)
        locks = kinds["ideal"] + kinds["one code off"] + kinds["band step"]
        cases[label] = {"scale": scale, "bw_low": sampled.worst(bandwidths, highest=False),
                        "bw_high": sampled.worst(bandwidths), "peaking": sampled.worst(peakings),
                        "lock": sampled.worst(locks)}
    n = max(plan.N_VALUES)
    _, ideal = sampled.codes_in_use(parameters, n)
    offsets = {}
    for label, sign in (("plus", 1), ("minus", -1)):
        moved = with_pump(parameters, 1.0, sign * ICP_SIGMAS * spread["gap_sigma"])
        offset, ripple = locked_ripple(moved, n, ideal, parameters.vpreset)
        offsets[label] = (offset, spur_dbc(ripple))
    return cases, offsets


# ------------------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------------------
def lock_cases(parameters, sigmas, far=True):
    """Lock runs by kind: the ideal preset at every N, one code off, the band step, the
    farthest preset that the sensor gives (SENSOR_CODES_OFF) and presets FARTHER_CODES off at
    both ends of N, and the ideal preset and one code off with the regulator and comparator
    offsets at +-3 sigma at N = 14 and 24. Every run carries the gear's exit charge of the
    parameters. The farther presets are printed and judge no row. With far False the far
    presets are left out and their kinds are empty.

    A positive regulator offset lowers the locked VCTRL and a positive comparator offset
    raises both thresholds, so equal signs push VCTRL toward a window edge.
    """
    ends = (min(plan.N_VALUES), max(plan.N_VALUES))
    kinds = {"ideal": sampled.lock_sweep(parameters, plan.N_VALUES, LOCK_PHASES_EVERY_N, presets="ideal"),
             "one code off": sampled.lock_sweep(parameters, ends, sampled.START_PHASES, presets="neighbours"),
             "band step": sampled.lock_sweep(parameters, ends, STEP_PHASES, presets="step"),
             "sensor's farthest preset": sampled.lock_sweep(parameters, ends, FAR_PHASES, presets=SENSOR_CODES_OFF)
             if far else [],
             "farther preset": sampled.lock_sweep(parameters, ends, FAR_PHASES, presets=FARTHER_CODES) if far else [],
             "offsets": []}
    for sign in (-1, 1) if sigmas else ():
        offsets = {key: sign * OFFSET_SIGMAS * sigma for key, sigma in sigmas.items()}
        label = ", ".join(f"{key} {value * 1e3:+.1f} mV" for key, value in offsets.items())
        for presets in OFFSET_PRESETS:
            found = sampled.lock_sweep(parameters, OFFSET_N_VALUES, OFFSET_PHASES, presets=presets, offsets=offsets)
            kinds["offsets"] += [sampled.Case(case.value, f"{case.where}, {label}", case.steps, case.error)
                                 for case in found]
    return kinds


def far_lines(cases):
    """The slowest start phase of each far preset, one line each."""
    slowest = {}
    for case in cases:
        key = case.where.split(", start")[0]
        if key not in slowest or lock_figure(case) > lock_figure(slowest[key]):
            slowest[key] = case
    lines = []
    for key, case in slowest.items():
        found = re.search(r"preset (\d+) \(ideal (\d+)\)", key)
        if not found:
            raise measure.MeasurementError(f"far preset case {case.where!r} names no preset and ideal code")
        distance = int(found.group(1)) - int(found.group(2))
        lines.append(f"# lock, far preset {distance:+d} codes, {key}: {lock_figure(case):.0f} ns, "
                     f"{case.where.split(', ', 3)[-1]}")
    return lines


def print_parameters(parameters):
    p = parameters
    spicelib.figure("icp_up_ua", p.icp_up * 1e6)
    spicelib.figure("icp_dn_ua", p.icp_dn * 1e6)
    spicelib.figure("icp_up_gear_ua", p.icp_up_gear * 1e6)
    spicelib.figure("icp_dn_gear_ua", p.icp_dn_gear * 1e6)
    spicelib.figure("icp_mismatch_pct", 200 * (p.icp_up - p.icp_dn) / (p.icp_up + p.icp_dn))
    spicelib.figure("pump_idle_na", p.leakage * 1e9)
    spicelib.figure("r_ohm", p.r)
    spicelib.figure("r_gear_ohm", p.r_gear)
    spicelib.figure("c1_pf", p.c1 * 1e12)
    spicelib.figure("c2_pf", p.c2 * 1e12)
    spicelib.figure("icp_r_mv", p.icp_up * p.r * 1e3)
    spicelib.figure("ldo_gain", p.ldo_gain)
    spicelib.figure("ldo_pole_mhz", p.ldo_pole_hz / 1e6)
    spicelib.figure("ldo_offset_mv", p.ldo_offset * 1e3)
    spicelib.figure("divider_delay_ps", p.divider_delay * 1e12)
    vreg = p.vreg(p.vpreset)
    for n in plan.N_VALUES:
        used, ideal = sampled.codes_in_use(p, n)
        curve = p.ring[ideal]
        print(f"# N {n}: codes {used[0]} to {used[-1]}, ideal {ideal} at {curve.hz(vreg) / 1e9:.4f} GHz, "
              f"Kvco/f {curve.gain(vreg) / curve.hz(vreg):.2f} per volt", flush=True)


def print_pump_cases(spread, cases, offsets):
    """Fixed-seed pump figures, and the loop with Icp and the UP/DN mismatch at 3 sigma."""
    seed = spread["seed"]
    spicelib.figure(f"icp_seed{seed}_ua", spread["seed_icp"] * 1e6)
    spicelib.figure(f"cp_seed{seed}_mismatch_pct", spread["seed_gap"])
    print(f"# Icp and UP/DN sigma to first order from group shifts of bias and cp at VPRESET", flush=True)
    spicelib.figure("icp_3sigma_pct", ICP_SIGMAS * spread["icp_sigma"] * 100)
    spicelib.figure("cp_mismatch_3sigma_pct", ICP_SIGMAS * spread["gap_sigma"])
    limits = {"bw_low": (6.0, None), "bw_high": (None, 15.0), "peaking": (None, 1.5), "lock": (None, 1200.0)}
    held = True
    for label, found in cases.items():
        if found is None:
            held = False
            print(f"note: Icp {label} 3 sigma NOT run: Icp would not be positive "
                  f"({1 - ICP_SIGMAS * spread['icp_sigma']:.2f} of nominal)", flush=True)
            continue
        spicelib.figure(f"icp_{label}_3sigma_scale", found["scale"])
        values = {"bw_low": found["bw_low"].value / 1e6, "bw_high": found["bw_high"].value / 1e6,
                  "peaking": found["peaking"].value, "lock": lock_figure(found["lock"])}
        units = {"bw_low": "mhz", "bw_high": "mhz", "peaking": "db", "lock": "ns"}
        for key, value in values.items():
            spicelib.figure(f"{key}_icp_{label}_3sigma_{units[key]}", value)
            low, high = limits[key]
            held &= (low is None or value >= low) and (high is None or value <= high)
            print(f"note: {key}_icp_{label}_3sigma at {found[key].where}", flush=True)
    print(f"note: loop rows with Icp at +-3 sigma {'met' if held else 'NOT met'}", flush=True)
    for label, (offset, spur) in offsets.items():
        spicelib.figure(f"static_offset_cp_{label}_3sigma_ps", offset * 1e12)
        spicelib.figure(f"spur_cp_{label}_3sigma_dbc", spur)


def lock_figure(case):
    """The lock time, or for a run that never locks the span it ran, a lower bound."""
    return case.value if np.isfinite(case.value) else sampled.acquire_span_ns()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    arguments = parser.parse_args()
    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    folder = spicelib.run_folder("model", point)
    print(f"# {point}; figures from the sampled loop model with block parameters from schematic decks",
          flush=True)
    print("# Icp carries VDD and rspread through the bias cell; R, C1 and C2 carry the header's spread",
          flush=True)

    try:
        parameters, load = characterise_blocks(point, folder)
        print_parameters(parameters)
        first, fixed = offset_sigmas(point, folder / "offsets", load)
        sigmas = applied_sigmas(first, fixed)
        bandwidths, peakings = sampled.bandwidth_sweep(parameters)
        kinds = lock_cases(parameters, sigmas)
        locks = kinds["ideal"] + kinds["one code off"] + kinds["band step"] + kinds["sensor's farthest preset"]
        low, high = sampled.worst(bandwidths, highest=False), sampled.worst(bandwidths)
        peak, slow = sampled.worst(peakings), sampled.worst(locks)
        offset = sampled.worst(kinds["offsets"])
        steps, errors, held = offset_verdict(kinds["offsets"])
        beyond = [key for key, value in fixed.items() if value is None]
        held = held and not beyond
        spread = pump_spread(point, folder / "pump")
        icp_cases, pump_offsets = pump_cases(parameters, spread)
    except (spicelib.SimulationError, measure.MeasurementError, sampled.ParameterError, mismatch.MismatchError,
            seeds.NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    spicelib.figure("bw_min_mhz", low.value / 1e6)
    spicelib.figure("bw_max_mhz", high.value / 1e6)
    spicelib.figure("peaking_max_db", peak.value)
    spicelib.figure("lock_ns", lock_figure(slow))
    print(f"note: bw_min_mhz at {low.where}", flush=True)
    print(f"note: bw_max_mhz at {high.where}", flush=True)
    print(f"note: peaking_max_db at {peak.where}", flush=True)
    print(f"note: lock_ns at {slow.where}", flush=True)
    for kind, cases in kinds.items():
        worst = sampled.worst(cases) if cases else None
        print(f"# lock, {kind}: {len(cases)} runs" + (f", worst {worst.value:.0f} ns at {worst.where}" if worst else ""),
              flush=True)
    for line in far_lines(kinds["sensor's farthest preset"] + kinds["farther preset"]):
        print(line, flush=True)
    spicelib.figure("gear_exit_charge_fc", parameters.gear_exit_charge_c * 1e15)
    print(f"# gear exit charge on C2 {'from the plan' if parameters.gear_exit_charge_c == plan.GEAR_EXIT_CHARGE_C else 'measured'}",
          flush=True)

    # the offsets check the step count and ERR; the row's scope has no offsets
    print(f"# offsets: the largest of the first order (ldo group shifts at {load * 1e3:.2f} mA, "
          "comparator input pairs' unit counts), the mismatch bench's eight seeds and seed "
          f"{seeds.SEEDS_CI[0]} here", flush=True)
    spicelib.figure("seed_ldo_mv", fixed["ldo"] * 1e3)
    for key, name in (("window_lo", "win_lo"), ("window_hi", "win_hi")):
        if fixed[key] is None:
            print(f"note: seed {seeds.SEEDS_CI[0]}: {name} trip beyond +-{mismatch.FIXED_SEED_SPAN_V * 1e3:g} mV "
                  "of its tap, counted at the span", flush=True)
        else:
            spicelib.figure(f"seed_{name}_mv", fixed[key] * 1e3)
    spicelib.figure("first_order_ldo_3sigma_mv", OFFSET_SIGMAS * first["ldo"] * 1e3)
    spicelib.figure("first_order_win_lo_3sigma_mv", OFFSET_SIGMAS * first["window_lo"] * 1e3)
    spicelib.figure("first_order_win_hi_3sigma_mv", OFFSET_SIGMAS * first["window_hi"] * 1e3)
    spicelib.figure("offset_ldo_3sigma_mv", OFFSET_SIGMAS * sigmas["ldo"] * 1e3)
    spicelib.figure("offset_win_lo_3sigma_mv", OFFSET_SIGMAS * sigmas["window_lo"] * 1e3)
    spicelib.figure("offset_win_hi_3sigma_mv", OFFSET_SIGMAS * sigmas["window_hi"] * 1e3)
    spicelib.figure("offset_margin_mv", window_margin(point.vdd, sigmas) * 1e3)
    spicelib.figure("lock_offsets_ns", lock_figure(offset))
    spicelib.figure("offset_steps_max", steps)
    spicelib.figure("offset_err_runs", errors)
    print(f"note: lock_offsets_ns at {offset.where}", flush=True)
    print(f"note: R2 and R3 {'met' if held else 'NOT met'} with 3 sigma offsets at N 14 and 24: "
          f"{steps} band steps at most and {errors} ERR runs of {len(kinds['offsets'])}, "
          "at most one step and no ERR allowed"
          + (f", seed trip beyond its search for {', '.join(beyond)}" if beyond else ""), flush=True)
    print_pump_cases(spread, icp_cases, pump_offsets)
    print(f"# {len(bandwidths)} bandwidth points", flush=True)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    spicelib.figure("bench_cpu_s", usage.ru_utime + usage.ru_stime + spicelib.child_cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
