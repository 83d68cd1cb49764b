Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had no part in it. The findings
below are the ones that held, each with what we changed and the run that now covers it. Figures
are from the schematic with estimated wire loads, from ``signoff run signoff/kisal.toml`` or
``signoff sim`` of the named bench, unless the entry says otherwise.

Findings of the first review
----------------------------

The figures in this table are those of the first cut (schematic with estimated wire loads, pass
device 1000/0.5, Rz 1.2 kohm, no lead capacitor) and were not rerun after the changes of the
second table. Today's figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - At 2 to 4 mA the loop is overdamped, so the searched pattern is one slew-limited step and
       the excess over the plain step is simulator noise. A transistor peak later than the
       model's is cut off at the window edge.
     - fatal as planned
     - The plain step rises with the searched pattern's last rising edge, with the same
       breakpoints and maximum time step. The load is held after T and the droop is taken to
       T + 0.5 us. ``searched_mv`` is the worse of the seed and refined patterns on transistors.
     - Search test on an overdamped RLC case (excess exactly zero); droop bench at three
       corners (excess exactly zero at each). ``make records`` moves the refined pattern 0, 5
       and 10 ns earlier on transistors, and the droop moves by 0.06 mV at most
       (``doc/records/droop_shift.txt``, rerun on the current design).
   * - R2
     - Light-load output pole overstated, so the phase margin at fast with 50 uA had no room.
     - serious
     - Output pole taken with Cgate and the Miller factor; divider pre-load 84 uA; lvt pass
       device; Rz 1.2 kohm. Cgate/Cc is nearer 0.45 than 0.3 (see the failure notes).
     - Loop bench at fast, 50 uA: 54.7 degrees at a UGF of 2.5 MHz.
   * - R3
     - PSRR at slow had no margin once the pass device's gds counts, and the lowest UGF falls at
       85 C with high passives.
     - serious
     - Pair current and Cc set for a 2.2 MHz UGF at slow. The planned gm/gds of 10 is not
       reached (6.1 at slow, 2.7 at slow and 85 C), so PSRR is held directly at both.
     - Psrr bench at slow, 43.2 dB, printing gm/gds; row ``psrr_slow_hot`` at slow and 85 C,
       40.3 dB.
   * - R4
     - gm1 tracks 1/Rs only at equal current density in the pair and the bias reference device.
     - serious
     - The pair devices are four copies each of the bias unit, and the tail is eight, so both
       run at the unit's density.
     - Loop bench UGF at 50 uA: 2.20 MHz at slow and 2.50 MHz at fast, a spread of 1.13.
   * - R5
     - Narrow divider units alone would use the whole random budget.
     - serious
     - Three equal res_high_po units 1.41 um wide with two dummies, top to bottom 1:2.
     - Mismatch row at slow: 100 of 100 samples in band. The sigma of Vout is 3.1 mV against
       the hand figure of 4 mV (``signoff sim signoff/kisal.toml mismatch --corner slow
       --samples 100``).
   * - R6
     - A current-source load at vin = 0 drives Vout far negative, and a ramp can start a beta
       multiplier whose start-up branch is broken.
     - serious
     - Resistive load in the start-up benches; current loads stay at zero until vin is up. A
       forced-off start (bias at zero current and the pass device off, vin already up) at slow
       and fast.
     - Startup bench (9.6 to 9.7 us from the start of the ramp); row ``startup_forced`` at slow
       and fast (0.35 to 1.5 us); the planted fault ``startup_gate_tied_low``, which that row
       catches. ``make records`` runs the 100 ns and 1 ms ramps at slow and fast
       (``doc/records/supply_ramps.txt``). The regulator starts in every case, but with a
       100 ns ramp at fast and 50 uA Vout peaks at 1.60 V, which is listed as open.
   * - R7
     - A dead regulator could pass the droop and quiescent rows.
     - serious
     - Every bench starts from a supply ramp (the forced-off bench from a held-off bias) and
       prints its figure only when Vout is in band and the bias current is between 1 and
       10 uA. The start-up benches read a regulator that never settles as the whole run, and
       the mismatch bench counts a dead sample as out of band. The start-up branch acts
       statically.
     - Planted fault ``startup_gate_tied_low``: at slow the regulator stays dead from the
       ramp and the regulation bench prints no figure. The loop and psrr benches take their
       operating point from a ``.nodeset`` with the bias at zero current, and reach the live
       solution at every corner. The transient benches start from vin = 0 V, where no
       ``.nodeset`` applies.
   * - R8
     - A bilinear model fitted with gm at the load current reads 11 to 20% low.
     - serious, third step
     - Built from block runs, with N from the 2 to 4 mA chord of the pass gate voltage and the
       amplifier from its response to a 60 mV step. The late half of the amplifier's current,
       which passes the mirror, turned out to matter as much as the pass device (see the
       findings of the model below).
     - Row ``model_agreement``: 4.9, 4.1 and 4.8% at tt, slow and fast on the extracted core
       (``signoff run signoff/kisal.toml``). The droop bench prints the model's plain-step
       droop beside the transistors'.
   * - R9
     - The droop budget counted the gate-slew charge twice, at the wrong corner.
     - serious as a budget
     - One local-loop term, evaluated at fast; Rz 1.2 kohm. Rz is now about 1.6 kohm (R17),
       a little over the 1.5 kohm guideline, and the droop rows measure its effect.
     - Droop bench ``step_mv`` at three corners.
   * - R10
     - The amplifier's output range was tight at both ends.
     - minor
     - lvt pass device; mirror W/L of 20 with 80 um2 per device.
     - Regulation bench prints the mirror's Vsd and the pair's Vds: 0.18 V of mirror Vsd at
       fast with 50 uA, 0.50 V of pair Vds at slow with 5 mA.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - An alive check of Vout within 3% stops the mismatch bench from ever printing a sample
       out of band, so the yield is either inflated or rejected outright.
     - serious
     - The mismatch bench checks only the bias, prints ``in_band`` = 0 for any sample out of
       band, and counts a sample whose bias never started as 0.
     - Mismatch row at slow, 100 samples.
   * - S2
     - The corners close without the crossing runs, although the worst PSRR falls at slow
       transistors and high passives at 85 C.
     - serious
     - Project row ``psrr_slow_hot`` at slow, 1.62 V, 85 C. The gm/gds of the pass device is
       printed there too (2.7), and PSRR rather than gm/gds is the row.
     - Psrr bench at slow and 85 C: 40.3 dB. The other crossings are on the pending list.

