# Routed logic power from a gate-level run

read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_ODB)
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)

# Annotate every pin from the simulation
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
sta::redirect_file_begin $::env(POWER_REPORT).annotation
report_activity_annotation -report_unannotated
sta::redirect_file_end

report_power -format json -digits 6 > $::env(POWER_REPORT).json
