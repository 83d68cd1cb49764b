KISAL capacitor-less LDO regulator
==================================

KISAL holds a 1.35 V rail within 3% for the synthesizer and LNA of a SKY130 radio SoC. It runs
from a 1.62 to 1.98 V input, at loads from 50 uA to 5 mA and from -40 to 85 C, and needs no
capacitor on the rail beyond a 200 pF MIM. A two-stage loop regulates it: an NMOS-pair error
amplifier with a PMOS mirror drives a PMOS pass device, Miller compensated from the output to
the pass gate through a nulling resistor, with a lead capacitor across the top leg of the
feedback divider. A beta-multiplier with a static start-up branch biases the amplifier, and the
amplifier's tail grows with the load through a sense device beside the pass device. An enable
input turns it off with no branch of the core conducting and the rail discharged, and on with the
pass gate held at vin until the bias is alive.

Its worst-case droop is searched, not assumed. A search on a bilinear macromodel, whose
parameters come from block simulations at each corner, finds the worst load pattern between
2 and 4 mA that slews at most 0.2 mA/ns over 2 us. The transistor circuit is then simulated under
that pattern, and under a plain step aligned with it, at every corner.

Views and runs
--------------

The core (bias, error amplifier, Cc and Rz, and the enable) and the divider are drawn and
extracted. The pass device is schematic. Every transistor figure below is from that view unless
it says otherwise, and the model figures are from the macromodel. The runs are listed below.
Runs A to D, F and J to L were made on 2026-12-25 on the core as drawn now, with dummies beside
every matched device. The block figures of run E and the records of run G were made on 2026-12-24
on the earlier drawing of the core, before the dummies, and were not made again. At tt, the only corner
compared, two of the 27 block figures moved by more than 5% since: the amplifier's mirror time
constants, 8.17 and 6.48 ns against 7.40 and 5.89 ns (``doc/records/model_tt.txt``).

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
     - ``make datasheet`` (``.noise``, load and supply steps at three corners, and the plots from
       run A)
     - ``doc/plots/``
   * - G
     - ``make records``, outside CI
     - ``doc/records/load_steps.txt``, ``doc/records/supply_steps.txt``,
       ``doc/records/shutdown.txt``
   * - J
     - ``signoff run signoff/kisal_divider.toml`` (DRC in KLayout and Magic, LVS, extraction)
     - SIGNOFF PASS
   * - K
     - ``signoff run signoff/kisal_onchip.toml``, the on-chip mode with the schematic reference
     - SIGNOFF OPEN, with the row ``filter_offset`` missed at slow and listed in
       ``signoff/pending``
   * - L
     - ``signoff run signoff/kisal_trim.toml``, the trim register's testbench and flow
     - SIGNOFF PASS
   * - H
     - ``make step-records STEPS_TAG=_landed`` on the design before the load-adaptive bias, and
       ``make landed-steps`` for its curves in the step plots
     - ``doc/records/load_steps_landed.txt``, ``doc/records/supply_steps_landed.txt``

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high passives) and fast (ff, 1.98 V,
85 C, low passives). The crossings are the 42 corners of ``signoff/kisal_crossings.toml``: every
process (tt, ss, ff, sf, fs) at each supply, temperature and passive extreme, and two at 1.8 V.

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
   * - en
     - input
     - enable, 1.8 V CMOS in the vin domain, active high; tied to vin when unused, but some
       supply ramps then take the rail above the band (Enable)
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
     - 0.13%
     - 0.08%
     - 0.49%
     - 1.20% (fs_198_hot_low)
     - extracted
     - A, B
   * - droop under the searched pattern
     - at most 200 mV, stretch 150 mV
     - 89.7 mV
     - 72.4 mV
     - 105.1 mV
     - 110.3 mV (fs_198_hot_low)
     - extracted
     - A, D
   * - searched droop less plain-step droop
     - at least 0 mV
     - 0.002
     - 0
     - 0
     - -0.025 to 0.006 mV
     - extracted
     - A, D
   * - phase margin at 50 uA
     - at least 45 deg
     - (56.4)
     - 61.2
     - 56.5
     - 53.9 (tt_198_hot_low)
     - extracted
     - A, B
   * - phase margin at 5 mA
     - at least 45 deg
     - (61.2)
     - 66.0
     - 62.5
     - 56.1 (ff_198_cold_high)
     - extracted
     - A, B
   * - PSRR at 10 kHz, 5 mA
     - at least 40 dB
     - 49.5 dB
     - 46.3 dB
     - 50.4 dB
     - 42.4 dB (fs_162_hot_high)
     - extracted
     - A, B
   * - PSRR, slow taken to 85 C
     - at least 40 dB
     -
     - 44.4 dB
     -
     -
     - extracted
     - A
   * - mismatch yield, 100 fixed seeds
     - at least 0.97
     -
     - 1.00 (5 mA)
     -
     - 1.00 (fs_198_hot_low, 50 uA; sf_162_cold_high, 5 mA)
     - extracted
     - A, B
   * - quiescent current, no load
     - at most 120 uA at tt, aim 110 uA
     - 106.8 uA
     -
     -
     - no limit there
     - extracted
     - A
   * - start-up from a 10 us ramp, en tied high, vref ramping from 0 to 0.9 V with the supply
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
     - 2.7 us
     - 0.7 us
     - 2.7 us (sf_162_cold_high)
     - extracted
     - A, D
   * - peak output, 100 ns supply ramp, en tied high, vref ramping from 0 to 0.9 V with the supply
     - at most 1.3905 V
     - 1.358 V
     - 1.353 V
     - 1.368 V
     - 1.374 V (fs_198_hot_low)
     - extracted
     - A, B
   * - peak output, 10 us supply ramp, en tied high, vref ramping from 0 to 0.9 V with the supply
     - at most 1.3905 V
     - 1.360 V
     - 1.358 V
     - 1.365 V
     - 1.376 V (fs_198_hot_high)
     - extracted
     - A, B
   * - peak output after en rises
     - at most 1.3905 V
     - 1.359 V
     - 1.353 V
     - 1.369 V
     - 1.375 V (fs_198_hot_low)
     - extracted
     - A, B
   * - settling after en rises
     - at most 30 us
     - 1.4 us
     - 2.7 us
     - 0.7 us
     - 2.7 us (sf_162_cold_high)
     - extracted
     - A, D
   * - discharge below 0.1 V after en falls, no load
     - at most 20 us
     - 0.99 us
     - 1.31 us
     - 0.83 us
     - 1.73 us (ss_162_hot_high)
     - extracted
     - A, B
   * - supply current with en low, no load
     - at most 1 uA at tt
     - 0.031 uA
     - 0.003 uA
     - 8.3 uA
     - 26.2 uA (fs_198_hot_low), no limit there
     - extracted
     - A, G
   * - amplifier gain into the pass gate, 5 mA
     - at least 37.5 dB
     - 51.2 dB
     - 43.8 dB
     - 52.5 dB
     - 43.0 dB (sf_162_cold_high)
     - extracted
     - C, D
   * - divider ratio error, divider alone
     - at most 691 ppm
     - 0 ppm
     - 0 ppm
     - 0 ppm
     -
     - extracted
     - J
   * - model droop against transistors
     - within 15%
     - 7.9%
     - 6.8%
     - 7.4%
     - 9.3% (sf_198_cold_high)
     - model
     - A, D

