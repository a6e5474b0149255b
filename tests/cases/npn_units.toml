# Configuration that lists the npn13G2 unit tests' schematic

kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["cell"]

[[cell]]
name = "cell"
layout = ""
schematic = "tests/cases/npn_units_schematic.sp"
