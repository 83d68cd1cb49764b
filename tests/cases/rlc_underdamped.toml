# Parallel RLC seen by the load
natural_frequency = 2e6  # Hz
quality = 1.5
capacitance = 1e-9       # F