The phase margins at tt, in parentheses, are not a row of the specification (``make sim
BENCH=loop CORNER=tt AT=iload=50u`` and ``5m``). The quiescent current is held at tt only, and
reads up to 128.8 uA at the crossings with low passives, where the divider draws more. The
crossing configuration also prints the aims as stretch rows: PSRR at least 42 dB, phase margin
at least 48 degrees at both loads and output error at most 1.5% at every crossing, all met
(run B). The droop aim, no more than the 107.1 mV of the design before the load-adaptive bias,
is met at tt, slow and fast and missed at fs_198_hot_low by 3.2 mV (Design failures, Droop at
fs_198_hot_low above its aim). The output noise from 10 Hz to 100 kHz at 5 mA is 16.6 uV rms at tt,
15.7 at slow and 17.6 at fast (run F), an estimate from ngspice ``.noise``, dominated by the
flicker noise of the input pair. On the on-chip reference it is 16.6, 15.8 and 17.6 uV rms
(run K), because the reference's own 132 uV at its tap is filtered to under 1 uV at vref.

Enable
------

``en`` is a 1.8 V CMOS input in the vin domain. While it is low, the bias mirror's gate is at vin,
nbias and the limiter's gate are at vss, the start-up injector is opened, the pass gate is held
at vin and an NMOS of about 1 kohm discharges the rail. When it rises, the pass gate stays held
until the start-up's dead-bias flag (kick) falls, which needs current in the NMOS half of the
beta multiplier. The amplifier then takes the gate down at the slew of its tail current on Cc,
and with the supply up the rail rises without passing the top of the band. A supply ramp with
``en`` tied to vin is started the same way, but a ramp of 1 to 10 us takes the rail above the
top of the band when vref is present before the supply, and a 1 us ramp at fast does so even
with vref ramping with the supply (failing, no row). On a ramp the bias comes alive part-way up,
so the hold lets go early: the amplifier pulls the gate down while the rail is below its target,
and as the input goes on rising the gate climbs back only at the slew that the base tail sets
on Cc, so the rail follows the input past 1.35 V. The start-up rows ramp vref with the supply.

