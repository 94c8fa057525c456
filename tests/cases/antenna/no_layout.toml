[[cell]]
name = "reference"

[[bench]]
name = "dc"
