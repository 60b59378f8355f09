# limits_unknown_process: a process with no MOS corner in the kit models
kit = "ihp-sg13g2"

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.2
temp    = 25
