# Parallel RLC seen by the load, damped like the regulator at 2 to 4 mA
natural_frequency = 2.4e6  # Hz
quality = 0.25
capacitance = 200e-12      # F
