[[cell]]
name = "reference"
layout = "build/gds/reference.gds"
