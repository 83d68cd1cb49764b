KISAL capacitor-less LDO regulator
==================================

KISAL holds a 1.35 V rail within 3% for the synthesizer and LNA of a SKY130 radio SoC. It runs
from a 1.62 to 1.98 V input, at loads from 50 uA to 5 mA and from -40 to 85 C, and needs no
capacitor on the rail beyond a 200 pF MIM. A two-stage loop regulates it: an NMOS-pair error
amplifier with a PMOS mirror drives a PMOS pass device, Miller compensated from the output to
the pass gate through a nulling resistor, with a lead capacitor across the top leg of the
feedback divider. A beta-multiplier with a static start-up branch biases the amplifier.

Its worst-case droop is searched, not assumed. A search on a bilinear macromodel, whose
parameters come from block simulations at each corner, finds the worst load pattern between
2 and 4 mA that slews at most 0.2 mA/ns over 2 us. The transistor circuit is then simulated under
that pattern, and under a plain step aligned with it, at every corner.

Views and runs
--------------

The core (bias, error amplifier, Cc and Rz) is drawn and extracted. The pass device and the
divider are schematic. Every transistor figure below is from that view, and the model figures
are from the macromodel. The runs, all on 2026-12-24, are:

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Run
     - Command
     - Verdict or output
   * - A
     - ``signoff run signoff/kisal.toml``
     - SIGNOFF PASS
   * - B
     - ``signoff run signoff/kisal_crossings.toml``
     - SIGNOFF PASS
   * - C
     - ``signoff run signoff/kisal_core.toml`` (DRC in KLayout and Magic, LVS, extraction)
     - SIGNOFF PASS
   * - D
     - ``make crossings``, outside CI
     - ``doc/records/crossings.txt``
   * - E
     - ``signoff sim signoff/kisal.toml model --corner tt,slow,fast``
     - the macromodel's block figures
   * - F
     - ``make datasheet`` (``.noise``, load and supply steps at three corners, and the plots from run A)
     - ``doc/plots/``
   * - G
     - ``make step-records STEPS_TAG=_landed``, the step part of ``make records``, outside CI
     - ``doc/records/load_steps_landed.txt``, ``doc/records/supply_steps_landed.txt``
   * - H
     - the step runs of ``make datasheet``, plotted by ``python -m kisal.datasheet --steps-only``
     - ``doc/plots/load_step.png``, ``doc/plots/supply_step.png``

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high passives) and fast (ff, 1.98 V,
85 C, low passives). The crossings are the nine corners of ``signoff/kisal_crossings.toml``,
which set transistors, passives, supply and temperature apart.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - supply
     - 1.62 to 1.98 V input
   * - vss
     - supply
     - ground
   * - vref
     - input
     - 0.9 V reference, fed through 1 kohm
   * - vout
     - output
     - 1.35 V rail, 200 pF MIM load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - input voltage
     - 1.62 to 1.98 V
   * - load current
     - 50 uA to 5 mA
   * - temperature
     - -40 to 85 C
   * - rail capacitance
     - 200 pF MIM (cap_mim_m3_1, 316 x 316 um)
   * - output
     - 1.35 V, untrimmed

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 24 14 9 9 9 17 10 8

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Worst crossing
     - View
     - Run
   * - output error, 50 uA to 5 mA
     - at most 3%
     - 0.22%
     - 0.16%
     - 0.84%
     - 1.91% (fs_198_hot_low)
     - extracted
     - A, B
   * - droop under the searched pattern
     - at most 200 mV, stretch 150 mV
     - 91.0 mV
     - 76.7 mV
     - 102.5 mV
     - 107.1 mV (fs_198_hot_low)
     - extracted
     - A, D
   * - searched droop less plain-step droop
     - at least 0 mV
     - 0
     - 0
     - 0
     - 0
     - extracted
     - A, D
   * - phase margin at 50 uA
     - at least 45 deg
     - (51.6)
     - 57.2
     - 55.0
     - 48.3 (ss_198_hot_low)
     - extracted
     - A, B
   * - phase margin at 5 mA
     - at least 45 deg
     - (53.5)
     - 58.4
     - 54.0
     - 48.5 (ss_198_cold_high)
     - extracted
     - A, B
   * - PSRR at 10 kHz, 5 mA
     - at least 40 dB
     - 46.9 dB
     - 43.2 dB
     - 49.3 dB
     - 40.7 dB (ss_162_hot_high)
     - extracted
     - A, B
   * - mismatch yield, 100 fixed seeds
     - at least 0.97
     -
     - 1.00 (5 mA)
     -
     - 1.00 (fs_198_hot_low, 50 uA)
     - extracted
     - A, B
   * - quiescent current, no load
     - at most 120 uA at tt
     - 113.6 uA
     -
     -
     - no limit there
     - extracted
     - A
   * - start-up from a 10 us ramp
     - at most 30 us
     - 9.7 us
     - 9.7 us
     - 9.7 us
     - 9.7 us
     - extracted
     - A, D
   * - start-up from a forced-off bias
     - at most 30 us
     -
     - 1.6 us
     - 0.5 us
     - 1.4 us (ss_198_cold_high)
     - extracted
     - A, D
   * - amplifier gain into the pass gate, 5 mA
     - at least 37.5 dB
     - 41.4 dB
     - 39.4 dB
     - 42.5 dB
     - 39.8 dB (ss_162_cold_low)
     - extracted
     - C, D
   * - model droop against transistors
     - within 15%
     - 4.9%
     - 4.1%
     - 4.8%
     - 5.7% (ss_198_cold_high)
     - model
     - A, D