.. image:: plots/enable.png
   :width: 100%

Supply, ``en``, pass gate, output and supply current at 50 uA, tt, slow and fast (run A): the
whole run, then the rising and the falling edge of ``en``.

The supply current with ``en`` low is the pass device's leakage into the discharged rail. Every
branch that ``en`` opens carries at most 8.3 nA at every corner and crossing (the bias mirror's
copies at fs_198_hot_low, shutdown bench on the schematic, run G). The table gives the supply
current 35 us after ``en`` falls with no load, the time from ``en`` falling until the rail stays
under 0.1 V, and the highest output while the supply ramps from 0 V in 10 us with ``en`` low and
vref ramping with it (enable bench, extracted core and divider, run G); with vref held at 0.9 V
the rail rises higher. Only the first is a row, at tt (1 uA). The last is not held by any row:
below about 0.7 V of supply neither the hold nor the discharge device has gate drive, and the lvt
pass device conducts at a Vsg of 0.1 V when hot (Design failures, Rail lifted while the supply
ramps with en low).

.. list-table:: With en low, no load (run G)
   :header-rows: 1

   * - Corner
     - Supply current
     - Discharge below 0.1 V
     - Output during the supply ramp
   * - tt
     - 31.2 nA
     - 0.95 us
     - 0.35 V
   * - slow
     - 3.5 nA
     - 1.25 us
     - 0.28 V
   * - fast
     - 8.3 uA
     - 0.80 us
     - 0.42 V
   * - tt_162_cold_low
     - 3.6 nA
     - 0.87 us
     - 0.33 V
   * - tt_162_cold_high
     - 3.5 nA
     - 1.08 us
     - 0.35 V
   * - tt_162_hot_low
     - 1.0 uA
     - 1.17 us
     - 0.35 V
   * - tt_162_hot_high
     - 1.0 uA
     - 1.48 us
     - 0.37 V
   * - tt_198_cold_low
     - 3.5 nA
     - 0.60 us
     - 0.33 V
   * - tt_198_cold_high
     - 3.5 nA
     - 0.74 us
     - 0.36 V
   * - tt_198_hot_low
     - 1.2 uA
     - 0.87 us
     - 0.36 V
   * - tt_198_hot_high
     - 1.2 uA
     - 1.09 us
     - 0.38 V
   * - ss_162_cold_low
     - 3.5 nA
     - 1.01 us
     - 0.26 V
   * - ss_162_cold_high
     - 3.5 nA
     - 1.25 us
     - 0.28 V
   * - ss_162_hot_low
     - 134.9 nA
     - 1.32 us
     - 0.29 V
   * - ss_162_hot_high
     - 134.9 nA
     - 1.66 us
     - 0.31 V
   * - ss_198_cold_low
     - 3.5 nA
     - 0.69 us
     - 0.26 V
   * - ss_198_cold_high
     - 3.5 nA
     - 0.85 us
     - 0.28 V
   * - ss_198_hot_low
     - 154.7 nA
     - 0.97 us
     - 0.30 V
   * - ss_198_hot_high
     - 154.7 nA
     - 1.21 us
     - 0.31 V
   * - ff_162_cold_low
     - 4.3 nA
     - 0.76 us
     - 0.40 V
   * - ff_162_cold_high
     - 4.3 nA
     - 0.95 us
     - 0.42 V
   * - ff_162_hot_low
     - 7.2 uA
     - 1.08 us
     - 0.41 V
   * - ff_162_hot_high
     - 7.2 uA
     - 1.36 us
     - 0.43 V
   * - ff_198_cold_low
     - 4.4 nA
     - 0.53 us
     - 0.41 V
   * - ff_198_cold_high
     - 4.4 nA
     - 0.63 us
     - 0.43 V
   * - ff_198_hot_low
     - 8.3 uA
     - 0.80 us
     - 0.42 V
   * - ff_198_hot_high
     - 8.3 uA
     - 1.01 us
     - 0.44 V
   * - sf_162_cold_low
     - 3.5 nA
     - 0.92 us
     - 0.23 V
   * - sf_162_cold_high
     - 3.5 nA
     - 1.14 us
     - 0.25 V
   * - sf_162_hot_low
     - 42.6 nA
     - 1.19 us
     - 0.24 V
   * - sf_162_hot_high
     - 42.5 nA
     - 1.49 us
     - 0.26 V
   * - sf_198_cold_low
     - 3.4 nA
     - 0.64 us
     - 0.23 V
   * - sf_198_cold_high
     - 3.4 nA
     - 0.79 us
     - 0.25 V
   * - sf_198_hot_low
     - 48.2 nA
     - 0.89 us
     - 0.24 V
   * - sf_198_hot_high
     - 48.1 nA
     - 1.11 us
     - 0.26 V
   * - fs_162_cold_low
     - 10.6 nA
     - 0.85 us
     - 0.44 V
   * - fs_162_cold_high
     - 10.6 nA
     - 1.06 us
     - 0.46 V
   * - fs_162_hot_low
     - 22.7 uA
     - 1.30 us
     - 0.49 V
   * - fs_162_hot_high
     - 22.7 uA
     - 1.66 us
     - 0.50 V
   * - fs_198_cold_low
     - 11.8 nA
     - 0.58 us
     - 0.44 V
   * - fs_198_cold_high
     - 11.8 nA
     - 0.69 us
     - 0.46 V
   * - fs_198_hot_low
     - 26.2 uA
     - 0.95 us
     - 0.51 V
   * - fs_198_hot_high
     - 26.2 uA
     - 1.21 us
     - 0.51 V
   * - ss_180_hot_low
     - 144.8 nA
     - 1.10 us
     - 0.30 V
   * - tt_low
     - 31.2 nA
     - 0.85 us
     - 0.34 V

