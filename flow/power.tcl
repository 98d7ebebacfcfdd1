# zw_logic's power at the typical Liberty, clock running, inputs at 10 % activity
set results $::env(RESULTS)
read_db $results/6_final.odb
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_sdc $results/6_final.sdc
set_power_activity -input -activity 0.1
report_power
