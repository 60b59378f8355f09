# limits_garbled: the corner table is never closed
kit = "ihp-sg13g2"

[[corner]
name    = "tt"
