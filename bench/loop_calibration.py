# ==========================================================================================
# loop_calibration.py  sensor calibration and the preset band code
# ==========================================================================================
from bench import sensor, spicelib
from model import mapper


def calibrate(point, folder, n):
    """Sensor transient, count ratio and the mapper's band code for N."""
    workspace = spicelib.Workspace(folder / "calibration", point, sensor.cells(), merged=True)
    result = sensor.run_sensor(workspace)
    code = mapper.preset_code(result["nr"], n, mapper.load_table())
    return result, code
