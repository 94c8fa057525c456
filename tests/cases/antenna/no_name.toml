[library]
mag_path = ["mag", "build/mag"]

[[cell]]
layout = "build/mag/reference.mag"
