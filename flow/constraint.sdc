# ==========================================================================================
# constraint.sdc  clocks and exceptions of pll_ctrl (ps, fF)
# ==========================================================================================
current_design pll_ctrl

# ------------------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------------------
# Each clock is set at the fastest it can run anywhere in the design's range.
#   REF   250 MHz reference.
#   FB    The fastest band at VPRESET reaches 12.2 GHz over the corners (ring bench), which
#         is 871 MHz (1148 ps) at the smallest N of 14. 1000 ps leaves room for VCTRL above VPRESET
#         during acquisition.
#   SCKC  Eight control-ring periods, 14.8 ns at the top of the fitted Nr range (Dc 1849 ps).
#         10 ns keeps the count correct for a sensor well past that end.
#   SCKR  Eight reference-ring periods, 8 * 64 * 1849 / 400 = 2367 ps at the same end. 1500 ps
#         lets the counter count true up to Nr 630, far into the out-of-range error.
set periods [dict create \
  REF   4000 \
  FB    1000 \
  SCKC 10000 \
  SCKR  1500 ]

dict for {name period} $periods {
  create_clock -name $name -period $period [get_ports $name]
}
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold  20 [all_clocks]

# ------------------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------------------
# The four clocks are unrelated. Every crossing ends in a two-flop synchroniser or a bundle
# held by a handshake, so it keeps only a bound of the faster period, which also keeps the
# bits of the Gray FB count within one FB cycle of each other.
foreach from [dict keys $periods] {
  foreach to [dict keys $periods] {
    if {$from eq $to || ($from eq "REF" && $to eq "FB")} continue
    set bound [expr {min([dict get $periods $from], [dict get $periods $to])}]
    set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}

# REF reaches FB only as asynchronous clears of the missing-edge counters and of the missing
# flag. A release anywhere in an FB cycle costs at most one count.
set_false_path -from [get_clocks REF] -to [get_clocks FB]

# ------------------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------------------
set ref_inputs  [get_ports {ADDR[*] WDATA[*] WE}]
set ref_outputs [get_ports {RDATA[*] SEN SRSTB BAND[*] DIVSEL[*] PRE GEAR CPEN DIVRSTB WCK LOCK LOL ERR}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# Register port, driven by a master on REF
set_input_delay  -clock REF -max 2000 $ref_inputs
set_input_delay  -clock REF -min    0 $ref_inputs

# Loop controls and status to the analog blocks and the register master
set_output_delay -clock REF -max 1000 $ref_outputs
set_output_delay -clock REF -min    0 $ref_outputs
set_output_delay -clock SCKC -max 1000 [get_ports VCOEN]
set_output_delay -clock SCKC -min    0 [get_ports VCOEN]

# The missing-REF flag and the sensor flags act on these outputs without a clock of their
# own, because REF may be absent. They are static once set.
set_false_path -from [get_clocks {FB SCKC SCKR}] -to $ref_outputs

# RSTN asserts every reset at once and is released through a synchroniser in each domain
set_false_path -from [get_ports RSTN]

# WLO and WHI are latched by the comparators on WCK, held for eight REF cycles and taken in
# through two-flop synchronisers
set_false_path -from [get_ports {WLO WHI}]
