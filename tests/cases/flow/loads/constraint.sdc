current_design pll_ctrl
# loads-begin
set_load 4 [all_outputs]
# loads-end
set_false_path -from [get_ports RSTN]