Findings of the review after the first cut
------------------------------------------

These cases came from a sweep of the first cut at 24 crossings and a review of the revised plan.
Figures are from the extracted core with the schematic pass device and divider, from
``signoff run signoff/kisal_crossings.toml`` and ``make crossings``
(``doc/records/crossings.txt``), unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R11
     - Phase margin at 50 uA below 45 degrees with slow transistors, low passives and 85 C
       (42.5 degrees at 1.98 V), and 44.2 degrees at tt with low passives.
     - serious, measured
     - Rz at 9 um first, then a lead capacitor across the divider's top leg (70 x 70 um MIM,
       about 9.8 pF) with Rz at 6 um and the pass device at 1300/0.6. The attempts are in the
       failure notes.
     - Row ``phase_margin_crossings`` at nine crossings: 48.33 degrees at 50 uA
       (ss_198_hot_low). Droop row at every corner: 102.5 mV at fast, and 107.1 mV at
       fs_198_hot_low in the crossing record.
   * - R12
     - The pass device leaks past the light load at fs, 1.98 V, 85 C, so the gate sits 0.12 V
       from vin and the output error is 2.70%, with 91 of 100 mismatch samples in band.
     - serious, measured
     - Pass device at l = 0.6 um (1300 um wide to hold PSRR). The gate now sits 0.15 V from vin.
     - Row ``regulation_crossings``: 1.91% at fs_198_hot_low. Row ``mismatch_fs_hot`` (100
       fixed seeds, 50 uA): 1.00.
   * - R13
     - Inner-net probes through an included top level are not renamed once the core is
       extracted, and the droop command brought the schematic core back over the extracted one.
     - fatal as planned
     - Every deck places ``xcore``, ``xpass`` and ``xdiv`` at its top level and probes from
       ``xcore``. The droop command includes only the sign-off netlist and finds the bias net
       under its schematic or flat name. The probed nets are labelled in the layout.
     - Every bench runs on the extracted core at tt, slow and fast (``signoff run
       signoff/kisal.toml``). Unit tests ``tests/test_decks.py`` (each deck's connection
       against ``kisal_ldo.sp``, and a wrong deck that must be rejected) and the lookup tests
       in ``tests/test_droop.py`` (schematic name, flat name, neither).
   * - R14
     - Faults planted in the core's schematic reach no simulation once the core is drawn.
     - fatal for the faults check
     - The start-up slip is a patch of ``layout/kisal_core.py`` that straps the injector's gate
       to vss. The divider dummy strapped to the feedback tap was a patch of the schematic
       divider; since the divider is drawn, it is a patch of ``layout/kisal_divider.py``.
     - Faults check: LVS in ``signoff/kisal_core.toml`` catches the core's layout patch, and
       LVS in ``signoff/kisal_divider.toml`` the divider's. Before the divider was drawn, row
       ``startup`` in ``signoff/kisal.toml`` caught the schematic patch (the output settled
       near 1.75 V).
   * - R15
     - A folded Rs simulates 4 to 7% high, because every segment adds two contact heads.
     - serious
     - Rs is drawn as one straight 84 um strip with a dummy strip on each side.
     - Bias current from the regulation bench, extracted against schematic: 2.841 against
       2.841 uA at tt, 2.192 against 2.206 at slow, 3.469 against 3.455 at fast.
   * - R16
     - More pass current at light load cannot buy the missing phase margin inside the
       quiescent limit.
     - serious as a plan
     - Dropped as a lever. The divider stays at 84 uA.
     - As R11. Quiescent row at tt: 113.6 uA.
   * - R17
     - A longer Rz trades light-load margin for heavy-load margin, because its pole with Cgate
       falls onto the 5 mA local-loop crossing.
     - serious, measured
     - Rz at 6 um with the larger pass device, so that the lead capacitor, not Rz, gives the
       light-load phase.
     - Row ``phase_margin_crossings`` at 5 mA: 48.46 degrees at ss_198_cold_high, 51.21 at
       ff_198_cold_low.

