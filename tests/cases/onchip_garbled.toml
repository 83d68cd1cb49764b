kind = "models"
name = "kisal_onchip"
[[spec]
name = "start_peak_onchip"
