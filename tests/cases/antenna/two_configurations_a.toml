[library]
mag_path = ["mag", "build/mag"]

[[cell]]
name = "reference"
layout = "build/mag/reference.mag"

[[cell]]
name = "arm_bias"
layout = "build/mag/arm_bias.mag"
