# ==========================================================================================
# test_noise.py  jitter estimate on spectra and kicks with known answers
# ==========================================================================================
import math
import shutil
import subprocess

import numpy as np
import pytest

from model import noise, sampled

PERIOD = 170e-12
CHARGE = 1e-15


# ------------------------------------------------------------------------------------------
# Resistor noise through the filter
# ------------------------------------------------------------------------------------------
FILTER_DECK = """* R of the loop filter into VCTRL with the pump open
.temp {temp}
Vin     in     0      0 ac 1
Rin     in     0      1k
R1      vctrl  nc1    {r}
C1      nc1    0      {c1}
C2      vctrl  0      {c2}
* noiseless DC path for the operating point
Gdc     vctrl  0      vctrl 0 1e-12
.control
noise v(vctrl) vin dec 20 10k 1g
setplot noise1
wrdata filter_noise.txt onoise_spectrum
.endc
.end
"""


def test_resistor_noise_at_vctrl_against_4ktr(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the resistor noise check")
    r, c1, c2, temp = 600.0, 400e-12, 10e-12, 125.0
    (tmp_path / "filter.sp").write_text(FILTER_DECK.format(temp=temp, r=r, c1=c1, c2=c2))
    done = subprocess.run(["ngspice", "-b", "filter.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "filter_noise.txt")
    frequency, simulated = data[:, 0], data[:, 1] ** 2

    expected = noise.resistor_density(r, temp) * np.abs(noise.filter_divider(frequency, r, c1, c2)) ** 2
    assert np.allclose(simulated, expected, rtol=0.02)
    assert noise.integrate(frequency, simulated) == pytest.approx(noise.integrate(frequency, expected), rel=0.02)
    assert noise.resistor_density(r, temp) == pytest.approx(4 * 1.380649e-23 * 398.15 * 600)


# ------------------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------------------
def test_integral_of_known_spectra():
    frequency = np.logspace(3, 9, 61)
    assert noise.integrate(frequency, 1e-30 * np.ones(61)) == pytest.approx(1e-30 * (125e6 - 10e3), rel=1e-4)
    assert noise.integrate(frequency, 1e-20 / frequency ** 2) == pytest.approx(1e-20 * (1 / 10e3 - 1 / 125e6),
                                                                               rel=1e-3)
    assert noise.rms_jitter(frequency, 4e-30 * np.ones(61), 1e6, 2e6) == pytest.approx(2e-15 * 1e3, rel=1e-4)


def test_phase_noise_of_known_jitter():
    frequency = np.array([1e6, 2e6])
    # 1e-30 s^2/Hz at 1 GHz is (2 pi)^2 1e-12 rad^2/Hz, half of it in one sideband
    level = noise.phase_noise_dbc(frequency, [1e-30, 1e-30], 1e9)
    assert level == pytest.approx(10 * math.log10(0.5 * (2 * math.pi) ** 2 * 1e-12) * np.ones(2))


@pytest.mark.parametrize("frequency, density", [
    ([1e9, 1e3], [1.0, 1.0]),
    ([1e3, 1e9], [1.0, -1.0]),
    ([1e3, 1e9], [1.0, float("nan")]),
    ([1e3, 1e6], [1.0, 1.0]),
    ([1e3], [1.0]),
    ([1e3, 1e9], [1.0]),
    ([1e3, 1e9], ["1.0", "garbled"]),
    ([], []),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, density)


# ------------------------------------------------------------------------------------------
# ISF from kicks
# ------------------------------------------------------------------------------------------
def kicked_edges(isf, phases, spacing=8, charge=CHARGE):
    """Rising edges of an ideal oscillator, each kick moving every later edge by isf * charge."""
    count = spacing * (len(phases) + 2)
    edges = np.arange(count) * PERIOD
    kicks = []
    for index, phase in enumerate(phases):
        time = edges[spacing * (index + 1)] + phase * PERIOD
        edges[edges > time] += isf(phase) * charge
        kicks.append(time)
    return edges, kicks


def measured_isf(isf, phases, charge=CHARGE):
    edges, kicks = kicked_edges(isf, phases, charge=charge)
    found = [noise.kick_response(edges, time, PERIOD) for time in kicks]
    return noise.isf_fit([kick.phase for kick in found], np.array([kick.shift for kick in found]) / charge), found


def test_isf_of_a_sinusoidal_response():
    dc, amplitude = 0.05e3, 0.4e3
    phases = (0.01 + np.arange(24) * 0.618034) % 1.0
    fit, found = measured_isf(lambda phase: dc + amplitude * math.sin(2 * math.pi * phase), phases)
    assert [kick.phase for kick in found] == pytest.approx(list(phases), abs=1e-6)
    assert fit.dc == pytest.approx(dc, rel=1e-3)
    assert fit.sines[0] == pytest.approx(amplitude, rel=1e-3)
    assert fit.rms == pytest.approx(math.sqrt(dc ** 2 + amplitude ** 2 / 2), rel=1e-3)
    assert fit.residual < 1e-3 * amplitude


def test_isf_sign_and_scale():
    phases = (0.01 + np.arange(16) * 0.618034) % 1.0
    shape = lambda phase: 0.1e3 + 0.3e3 * math.cos(2 * math.pi * phase)  # noqa: E731
    base, _ = measured_isf(shape, phases)
    flipped, _ = measured_isf(lambda phase: -shape(phase), phases)
    double, found = measured_isf(lambda phase: 2 * shape(phase), phases)
    assert flipped.dc == pytest.approx(-base.dc, rel=1e-3)
    assert double.rms == pytest.approx(2 * base.rms, rel=1e-3)
    assert all(kick.shift > 0 for kick in found if shape(kick.phase) > 0)


def test_linearity_of_two_kick_sizes():
    assert noise.linearity_error(1e-13, 2e-13, 2, 1e-13) == pytest.approx(0.0)
    assert noise.linearity_error(1e-13, 2.2e-13, 2, 1e-13) == pytest.approx(0.1)
    assert noise.linearity_error(-1e-13, -2.2e-13, 2, 2e-13) == pytest.approx(0.05)
    assert noise.linearity_error(1e-13, -2e-13, 2, 1e-13) == pytest.approx(2.0)
    with pytest.raises(noise.NoiseError):
        noise.linearity_error(1e-13, float("nan"), 2, 1e-13)
    with pytest.raises(noise.NoiseError):
        noise.linearity_error(1e-13, 2e-13, 2, 0.0)


def test_missing_kick_data_fails():
    edges, kicks = kicked_edges(lambda phase: 100.0, [0.3, 0.6])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(edges[:10], kicks[1], PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(edges[::-1], kicks[0], PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(edges, kicks[0], 2.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.isf_fit([0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45], np.ones(8))
    with pytest.raises(noise.NoiseError):
        noise.isf_fit([0.1, 0.5], [1.0, 1.0])


# ------------------------------------------------------------------------------------------
# Device noise through the ISF
# ------------------------------------------------------------------------------------------
def test_white_noise_through_a_flat_isf():
    grid = np.array([1e5, 1e6])
    phases = 16
    density = noise.isf_time_density(grid, np.full(phases, 2e3), np.full(phases, 1e-22), np.zeros((phases, 2)))
    assert density == pytest.approx(4e6 * 1e-22 / (2 * math.pi * grid) ** 2)
    twice = noise.isf_time_density(grid, np.full(phases, 2e3), np.full(phases, 2e-22), np.zeros((phases, 2)))
    assert twice == pytest.approx(2 * density)


def test_flicker_needs_the_isf_dc():
    grid = np.array([1e5])
    phases = np.arange(16) / 16
    flicker = np.full((16, 1), 1e-20)
    odd = noise.isf_time_density(grid, 1e3 * np.sin(2 * math.pi * phases), np.zeros(16), flicker)
    offset = noise.isf_time_density(grid, 1e3 * np.sin(2 * math.pi * phases) + 0.2e3, np.zeros(16), flicker)
    assert odd[0] == pytest.approx(0.0, abs=1e-40)
    assert offset[0] == pytest.approx(0.04e6 * 1e-20 / (2 * math.pi * 1e5) ** 2, rel=1e-9)


def test_split_of_white_and_flicker():
    frequency = np.logspace(3, 10, 71)
    density = 1e-22 + 1e-16 / frequency
    white, flicker = noise.white_and_flicker(frequency, density, np.array([1e4, 1e6]))
    assert white == pytest.approx(1e-22 + 1e-26)
    assert flicker == pytest.approx([1e-20, 1e-22], rel=1e-3)


# ------------------------------------------------------------------------------------------
# Pump, logic edges and control noise
# ------------------------------------------------------------------------------------------
def test_pump_gating():
    tref, icp = 4e-9, 50e-6
    white = noise.pump_input_density(1e-22, np.zeros(1), 0.01, icp, tref)
    flicker = noise.pump_input_density(0.0, np.full(1, 1e-22), 0.01, icp, tref)
    assert white[0] == pytest.approx((tref / icp) ** 2 * 1e-24)
    assert flicker[0] == pytest.approx((tref / icp) ** 2 * 1e-26)
    with pytest.raises(noise.NoiseError):
        noise.pump_input_density(1e-22, np.zeros(1), 1.5, icp, tref)


def test_edge_of_a_logic_stage():
    # sigma^2 = S t / (2 I^2) per edge, spread over rate / 2
    white, transition, current, rate = 1e-22, 10e-12, 100e-6, 6e9
    density = noise.edge_density(white, np.zeros(1), transition, current, rate)
    sigma2 = white * transition / (2 * current ** 2)
    assert density[0] * rate / 2 == pytest.approx(sigma2)
    with pytest.raises(noise.NoiseError):
        noise.edge_density(white, np.zeros(1), 1e-9, current, rate)


def test_control_noise_scale():
    frequency = np.array([1e6])
    density = noise.control_time_density(frequency, [1e-18], 30e9, 6e9)
    assert density[0] == pytest.approx(25 * 1e-18 / (2 * math.pi * 1e6) ** 2)
    with pytest.raises(noise.NoiseError):
        noise.control_time_density(frequency, [1e-18, 1e-18], 30e9, 6e9)


# ------------------------------------------------------------------------------------------
# Loop transfers
# ------------------------------------------------------------------------------------------
def test_transfers_of_a_constant_gain():
    closed, error = noise.loop_transfers(lambda f: 3.0 * np.ones_like(f), np.array([1e6]))
    assert closed[0] == pytest.approx(0.5625)
    assert error[0] == pytest.approx(0.0625)


def test_sampled_loop_tracks_inside_and_passes_outside():
    parameters = sampled.nominal("tt", 27)
    n = 24
    code = sampled.codes_in_use(parameters, n)[1]
    gain = sampled.open_loop_z(parameters, n, code, parameters.vpreset)
    closed, error = noise.loop_transfers(gain, np.array([1e4, 120e6]))
    assert closed[0] == pytest.approx(1.0, abs=1e-3)
    assert error[0] < 1e-4
    assert error[1] == pytest.approx(1.0, abs=0.2)
    with pytest.raises(noise.NoiseError):
        noise.loop_transfers(lambda f: np.full(f.shape, np.nan), np.array([1e6]))


def test_shares_add_in_power():
    frequency = np.logspace(3, 9, 7)
    found, total = noise.shares(frequency, {"a": 3e-30 * np.ones(7), "b": 4e-30 * np.ones(7)})
    assert total == pytest.approx(math.sqrt(7e-30 * (125e6 - 10e3)), rel=1e-4)
    assert found["b"] > found["a"]
    with pytest.raises(noise.NoiseError):
        noise.shares(frequency, {})


# ------------------------------------------------------------------------------------------
# Junction rule on the benches' own device lines
# ------------------------------------------------------------------------------------------
from pathlib import Path  # noqa: E402

from bench import junction, spicelib  # noqa: E402
from bench import model as model_bench  # noqa: E402
from bench import noise as noise_bench  # noqa: E402
from bench.blocks import cp as cp_bench  # noqa: E402
from bench.blocks import lpf as lpf_bench  # noqa: E402

VCO_CELL = """.subckt vco VREG VSS EN B0 B1 B2 B3 B4 P0 P1 P2
Nn0     P0     P2     VSS    VSS   nmos_slvt l=80n nfin=192 asej={jarea(192)}
Np0     P0     P2     VREG   VREG  pmos_slvt l=80n nfin=176 asej={jarea(176)}
Nc03    B3     P0     B3     B3    pmos_lvt l=240n nfin=80 asej={jarea(80)}
Nc13    B3     P1     B3     B3    pmos_lvt l=240n nfin=80 asej={jarea(80)}
Nc04    B4     P0     B4     B4    pmos_lvt l=240n nfin=160 asej={jarea(160)}
.ends vco
"""


class Folder:
    point = spicelib.corner("tt")


def test_bench_decks_carry_the_junction_rule():
    decks = [model_bench.divider_body(6e9, 24), cp_bench.pulse_body(100e-12, 60e-12),
             lpf_bench.preset_body("method=gear"), lpf_bench.leakage_body(0.7),
             noise_bench.stage_noise_one(Folder, ("buf 4", 64, 54), 0.45, 0)]
    for deck in decks:
        assert "jarea(" in deck
        assert junction.check(deck, "deck") == []


def test_ring_devices_and_bank_units_read_from_the_vco_cell():
    assert noise_bench.device_line(VCO_CELL, "Np0") == ("pmos_slvt", "80n", 176)
    assert noise_bench.device_line(VCO_CELL, "Nn0") == ("nmos_slvt", "80n", 192)
    assert noise_bench.bank_units(VCO_CELL, 3) == [("pmos_lvt", "240n", 80)] * 2
    assert noise_bench.bank_units(VCO_CELL, 4) == [("pmos_lvt", "240n", 160)]


def test_bank_off_its_topology_or_missing_fails():
    with pytest.raises(spicelib.SimulationError, match="no bank device on B0"):
        noise_bench.bank_units(VCO_CELL, 0)
    on_node = VCO_CELL.replace("Nc04    B4     P0     B4     B4", "Nc04    B4     B4     P0     B4")
    with pytest.raises(spicelib.SimulationError, match="not gate on a ring node"):
        noise_bench.bank_units(on_node, 4)
    with pytest.raises(spicelib.SimulationError, match="no vco cell"):
        noise_bench.bank_units("", 4)
    with pytest.raises(spicelib.SimulationError, match="no device Nn9"):
        noise_bench.device_line(VCO_CELL, "Nn9")


def test_bank_replica_follows_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VCO_CELL)
    decks = {}

    class Workspace:
        point = spicelib.corner("tt")
        folder = tmp_path

        def __init__(self):
            self.netlist = netlist

        def simulate(self, name, title, body):
            decks[name] = body
            (tmp_path / "noise_bank.txt").write_text("\n".join(f"{10 ** (3 + k / 4):g} 1e-9" for k in range(20)))

    assert noise_bench.bank_driver_noise(Workspace(), 0, 0.45) is None
    noise_bench.bank_driver_noise(Workspace(), 0b11000, 0.45)
    lines = [line for line in decks["noise_bank"].splitlines() if line.startswith("Nb")]
    assert len(lines) == 1 and lines[0].split()[1:5] == ["y", "mid", "y", "y"] and "nfin=160" in lines[0]
    assert junction.check(decks["noise_bank"]) == []
    assert Path(netlist).exists()