Worst load pattern
------------------

At every corner the search returns one slew-limited step from 2 to 4 mA, which rises 1976 ns
(tt), 1978 ns (slow) or 1975 ns (fast) into the 2 us window, so that the lowest output falls at
the end of the window. At 2 to 4 mA the loop is overdamped, so one edge is the worst the model
finds. The refinement on the bilinear model changes the transistors' droop by less than 0.02 mV
against the linear seed (run A):

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed pattern
     - Refined pattern
     - Plain step
     - Model, refined pattern
   * - tt
     - 89.45 mV
     - 89.45 mV
     - 89.45 mV
     - 82.37 mV
   * - slow
     - 72.17 mV
     - 72.18 mV
     - 72.18 mV
     - 67.30 mV
   * - fast
     - 104.76 mV
     - 104.76 mV
     - 104.76 mV
     - 97.02 mV

.. image:: plots/droop.png
   :width: 100%

Moving the refined pattern 0, 5 and 10 ns earlier changes the transistors' droop by 0.02 mV at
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
   * - amplifier gm, 60 mV step, at 2 and 4 mA (uS)
     - 195.9, 252.6
     - 196.1, 247.7
     - 201.8, 251.6
   * - mirror share, time constant at 2 mA (ns)
     - 0.65, 7.4
     - 0.61, 7.5
     - 0.68, 7.1
   * - amplifier output conductance at 2 and 4 mA (uS)
     - 1.40, 1.72
     - 1.44, 1.78
     - 2.03, 2.07
   * - Rz (kohm), Cc (pF)
     - 0.97, 9.40
     - 1.07, 10.46
     - 0.86, 8.38
   * - pass gm at rest, 2 to 4 mA chord (mS)
     - 18.96, 24.01
     - 22.93, 28.59
     - 16.47, 20.87
   * - pass gds at rest (mS)
     - 0.82
     - 1.56
     - 0.62
   * - pass gate capacitance with the wire, core's gate side (pF)
     - 3.27, 0.21
     - 3.06, 0.23
     - 3.42, 0.20
   * - divider top, bottom conductance (uS)
     - 187.1, 93.6
     - 170.4, 85.2
     - 210.8, 105.4
   * - lead capacitor with its extracted plate wiring (pF)
     - 10.26
     - 11.42
     - 9.15
   * - rail capacitance (pF)
     - 199.9
     - 223.0
     - 177.8
   * - model droop, searched pattern (mV)
     - 82.4
     - 67.3
     - 97.0

