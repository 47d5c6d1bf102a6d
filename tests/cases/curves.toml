# Datasheet curves run by hand outside CI: signoff sim tests/cases/curves.toml psrr_sweep --corner tt --samples 0
# `make psrr-passband` runs the same bench on the psrr row's 12 samples.
include = ["signoff/cretau.toml"]

[[bench]]
name = "psrr_sweep"
deck = "benches/hand/psrr_sweep.sp"
minutes = 10

[[spec]]
name = "psrr_curve"
figure = "psrr_sweep.rejection_1m_db"
stretch = true
samples = 12
unit = "dB"
about = "Supply rejection at 1 MHz, 1 MHz band, for the curve of each mismatch sample"
