kind = "models"
[[corner]
name = "tt"