The model reads 6.8 to 7.9% below the transistors at tt, slow and fast (run A), and 3.0 to 9.3%
below them at the 42 crossings (run D), within the 15% of the row but short of the 5% that we aim
for. The boost's term gives the model the amplifier's extra gm as soon as the load edge ends,
while on transistors the sense current and the tail's diode follow it with a lag of 10 to 20 ns,
about the droop's own duration. The attempts that led to this form are in the design failure
notes.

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

Output noise density at 5 mA with the bench reference and with the on-chip reference, an
estimate from ``.noise`` (run F).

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

Each cell gives the figure after the load-adaptive bias, from run G on the extracted core and
divider with the schematic pass device, and before it, from run H on the extracted core with the
schematic pass device and divider.

.. list-table:: Load step, after and before (runs G and H)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - dip, 50 uA to 5 mA (mV)
     - 375.1, 354.5
     - 306.5, 298.0
     - 427.7, 393.8
   * - settling after it (us)
     - 0.31, 0.37
     - 0.34, 0.46
     - 0.28, 0.29
   * - lift, 5 mA to 50 uA (mV)
     - 241.5, 250.8
     - 195.2, 206.8
     - 281.9, 279.9
   * - settling after it (us)
     - 0.89, 0.82
     - 0.87, 0.83
     - 0.78, 0.65

The rising load edge takes the output well below the band, down to 0.93 V at fast, and the
falling edge up to 1.63 V. Both are back within 1% in under 0.9 us. The dip is 8 to 33 mV deeper
than before, because the base tail that slews the gate from light load is half what it was, and
the boost follows the load only after the edge. It settles faster, once the boost has come up.

.. list-table:: Supply step at 50 uA and 5 mA, after and before (runs G and H)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lift, 1.62 V to 1.98 V (mV), 50 uA
     - 45.4, 27.4
     - 53.3, 33.3
     - 39.1, 23.6
   * - lift, 1.62 V to 1.98 V (mV), 5 mA
     - 19.7, 26.5
     - 21.5, 31.5
     - 20.1, 23.5
   * - settling after it (us), 50 uA and 5 mA
     - 1.20, 1.02
     - 1.25, 1.03
     - 1.16, 1.02
   * - dip, 1.98 V to 1.62 V (mV), 50 uA
     - 49.0, 28.0
     - 60.1, 34.4
     - 40.7, 23.6
   * - dip, 1.98 V to 1.62 V (mV), 5 mA
     - 21.3, 29.1
     - 24.0, 34.9
     - 21.6, 25.4
   * - settling after it (us), 50 uA and 5 mA
     - 1.20, 1.03
     - 1.25, 1.05
     - 1.15, 1.04

The supply edge lasts 1 us, so the settling times include it, and the settling times in this
table are after the change. At 5 mA the boost lowers the lift and dip by a quarter to a third.
At 50 uA they grow by about 70%, because the light-load loop now runs on the 11 uA base tail
alone. Every step stays within the ±3% band (40.5 mV) at 5 mA and leaves it by up to 20 mV at
50 uA and slow. The regulator starts from the corner's own supply, and vin
moves to 1.62 V by 30 us, so that every corner sees the same step.

