kind = "models"

[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {vlogic = 1.2}
