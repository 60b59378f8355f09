# limits_nokit: limits for a kit that does not exist
kit = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25