.. image:: plots/load_step.png
   :width: 100%

Output and load current at each load edge, tt, slow and fast, after the change (run F, solid)
and before it (run H, dashed).

.. image:: plots/supply_step.png
   :width: 100%

Output at 50 uA and 5 mA and the supply at each supply edge, tt, slow and fast, after the change
(run F, solid) and before it (run H, dashed).

On-chip mode
------------

``kisal_ldo_ref`` is the regulator on its own trimmed bandgap (``kisal_ref``, design note
``doc/reference.rst``). The trim is made once, at tt and 27 C with 1 mA, at the regulator's
output: the trim search steps the code from 0 to 31 and keeps the code nearest 1.35 V (14 for
the nominal design), and every other row of the mode runs at that code. Each mismatch sample is
trimmed on its own mismatch before it is judged. The figures are from ``signoff run
signoff/kisal_onchip.toml`` (run K, SIGNOFF OPEN, with ``filter_offset`` missed at slow and
pending) on the extracted core and divider with the schematic pass device and reference. The
reference passes its tap to vref through a noise filter with a corner far below 10 Hz, bypassed
at start-up and after en rises. A change of the code restarts the bypass too, but one made
after the start-up bypass has ended takes the rail out of the band (below).

.. list-table:: On-chip mode (run K)
   :header-rows: 1
   :widths: 30 18 10 10 10 22

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Worst crossing
   * - output error after the trim, 50 uA to 5 mA
     - at most 3%
     - 0.19%
     - 0.84%
     - 0.55%
     - 1.06% (fs_198_hot_low)
   * - trimmed mismatch samples in the band, 100 samples
     - at least 0.97
     -
     -
     -
     - 1.00 (fs_198_hot_low, worst 1.42%)
   * - phase margin at 50 uA
     - at least 45 deg
     - 56.7
     - 61.5
     - 56.9
     - 54.3 (tt_198_hot_low)
   * - phase margin at 5 mA
     - at least 45 deg
     - 61.5
     - 65.7
     - 62.7
     - 56.4 (ff_198_cold_high)
   * - rail PSRR at 10 kHz, 5 mA
     - at least 40 dB
     - 48.2 dB
     - 46.0 dB
     - 48.8 dB
     - 41.2 dB (fs_162_hot_high)
   * - rail noise, 10 Hz to 100 kHz, 5 mA
     - at most 50 uV rms at tt
     - 16.6 uV
     - 15.8 uV
     - 17.6 uV
     -
   * - quiescent current with the reference
     - at most 120 uA at tt
     - 114.6 uA
     -
     -
     -
   * - start-up from a 10 us ramp
     - at most 30 us
     - 18.1 us
     - 24.9 us
     - 16.6 us
     -
   * - start-up from en
     - at most 30 us
     - 8.7 us
     - 15.7 us
     - 6.3 us
     -
   * - peak output, 100 ns and 10 us ramps, en tied high
     - at most 1.3905 V
     - 1.352 V
     - 1.346 V
     - 1.353 V
     - 1.347 V (ff_198_cold_low)
   * - peak output after en rises
     - at most 1.3905 V
     - 1.352 V
     - 1.345 V
     - 1.353 V
     - 1.348 V (ff_198_cold_low)
   * - peak output after en is low for 200 ns, 40 us after it rose
     - at most 1.3905 V
     - 1.352 V
     - 1.345 V
     - 1.353 V
     - 1.347 V (ff_198_cold_low)
   * - vref above its settled value, start-up, en and pulse 40 us after en rose
     - at most 0.5%
     - 0.019%
     - 0.019%
     - 0.020%
     - 0.12% (ff_198_cold_low, en)
   * - end of the filter's bypass after a 10 us ramp
     - at most 70 us
     - 41.7 us
     - 66.9 us
     - 28.9 us
     - 52.7 us (ff_198_cold_high)
   * - vref against the tap after the bypass
     - at most 300 uV
     - 45 uV
     - 587 uV, missed
     - 132 uV
     - 221 uV (fs_198_hot_low)
   * - reference drift, -40 to 85 C
     - at most 0.5% of 0.9 V
     - 0.35%
     - 0.37%
     - 0.36%
     -
   * - reference rejection at 10 kHz, at vref
     - at least 56 dB
     - 105.3 dB
     - 106.4 dB
     - 104.0 dB
     - 104.0 dB (ff_198_cold_low)
   * - reference current
     - at most 12 uA at tt
     - 7.8 uA
     -
     -
     -

