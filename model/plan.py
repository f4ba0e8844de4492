# ==========================================================================================
# plan.py  frequency plan and loop constants
# ==========================================================================================
"""Numbers that the benches, the model and the fit share."""

# ------------------------------------------------------------------------------------------
# Frequency plan
# ------------------------------------------------------------------------------------------
FREF_HZ = 250e6
N_VALUES = (14, 16, 18, 20, 22, 24)
PDIV_VALUES = tuple(n // 2 for n in N_VALUES)
BAND_BITS = 5
CODES = tuple(range(2 ** BAND_BITS))

# ------------------------------------------------------------------------------------------
# VCTRL window, ratiometric to VDD (taps of the ladder in win)
# ------------------------------------------------------------------------------------------
VLO_RATIO = 0.39 / 0.70
VPRESET_RATIO = 0.45 / 0.70
VHI_RATIO = 0.51 / 0.70

# ------------------------------------------------------------------------------------------
# Sensor
# ------------------------------------------------------------------------------------------
SENSOR_NC = 64
SENSOR_DIVIDE = 8
NR_RANGE = (200, 400)

# ------------------------------------------------------------------------------------------
# Loop filter and pump
# ------------------------------------------------------------------------------------------
# Icp of the plan's nominal plant, which the logic bench runs against, with R/2 in gear.
# The pump itself gives 64.8 uA at tt 27 C and rises with temperature, the filter's R in
# gear is R/4, and the model bench measures both.
ICP_A = 44.4e-6
GEAR_ICP = 4
R_OHM = 600.0
C1_F = 400e-12
C2_F = 10e-12

# Charge that the gear switch leaves on C2 as it opens, positive into VCTRL. The design
# review's filter run with bias and a kit-size gear driver gave +0.52 to +1.12 mV on the
# 10 pF C2 at the nine points (+5.2 to +11.2 fC), and the largest is taken.
GEAR_EXIT_CHARGE_C = 11.2e-15


def vpreset(vdd):
    return VPRESET_RATIO * vdd


def window(vdd):
    return VLO_RATIO * vdd, VHI_RATIO * vdd


def target_hz(n):
    return n * FREF_HZ

# ------------------------------------------------------------------------------------------
# Sequencer counts
# ------------------------------------------------------------------------------------------
# The logic's parameters are generated from these, and the sampled model times its steps
# with the same numbers. Counts on SCKC are sized at the fastest sensor clock.
ENABLE_WAIT_SCKC         = 128
PRESET_SETTLE_SCKC       = 256
REF_EDGES_BEFORE_RELEASE = 16
GEAR_REF_CYCLES          = 120
CHECK_REF_CYCLES         = 30
MISSING_REF_FB           = 4
LOCK_WINDOW_REF          = 32
LOCK_WINDOWS             = 3

# The gear's exit charge moves the phase by up to about 25 ps, so lock can come no sooner
# than some 50 ns after the gear, and the gear is kept short. Below about 100 cycles the
# slow R-C1 tail at ss -40 C holds a preset six codes off back by 500 ns in the sampled model.
GEAR_NS = GEAR_REF_CYCLES * 1e9 / FREF_HZ

# The first window read comes at cycle 30, since the reads go on to the gear's end anyway.
# From 62 cycles a preset eight or nine codes off at 125 C, N 24, stepped late and the gear's
# restarts took lock to 1.23 us (tt) and 1.49 us (ss) in the sampled model.

# LOCK without a band step comes from LOCK_WINDOWS windows counted after the gear, the
# detector's enable and the sequencer adding two cycles. Three windows keep it near the
# 225 cycles of the earlier 1 us gear, which the loop bench's settling run waits for.
LOCK_REF_CYCLES = GEAR_REF_CYCLES + LOCK_WINDOWS * LOCK_WINDOW_REF + 2
LOCK_NS = LOCK_REF_CYCLES * 1e9 / FREF_HZ

# ------------------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------------------
# rtl/band_step.sv holds these as localparams of its own, outside the generated file, and
# tests/test_rtl_bench.py keeps the two equal. A step is kept to four codes because the
# window spans 11 or more codes at every corner and N, so no step can cross it.
STEP_CHECK_REF_CYCLES    = 15
STEP_CODES_MAX           = 4
