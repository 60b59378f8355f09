# limits_no_corner: kit named, corners missing
kit = "ihp-sg13g2"

[library]
cells = ["sg13g2_inv_1"]
