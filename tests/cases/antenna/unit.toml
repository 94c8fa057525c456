[library]
mag_path = ["mag"]

[[cell]]
name = "diode_unit"
layout = "mag/diode_unit.mag"
