NOMINAL = 1.35                  # V
BAND = 0.03 * NOMINAL           # V, the specification's +-3%

# BIAS ALIVE CHECK
BIAS_RESISTOR = 19.65e3         # ohm, rs at its nominal value
BIAS_RANGE = (1e-6, 10e-6)      # A