Findings while building the model
---------------------------------

These came up while the macromodel was built and compared with the transistors. Figures are from
``signoff sim signoff/kisal.toml droop --corner tt,slow,fast`` on the extracted core, and the
attempts are in the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - With the amplifier as a settled transconductance, the model reads 8 to 11% below the
       transistors whether the pass device's gm is taken at 3 mA or at rest. Half of the
       amplifier's current passes the mirror and arrives about 7 ns late, which is a third of
       the droop's duration.
     - serious for the agreement row
     - The core's block run records the current into the held gate after the 60 mV step, and
       the model carries the mirror's share and time constant as a state of its own.
     - Row ``model_agreement`` at tt, slow and fast; ``make crossings`` at nine crossings
       (1.5 to 5.7%); unit tests of the step-response reader on known mirrors.
   * - M2
     - A fault in a block that the model reads could leave the model's figures where they were,
       if a figure were typed in or fitted to the whole circuit.
     - serious for the claim
     - ``make modelcheck`` builds the model at tt from block runs and compares every figure and
       ``model_mv`` with ``doc/records/model_tt.txt``.
     - Faults check: the pass device at half its width moves its gm, chord and capacitances by 23 to 51% and
       ``model_mv`` by 7%, and the command prints "model moved". The same patch fails row
       ``psrr_slow_hot`` (35.9 dB).


Findings of the review beyond the specification
-----------------------------------------------

