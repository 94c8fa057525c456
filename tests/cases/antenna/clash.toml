[[cell]]
name = "reference"
layout = "mag/reference.mag"