The mode's start-up rows run three sequences: the supply ramping from 0 V in 100 ns or 10 us
with en tied to vin, en rising with the supply up and the code already set, and en low for
200 ns 40 us after it rose. Outside them, three cases take the rail or vref out of its limits
(failing, no row):

- A change of the code after the start-up bypass has ended takes the rail out of the band. While
  the follower is stopped its tail node leaks toward ground, and when the count restarts the
  follower, that node's jump couples through the well and source of the input device into the
  tap, which the follower passes to vref. Load the code while en is low, before en rises, as in
  the on-chip enable rows.
- en low for 200 ns long after start-up takes vref past its settled value by more than the
  row's 0.5%, by the same cause. The rail's peak stays below the top of the band.
- With en tied to vin, a supply ramp of 1 ms leaves the rail below the band for a time of the
  order of seconds: the bypass ends before the supply is up, while the tap is still short of its
  value, and vref then follows the tap only through the filter, whose time constant is seconds.
  With a supply slower than the rows' 10 us, en must rise after the supply is up, as in the
  on-chip enable rows.

The reference's own ports are vin, vss, en, trim4 to trim0 (trim4 the MSB, vref rising with
the code) and vref. Its trim covers -3.6% to +3.5% of 0.9 V at tt in steps of 1.6 to 2.5 mV.

.. image:: plots/trim.png
   :width: 100%

Trim codes chosen at tt for the 100 mismatch samples, and each sample's worst output error at
fs_198_hot_low after its trim (run K).

.. image:: plots/reference.png
   :width: 80%

vref against temperature at tt, slow and fast at code 14, each temperature from its own start-up
(``make datasheet``, schematic reference).

Trim register
-------------

``kisal_trim`` (``rtl/kisal_trim.sv``) holds the code: a 5-bit shift register fed MSB first from
``sdi`` on each rising edge of ``clk``, copied on a clock edge with ``load`` high into the holding
register that drives ``trim[4:0]``. ``rst_n`` (active low) sets both to 16. Its Icarus testbench
makes 391 checks with no failure, and its OpenROAD flow on sky130hd at 100 ns gives 77.9 and
79.3 ns of setup slack and 0.49 and 0.23 ns of hold slack at the slow and fast corners, no DRC
violation and 454 um2 (``signoff run signoff/kisal_trim.toml``, run L, SIGNOFF PASS; routed
layout with extracted parasitics). The port table and the flow's settings are in the project
overview under Trim register.

Layout
------

.. image:: kisal_core_layout.png
   :width: 80%

The drawn core, 176.3 x 107.1 um (18,873 um2), from ``layout/kisal_core.py`` (run C). Every
matched device has dummies on both sides, and Rs sits in a p-tap ring of its own at the left. The
regular-threshold PMOS devices of the enable and the 10 x 10 um MIM on kick sit at its top right,
beside the metal3 trunks. The extraction carries neither the devices' sa and sb nor wire
resistance, so the stress bench of run C simulates the bias and the mirrors with the drawn sa and
sb (tail current within 1.4% and mirror load ratio within 0.4% of the schematic's at tt, slow
and fast).

.. image:: kisal_divider_layout.png
   :width: 60%

The drawn divider, 87.3 x 70.4 um (6,143 um2), from ``layout/kisal_divider.py`` (run J): five
res_high_po strips (dummy, bottom, top, bottom, dummy) in a p-tap ring, and the 70 x 70 um lead
MIM with its bottom plate on out. The pass device (pfet_01v8_lvt, 1300 um by 0.6 um in 100
fingers) is not drawn and is simulated from its schematic.

Logic
-----

The regulator has no logic. The 5-bit trim register of the on-chip reference is logic and has its
own testbench and OpenROAD flow, described in the project overview under Trim register.
