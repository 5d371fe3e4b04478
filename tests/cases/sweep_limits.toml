kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {iload = [1e-3, 20e-3], esr = [0.01, 0.1]}

[[spec]]
name = "psrr_1k"
figure = "psrr.psrr_1k_db"
min = 50
unit = "dB"
