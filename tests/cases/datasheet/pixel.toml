# Datasheet cases: a small pixel configuration
include = "tests/cases/datasheet/pixel.limits.toml"

[library]
cells = ["lna", "balun", "core"]

[[spec]]
name = "lna_transient"
figure = "lnatran.gain_error_db"
max = 0.2
unit = "dB"
about = "LNA gain from a 2 ns CW transient against .ac at 140 GHz"
