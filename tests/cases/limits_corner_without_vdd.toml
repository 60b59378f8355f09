# limits_corner_without_vdd: the second corner lacks its supply
kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
temp    = 125