The phase margins at tt, in parentheses, are not a row of the specification. The quiescent
current is held at tt only, and reads up to 139.7 uA at the crossings with low passives, where the
divider draws more. The output noise from 10 Hz to 100 kHz at 5 mA is 23.8 uV rms at tt,
22.6 at slow and 24.8 at fast (run F), an estimate from ngspice ``.noise``, dominated by the
flicker noise of the input pair.

Worst load pattern
------------------

At every corner the search returns one slew-limited step from 2 to 4 mA, which rises 1977 ns
(tt, fast) or 1978 ns (slow) into the 2 us window, so that the lowest output falls at the end of
the window. At 2 to 4 mA the loop is overdamped, so one edge is the worst the model finds. The
refinement on the bilinear model changes the transistors' droop by less than 0.05 mV against the
linear seed (run A):

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed pattern
     - Refined pattern
     - Plain step
     - Model, refined pattern
   * - tt
     - 90.92 mV
     - 90.97 mV
     - 90.97 mV
     - 86.55 mV
   * - slow
     - 76.63 mV
     - 76.67 mV
     - 76.67 mV
     - 73.52 mV
   * - fast
     - 102.47 mV
     - 102.50 mV
     - 102.50 mV
     - 97.62 mV

.. image:: plots/droop.png
   :width: 100%

Moving the refined pattern 0, 5 and 10 ns earlier changes the transistors' droop by 0.056 mV at
most (``doc/records/droop_shift.txt``), so no later peak is cut off by the window's end.

Macromodel
----------

The model's states are the pass gate, the output, the node between Rz and Cc, the feedback tap
and the mirror's share of the amplifier's current. Nodal analysis gives
C dx/dt = -G x + M x w + d w, with w the load above its 2 mA rest, so that
dx/dt = A x + N x w + b w with A = -C⁻¹G, N = C⁻¹M and b = C⁻¹d (``kisal/macromodel.py``). The
pass device's transconductance grows with the load, from its value at rest to the 2 to 4 mA
chord of its gate voltage, which is one bilinear term. The boost raises the amplifier's tail
with the load, so its prompt and late gm, its mirror's rate and its output conductance run
linearly from their values at 2 mA to those at 4 mA, which is the other. Every entry comes from
a block run at the corner inside the droop bench (``kisal/blocks.py``), and none is fitted to the
whole regulator:

- ``kisal_core`` with its gate and output held, once at the 2 mA gate voltage and once at the
  4 mA one, with isense fed by the pass cell's sense device at the same gate voltage: Rz, Cc and
  the side capacitances from a 1 MHz admittance matrix, and the current into the gate after a
  60 mV step of the pair's input, which gives the amplifier's settled gm and the share and time
  constant of the part that passes the mirror.
- ``kisal_pass`` at the corner's supply with its drain at 1.35 V: the gate voltage at 2, 3 and
  4 mA from a DC sweep, and gm, gds and the gate and drain capacitances at rest.
- ``kisal_divider`` with both ends held, and the rail MIM: the divider's conductances, the lead
  capacitor and the rail capacitance.

