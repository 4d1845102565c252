# Worst slack at one corner

read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
