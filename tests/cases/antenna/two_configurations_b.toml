[library]
mag_path = ["build/mag", "mag/extra"]

[[cell]]
name = "reference"
layout = "build/mag/reference.mag"

[[cell]]
name = "varactor_bias"
layout = "build/mag/varactor_bias.mag"