.. list-table:: Block figures (run E)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - amplifier gm, 60 mV step (uS)
     - 200.4
     - 161.3
     - 239.8
   * - mirror share, time constant (ns)
     - 0.54, 7.2
     - 0.49, 8.5
     - 0.57, 6.5
   * - amplifier output conductance (uS)
     - 2.04
     - 1.90
     - 2.94
   * - Rz (kohm), Cc (pF)
     - 1.66, 9.40
     - 1.83, 10.46
     - 1.47, 8.38
   * - pass gm at rest, 2 to 4 mA chord (mS)
     - 18.96, 24.01
     - 22.93, 28.59
     - 16.47, 20.87
   * - pass gds at rest (mS)
     - 0.82
     - 1.56
     - 0.62
   * - pass gate capacitance with the wire, core's gate side (pF)
     - 3.27, 0.14
     - 3.06, 0.15
     - 3.41, 0.13
   * - divider top, bottom conductance (uS)
     - 187.1, 93.6
     - 170.4, 85.2
     - 210.8, 105.4
   * - lead capacitor (pF)
     - 9.84
     - 11.00
     - 8.74
   * - rail capacitance (pF)
     - 199.9
     - 223.0
     - 177.8
   * - model droop, searched pattern (mV)
     - 86.5
     - 73.5
     - 97.6

The model reads 4 to 5% below the transistors at tt, slow and fast, and 1.5 to 5.7% below them
at the nine crossings (run D). The attempts that led to this
form, and the figure that was wrong before it, are in ``doc/failures.rst``.

Loop and supply rejection
-------------------------

.. image:: plots/loop_gain.png
   :width: 80%

Loop gain at the pass gate from the two-injection probe, at 50 uA and 5 mA, slow and fast
(run A).

.. image:: plots/psrr.png
   :width: 80%

Supply rejection at 5 mA, tt, slow and fast (run A).

Load regulation, noise and mismatch
-----------------------------------

.. image:: plots/load_regulation.png
   :width: 80%

Settled output against load current, tt, slow and fast (run A).

.. image:: plots/noise.png
   :width: 80%

Output noise density at 5 mA, an estimate from ``.noise`` (run F).

.. image:: plots/mismatch.png
   :width: 80%

Output error of the 100 fixed-seed mismatch samples at slow and 5 mA (run A).

Load and supply steps
---------------------

We step the load across the whole range, from 50 uA to 5 mA and back, at the 0.2 mA/ns bound
(24.75 ns edges), and the supply from 1.62 to 1.98 V and back in 1 us at 50 uA and at 5 mA. Each
dip or lift is taken from the output's settled level before the edge. Each settling time runs
from the start of the edge until the output stays within 1% of 1.35 V (13.5 mV) of the level it
settles to after that edge. No row of the specification covers these steps.

These are the figures of the design as it stands, before the load-adaptive bias, and they will
be regenerated once that is built. They come from run G on the extracted core with the schematic
pass device and divider, and the step runs of ``make datasheet`` give the same figures.

.. list-table:: Load step (run G)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - dip, 50 uA to 5 mA (mV)
     - 354.5
     - 298.0
     - 393.8
   * - settling after it (us)
     - 0.37
     - 0.46
     - 0.29
   * - lift, 5 mA to 50 uA (mV)
     - 250.8
     - 206.8
     - 279.9
   * - settling after it (us)
     - 0.82
     - 0.83
     - 0.65

The rising load edge takes the output well below the band, down to 0.97 V at fast, and the
falling edge up to 1.63 V. Both are back within 1% in under 0.9 us.

.. list-table:: Supply step, at 50 uA and 5 mA (run G)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lift, 1.62 V to 1.98 V (mV)
     - 27.4, 26.5
     - 33.3, 31.5
     - 23.6, 23.5
   * - settling after it (us)
     - 1.10, 1.05
     - 1.14, 1.09
     - 1.08, 1.03
   * - dip, 1.98 V to 1.62 V (mV)
     - 28.0, 29.1
     - 34.4, 34.9
     - 23.6, 25.4
   * - settling after it (us)
     - 1.10, 1.08
     - 1.15, 1.12
     - 1.08, 1.06

The supply edge lasts 1 us, so the settling times include it. The regulator starts from the
corner's own supply, and vin moves to 1.62 V by 30 us, so that every corner sees the same step.

.. image:: plots/load_step.png
   :width: 100%

Output and load current at each load edge, tt, slow and fast (run H).

.. image:: plots/supply_step.png
   :width: 100%

Output at 50 uA and 5 mA and the supply at each supply edge, tt, slow and fast (run H).

Layout
------

.. image:: kisal_core_layout.png
   :width: 80%

The drawn core, 153.6 x 103.0 um, from ``layout/kisal_core.py`` (run C). The pass device
(pfet_01v8_lvt, 1300 um by 0.6 um in 100 fingers) and the divider (three res_high_po units
1.41 by 22 um with a 70 x 70 um lead MIM) are not drawn yet and are simulated from their
schematics.

Logic
-----

The regulator has no logic, so no logic bench, reset test or OpenROAD flow applies.