A second reviewer read the specification, the plan's later sections and the landed circuit by
hand, and a grid of 40 crossings (every process at each supply, temperature and passive extreme)
was run on the landed design beside it. Figures are from the extracted core with the schematic
pass device and divider, from ``signoff run signoff/kisal_crossings.toml`` over those 40 corners
and the two at 1.8 V, and from ``make crossings`` (``doc/records/crossings_landed.txt`` before the
change, ``doc/records/crossings.txt`` after it). R21 and R22 are answered in the on-chip mode,
by ``signoff run signoff/kisal_onchip.toml`` on the extracted core and divider with the schematic
pass device and reference.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R18
     - PSRR at 10 kHz and 5 mA is 39.55 dB at fs_162_hot_high (limit 40 dB), a crossing outside
       the nine. Fast PMOS is worse there than slow because the pass device's gm/gds at 270 mV
       of headroom falls to 2.4.
     - serious, measured
     - The crossing configuration holds the loop (both loads), psrr and regulation benches at
       all 40 corners, with stretch rows for 42 dB, 48 degrees and 1.5%. PSRR is lifted by the
       boost of R19.
     - Row ``psrr_crossings`` at the 42 corners: 42.37 dB at fs_162_hot_high after the change.
   * - R19
     - A larger tail alone buys little PSRR there and costs the 5 mA phase margin, which was
       48.2 degrees at sf_198_cold_high.
     - serious
     - A self-cascode on the pair for DC gain, and a tail that grows with the load from a sense
       device of 1/1000 beside the pass device, limited to three bias units of sense current,
       over a base tail lowered to 11 uA. Rz at 3 um keeps the 5 mA margin with the boost. The
       self-cascode gives only 0.2 dB at 10 kHz, because PSRR there is set by the gate's
       tracking of vin against Cc, and the boost gives the rest (Design failures, PSRR short at
       a crossing outside the nine).
     - Rows ``psrr_crossings`` and ``phase_margin_crossings`` (worst 54.1 degrees at 50 uA,
       55.9 at 5 mA); row ``amplifier_gain`` of the core (51.2, 43.8 and 52.5 dB at tt, slow
       and fast).
   * - R20
     - With an enable pulled low, the lvt pass device's leakage holds the rail above 0.1 V at
       fast and 85 C, because the divider alone cannot discharge it.
     - serious
     - An NMOS on the output (2/0.5, about 1 kohm at slow and -40 C) discharges the rail while
       ``en`` is low, and the pass gate is held at vin by a PMOS (40/0.3) until the start-up's
       dead-bias flag has fallen. Every branch of the bias is opened by ``en``, and the supply
       current with ``en`` low is the pass device's leakage: 0.03 uA at tt, 8.4 uA at fast and
       26 uA at fs_198_hot_low (``make records``, ``doc/records/shutdown.txt``). The discharge device's own leakage with ``en``
       high leaves the output error at fs_198_hot_low at 1.20%, as before the enable.
     - Rows ``discharge`` (tt, slow, fast) and ``discharge_crossings`` (the 42 crossings), worst
       1.66 us at ss_162_hot_high against 20 us; ``shutdown_current`` at tt; ``regulation_crossings`` at fs_198_hot_low;
       ``start_peak``, ``start_peak_10us`` and ``start_peak_enable`` at every corner and
       crossing, and the fault ``hold_released_by_enable``, planted in the schematic and the
       layout alike so that LVS passes, which the start_peak row catches at fast with 50 uA.
   * - R21
     - An on-chip reference with a high-impedance trim tap is pulled by fb through the pair's
       Cgs near the 50 uA crossing, and its supply ripple reaches the rail times 1.5.
     - serious
     - vref is held by a 10 pF MIM, and the reference rejects supply ripple by 63.9 dB at 10 kHz
       at fs_162_hot_high (84.7, 70.5 and 87.7 dB at tt, slow and fast), where the rail's own
       margin is least. The loop and psrr benches run in the on-chip mode.
     - Rows ``phase_margin_onchip`` (worst 54.9 degrees at tt_198_hot_low and 50 uA, 56.3 at
       ff_198_cold_high and 5 mA) and ``psrr_onchip`` (worst 41.0 dB at fs_162_hot_high, 42.4 dB
       with the bench reference); rows ``reference_psrr`` and ``reference_psrr_aim``.
   * - R22
     - The on-chip mode's error and current budgets do not close as first planned at
       fs_198_hot_low with 50 uA.
     - serious
     - The trim is made at the regulator's output at tt and 27 C, so it also takes out the
       amplifier's and the divider's offset, and each mismatch sample is trimmed on its own
       mismatch. The light-load error at fs_198_hot_low was lowered first (1.20%, was 1.91%).
       The reference draws 7.7 uA, and the regulator with it 114.4 uA at tt.
     - Rows ``trimmed_error`` (worst 1.04% at fs_198_hot_low), ``mismatch_trimmed`` (100 of 100
       samples in the band there, worst 1.30%), ``quiescent_onchip``, ``reference_drift`` (at
       most 0.33% at tt, slow and fast) and ``trim_code``; the trim search's own tests.

