# ==========================================================================================
# limits.toml  two corners and six rows for the datasheet tests
# ==========================================================================================

[[corner]]
name     = "tt"
process  = "tt"
vdd      = 0.70
temp     = 27
params   = {rspread = 1.0, cspread = 1.0}

[[corner]]
name     = "ss"
process  = "ss"
vdd      = 0.665
temp     = 125
params   = {rspread = 1.2, cspread = 1.2}

[[spec]]
name     = "range_low"
about    = "Lowest frequency reached by the bands"
figure   = "ring.fmin_ghz"
max      = 3.5
unit     = "GHz"
at       = {temp = [-40, 27]}

[[spec]]
name     = "band_overlap"
about    = "Least overlap of adjacent bands"
figure   = "ring.overlap_min_pct"
min      = 20
unit     = "%"

[[spec]]
name     = "preset_band"
about    = "Codes between the preset and the ideal code"
figure   = "preset.code_error_max"
max      = 1
unit     = "codes"
at       = {temp = [-40, 27]}
corners  = ["tt"]

[[spec]]
name     = "det_jitter"
about    = "Deterministic jitter, peak-to-peak TIE"
figure   = "loop.tie_pp_ps"
max      = 5
unit     = "ps"

[[spec]]
name     = "logic_route"
about    = "Routing violations after the flow"
figure   = "flow.route_violations"
max      = 0
unit     = "violations"
corners  = ["tt"]

[[spec]]
name     = "ref_spur_stretch"
about    = "Reference spur, stretch goal"
figure   = "loop.ref_spur_dbc"
max      = -35
unit     = "dBc"
stretch  = true
