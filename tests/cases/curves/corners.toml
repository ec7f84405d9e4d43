include = ["more_corners.toml"]

[[corner]]
name = "ss_cold"
process = "ss"

[[corner]]
name = "tt"
process = "tt"