Findings of the review of the landed design
-------------------------------------------

The landed design was read and run outside its rows: the on-chip reference, the enable and the
on-chip mode by single-bench runs at named crossings, and the drawn core with the kit's stress
terms applied by hand from the GDS. The findings below are those that concern what is built. The
figures after the change are from ``signoff run signoff/kisal_onchip.toml`` and
``signoff run signoff/kisal_core.toml`` (extracted core and divider, schematic pass device and
reference) and from ``make onchip-crossings`` (``doc/records/crossings_onchip.txt``, made before
the noise filter; on the final circuit only its start-up bench was run again, as the README
says), unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R23
     - ff, 1.98 V, -40 C, low passives, 50 uA, code 14: a 100 ns supply ramp peaked the rail at
       1.448 V, ``en`` rising at 1.450 V, and a 200 ns ``en`` low pulse at 1.408 V. The
       reference's start-up device pulled pgate to about 0.54 V, and while the amplifier took
       pgate back the output units overcharged the hold to 0.966 V against 0.897 V. The on-chip
       configuration judged ``peak_v`` nowhere.
     - serious, measured
     - The pull-up's surplus over the unit copy is mirrored twelve times into pgate, so the
       start-up current is bounded by the pull-up and fades as the unit current grows. The
       amplifier's tail and the start-up copy take nbias from a 3/6 diode that follows the
       current as it rises (8/16 lagged by about 1 us). The core's gate hold is still released
       once the core's bias is alive, since vref no longer overshoots.
     - Rows ``start_peak_onchip``, ``enable_peak_onchip`` and ``enable_pulse_peak_onchip``
       (at most 1.3905 V, worst 1.3527 V) and three rows on vref's overshoot (at most 0.5%,
       worst 0.12% at ff_198_cold_low), at tt, slow, fast and the cold fast crossings; all six at
       the 42 crossings in ``make onchip-crossings``. With the hold removed in a scratch copy
       vref still overshoots 26 to 31% when fast and cold, so the repair leans on the hold.
   * - R24
     - tt, 5 mA: 198.5 uV rms from 10 Hz to 100 kHz on the rail with the on-chip reference, against
       16.6 uV with the bench reference. vref carried 132 uV, mostly Q1's flicker below a
       few kHz.
     - serious, measured
     - vref sits behind a subthreshold PMOS pseudo-resistor and a 31 pF hold, with a corner
       far below 10 Hz. A count on a copy of the unit current bypasses the filter at start-up,
       after en and after each change of the code, first through a follower that charges the
       hold, then through a switch that takes out the follower's offset. The hold is 31 pF,
       because with 10 pF the pass gate's ripple, coupled into vref through the self-cascode,
       took the rail's PSRR at fs_162_hot_high to 38.5 dB.
     - Rows ``noise_onchip`` (16.6 uV at tt) and ``noise_onchip_corners`` (15.8 and 17.6 uV
       at slow and fast); ``psrr_onchip`` (41.2 dB at fs_162_hot_high); ``filter_bypass_end``
       (at most 70 us, worst 66.9 us at slow) and ``filter_offset`` (at most 300 uV, missed at
       slow with 587 uV and pending, at most 221 uV elsewhere); the fault ``filter_bypass_stuck``,
       caught by ``noise_onchip``.
   * - R25
     - The trim search dwelt 4 us a code, but the tap settles with about 2 us at ff, 1.98 V,
       -40 C, so each reading lagged by about 15% of a step.
     - minor
     - The dwell is 10 us. Every code change restarts the filter's count, so the search reads
       through the follower. Against a 30 us dwell the tap at the end of each 10 us dwell was
       within 73 uV at tt and 60 uV at ff_198_cold_high, against steps of about 2 mV.
     - Rows ``trim_code`` (14 at tt), ``trimmed_error`` (worst 1.06% at fs_198_hot_low)
       and ``mismatch_trimmed`` (100 of 100 samples in the band); the trim search's tests.
   * - R26
     - The kit's nfet and pfet models carry stress terms (saref = sbref = 3 um), and the
       extraction gives no sa or sb. The bias unit stood alone with both gate edges 0.48 um from
       its diffusion ends, K in two short islands and the tail inside a 23-gate island. With the
       drawn sa and sb the tail read +41.1% at tt (+54.7% at slow, +33.3% at fast).
     - serious, measured
     - Dummies on both sides of every matched device: the unit and K in one island with two
       dummies at each end and one beside the unit, the start-up copy, the limiter's replica and
       the lvt bias mirror between dummies, two more at each end of the tail's island. The core
       grew from 16,403 to 18,873 um2. A stress bench simulates the bias, tail, boost, limiter
       and mirror load with each finger's drawn sa and sb, which the layout script measures.
     - Rows ``tail_stress`` (within 10%) and ``tail_stress_aim`` (5%) of the core: +0.06%,
       -1.35% and +0.95% at tt, slow and fast.
   * - R27
     - The mirror load's diode side sat on the outer fingers (D D O O O O D D), so its ratio read
       -1.72% at tt with the drawn sa and sb, about 1.2 mV at the rail.
     - serious
     - D O O D D O O D between two dummies at each end.
     - Row ``mirror_stress`` (within 1%): -0.30%, -0.37% and -0.27%.
   * - R28
     - Wire resistance is not extracted. Each ohm of shared ``vout`` or ``vss`` metal costs 5 mV
       at the load at 5 mA.
     - minor
     - None yet. The README says what the extraction leaves out, and the drawn macro will take
       its ``out`` and ``vss`` taps at the load.
     - Not covered. No bench reads wire resistance.
   * - R29
     - Rs lay outside the NMOS ring, its top 5.7 um from the lvt n-well on ``vin``, so substrate
       noise could reach ``sdeg``. Not quantified.
     - minor
     - A p-tap ring on vss around Rs and its two dummies.
     - DRC and LVS of the core (run C of the README). The coupling itself is not simulated.
   * - R34
     - A filter sized by kT/C alone (20 pF) gives 15.7 uV at 85 C, and a one-pole corner of a few
       kHz leaves Q1's flicker, which lies mostly below it.
     - serious
     - The filter's corner is set far below 10 Hz by a pseudo-resistor rather than by kT/C, so
       it reaches the flicker. The tap carries 132 uV at tt and vref 0.4 to 0.6 uV at tt, slow and fast. Every
       resistor of the reference makes thermal noise in the simulation (their flicker reads
       zero in the model cards).
     - Row ``noise_onchip``, and the on-chip noise spectrum in the datasheet.
   * - R35
     - Outside the rows, rail or vref leave their limits: code change after the bypass, late en
       pulse, 1 ms ramp with en tied high, bench vref before the supply.
     - serious
     - None; the documents state the conditions.
     - No row.
