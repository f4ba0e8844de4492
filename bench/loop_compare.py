# ==========================================================================================
# loop_compare.py  the sampled model's answer to the locked run's step
# ==========================================================================================
import numpy as np

from bench.loop_locked import PHASE_STEP, STEP_CYCLES
from model import sampled


def model_response(parameters, n, code):
    """The sampled model's answer to the same step, its own static offset taken out."""
    vctrl = sampled.locked_vctrl(parameters, n, code)
    stepped = sampled.phase_step_response(parameters, n, code, vctrl, PHASE_STEP, STEP_CYCLES)
    still = sampled.phase_step_response(parameters, n, code, vctrl, 0.0, STEP_CYCLES)
    return np.asarray(stepped) - np.asarray(still), float(np.mean(still))


def picoseconds(values):
    return " ".join(f"{value * 1e12:+.2f}" for value in values)
