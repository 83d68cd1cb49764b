# Load current drawn from a capacitor that is held through a resistor
resistance = 50.0        # ohm
capacitance = 10e-9      # F
