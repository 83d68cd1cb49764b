# Underdamped parallel RLC whose damping conductance rises with the load
natural_frequency = 2e6    # Hz
quality = 1.5
capacitance = 1e-9         # F
conductance_slope = 2.1    # S/A, about +50% of 1/R over 2 mA
