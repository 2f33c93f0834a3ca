read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

foreach window {cal done} {
    read_vcd -scope power_tb/dut $::env(POWER)/$window.vcd
    report_activity_annotation
    report_power -digits 6 > $::env(POWER)/$window.rpt
}
