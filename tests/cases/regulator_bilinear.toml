# Two-stage regulator with Miller compensation through a nulling resistor.
# States are the gate, the output and the voltage across Cc.
load_capacitance = 200e-12     # F
miller_capacitance = 3.7e-12   # F
gate_capacitance = 1e-12       # F
nulling_resistance = 1.2e3     # ohm
amplifier_gm = 60e-6           # S
feedback_ratio = 0.6667
amplifier_conductance = 0.19e-6  # S
pass_gm = 24.5e-3              # S at the 2 mA rest load
pass_conductance = 2.4e-3      # S
divider_conductance = 67e-6    # S
pass_gm_slope = 6.0            # S/A
