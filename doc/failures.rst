Design failures
===============

Each entry is a failure met while sizing the first cut, with its cause and the fix.
Figures are from the schematic with estimated wire loads, run with
``signoff sim signoff/kisal.toml BENCH --corner CORNER`` unless another run is named.

Pass device leaks past the minimum load at fast
-----------------------------------------------

- Seen: regulation bench at fast (ff, 1.98 V, 85 C), 50 uA load. Vout sat at 1.402 V (+3.8%)
  with the gate at 1.898 V, the highest the error amplifier can drive it.
- Cause: the first pass device was pfet_01v8_lvt 600 um / 0.35 um. With only 80 mV of Vsg it still
  carried about 160 uA at ff and 85 C, more than the 50 uA load plus the divider current.
- Fix: L = 0.5 um. At 1000 um it carries about 30 uA at the same Vsg (device sweep at ff, 85 C),
  and the regulation bench at fast now gives 1.3656 V at 50 uA.

PSRR at slow below 40 dB in the first cut
-----------------------------------------

- Seen: psrr bench at slow, 38.0 dB at 10 kHz (800 um pass device, Cc 10 pF, pair at 6 uA a side).
  At slow and 85 C the same circuit gave 35.3 dB.
- Cause: the main-loop gain at 10 kHz is set by gm1/Cc, which was too low, and the pass device's
  gm/gds at 270 mV of headroom is only 4.9 (2.1 when hot), so the loop gain is not fully used.
- Fix: the pair runs at 11 uA a side from four bias units each, Cc is 9 pF and the pass device
  1000 um. The bias branches were halved to 2.7 uA to pay for the pair current inside the
  quiescent limit. PSRR is now 43.2 dB at slow and 40.3 dB at slow and 85 C.

Light-load phase margin lost when the divider current was cut
-------------------------------------------------------------

- Seen: loop bench at tt, 50 uA: 44.0 degrees with a 72 uA divider and Cc of 8 pF.
- Cause: the output pole at light load is set by the pass device's gm at the load plus the divider
  current. Cutting the divider lowered that gm, and Cgate/Cc rose to about 0.5, which lowers the
  output pole further.
- Fix: divider back to 84 uA and Cc to 9 pF. The loop bench now gives 46.1 degrees at tt,
  52.6 at slow and 54.7 at fast, all at 50 uA. The typical corner is the thinnest, though the
  phase-margin row names only slow and fast.

Pass device gain target of 10 not reached
-----------------------------------------

- Seen: psrr bench prints the pass device's gm/gds at 5 mA. It is 6.1 at slow and 2.7 at slow
  and 85 C, against a planned 10.
- Cause: at 270 mV of headroom and 5 mA the lvt device sits close to its Vdsat, more so when hot.
  A gm/gds of 10 needs roughly 2000 um of gate, whose capacitance would call for about 25 pF of Cc
  and a pair current beyond the quiescent limit.
- Fix: none to the device. PSRR, the figure that the target served, is held directly as rows at
  slow and at slow and 85 C, and gm/gds is printed by the psrr bench.

A dead regulator voided the start-up run instead of failing it
--------------------------------------------------------------

- Seen: the planted fault that ties the start-up injector's gate low left the beta multiplier at
  zero current at slow, and the forced-off start-up bench printed no figure. signoff counts a run
  that gives no value as an error, not as a caught fault.
- Cause: the start-up benches printed their settle time only when the regulator was alive.
- Fix: both start-up benches always write the output waveform, and a regulator whose output ends
  outside the band reads as settling after the whole run (a lower bound), which fails the row.

Overshoot at start-up from a fast supply ramp
---------------------------------------------

- Seen: ``make records``, start-up bench with a 100 ns ramp at fast and 50 uA. Vout peaks at
  1.603 V and settles within 0.46 us. At slow, and at 5 mA, the peak stays below 1.373 V.
- Cause: while the bias comes up, the pass gate lags vin by about 0.5 V (1.38 V against
  1.88 V at 95 ns), so the pass device is well on and charges the 200 pF rail past its set
  point. The 50 uA load and the divider then discharge it slowly.
- Fix: none yet. It is listed as open until a soft start or a faster gate pull-up is chosen.

Light-load phase margin below 45 degrees at the crossings
---------------------------------------------------------

- Seen: loop bench at the crossings of ``signoff/kisal_crossings.toml``, 50 uA, with Rz at 4 um
  (about 1.2 kohm): 42.5 degrees at ss, 1.98 V, 85 C with low passives, 44.2 at tt with low
  passives. The locked corners never pair low passives with slow transistors when hot.
- Cause: low passives raise the UGF (gm1 follows 1/Rs and Cc is low) while the light-load output
  pole stays where the pass device's current puts it.
- Fix: Rz at 9 um (about 2.3 kohm), whose left-half-plane zero sits near the light-load UGF. It
  gave 46.25 degrees at 50 uA (ss_198_hot_low) and 47.41 at 5 mA (ss_198_cold_high), from
  ``signoff sim signoff/kisal_crossings.toml loop --corner <all nine> --at iload=50u,5m`` on the
  schematic. The window was then widened as below.

Widening the light-load window
------------------------------

We looked for 2 degrees of phase margin over 45 at both load ends and 0.5 dB of PSRR over 40 dB
at every crossing, starting from Rz at 9 um. Each attempt was one copy of the schematic (core wire
estimates still in place) with only the listed edits, run with ``signoff sim`` of the loop, psrr
and regulation benches at the nine crossings and at tt, slow and fast, the quiescent bench at tt,
the droop bench at fast, and the mismatch bench at fs_198_hot_low with 100 samples where a yield
is given. PM is the worst over those twelve corners, PSRR is at ss_162_hot_high (the lowest in
every attempt), and the error is at fs_198_hot_low and 50 uA. Quiescent current stayed at 113.6 to
113.7 uA throughout. Cff is a cap_mim_m3_1 of the given side across the divider's top leg.

.. list-table::
   :header-rows: 1
   :widths: 4 26 14 14 8 8 12 14

   * - #
     - change from Rz at 9 um
     - PM 50 uA (deg)
     - PM 5 mA (deg)
     - PSRR (dB)
     - droop fast (mV)
     - error fs hot (%)
     - verdict
   * - 0
     - none
     - 46.25 (ss_198_hot_low)
     - 47.41 (ss_198_cold_high)
     - 40.29
     - 100.2
     - 2.70, yield 0.91
     - starting point
   * - 1
     - pass device 1000/0.55
     - 45.28
     - 46.39
     - 39.86
     - 106.3
     - 1.95
     - dropped, PSRR
   * - 2
     - pass device 1000/0.6
     - 44.41
     - 45.57
     - 39.40
     - 112.3
     - 1.49, yield 1.00
     - dropped, PSRR and PM
   * - 3
     - pass device 1000/0.7
     - 42.86
     - 44.37
     - 38.43
     - 124.4
     - 0.99
     - dropped, PSRR and PM
   * - 4
     - pass device 1200/0.5
     - 46.07
     - 44.75
     - 41.24
     - 99.9
     - 3.21
     - dropped, error and PM at 5 mA
   * - 5
     - Cff 30 um (1.8 pF)
     - 47.97
     - 47.95
     - 40.29
     - 96.4
     - 2.70, yield 0.92
     - dropped, PSRR margin and error unchanged
   * - 6
     - Cff 50 um
     - 50.37
     - 45.51
     - 40.29
     - 94.1
     - 2.70
     - dropped, PM at 5 mA
   * - 7
     - Cff 70 um
     - 51.99
     - 44.48
     - 40.29
     - 93.0
     - 2.70
     - dropped, PM at 5 mA
   * - 8
     - pass device 1200/0.6, Cff 35 um
     - 46.34
     - 43.06
     - 40.52
     - 107.8
     - 1.79
     - dropped, PM at 5 mA
   * - 9
     - pass device 1400/0.6, Cff 35 um
     - 45.98
     - 41.12
     - 41.33
     - 108.3
     - 2.09
     - dropped, PM at 5 mA
   * - 10
     - pass device 1200/0.55, Cff 30 um
     - 46.72
     - 44.44
     - 40.90
     - 102.4
     - 2.34
     - dropped, PM at 5 mA
   * - 11
     - pass device 1200/0.55, Cff 40 um
     - 47.88
     - 43.02
     - 40.90
     - 101.0
     - 2.34
     - dropped, PM at 5 mA
   * - 12
     - Cff 45 um, Rz 7 um
     - 48.31
     - 52.01
     - 40.29
     - 93.3
     - 2.70
     - dropped, PSRR margin and error unchanged
   * - 13
     - pass device 1200/0.55, Cff 55 um, Rz 6.5 um
     - 47.98
     - 49.35
     - 40.90
     - 97.3
     - 2.34, yield 1.00
     - runner-up, error
   * - 14
     - pass device 1300/0.6, Cff 65 um, Rz 6 um
     - 47.52
     - 48.83
     - 40.96
     - 102.0
     - 1.94
     - dropped for 15
   * - 15
     - pass device 1300/0.6, Cff 70 um, Rz 6 um
     - 47.78
     - 48.67
     - 40.96
     - 101.8
     - 1.94, yield 1.00
     - kept
   * - 16
     - mirror 80/2
     - 45.46
     - 47.82
     - 39.96
     - 101.4
     - 1.72, yield 1.00
     - dropped, PSRR and PM
   * - 17
     - 15 with the mirror at 80/2
     - 47.05
     - 48.90
     - 40.69
     - 103.1
     - 1.16, yield 1.00
     - dropped, costs 0.3 dB and 0.7 degrees for an error already in band

- Cause of the narrow window: a longer pass device lowers its leakage at fs and 85 C (its threshold
  rises with length), but costs about 0.9 dB of PSRR at slow and 85 C for each 0.1 um and lowers
  both margins, while a wider one does the opposite. With a larger device the Rz·Cgate pole must
  move back above the 5 mA local-loop crossing, so Rz has to shorten and loses its light-load zero.
- Fix: attempt 15. The lead capacitor across the divider's top leg adds phase near the light-load
  UGF without entering the local Miller loop, which does not pass through the divider. Its zero
  sits at 1/2πRtopCff and its pole 1.5 times higher (the divider is 1:2), so the light-load margin
  levels off near 48 degrees. Rtop is res_high_po and Cff a MIM, so the pair follows the UGF over
  the passives. A sweep of Cff from 40 to 80 um and Rz from 5 to 7 um with the 1300/0.6 device
  gave no better balance than 70 um and 6 um.
- On the extracted core (``signoff run signoff/kisal_crossings.toml``) attempt 15 gives 48.33
  degrees at 50 uA (ss_198_hot_low), 48.46 at 5 mA (ss_198_cold_high), 40.71 dB of PSRR
  (ss_162_hot_high), 1.91% of error at fs_198_hot_low and 100 of 100 mismatch samples in band
  there.

Pass device leaks past the light load at fs and 85 C
----------------------------------------------------

- Seen: regulation bench at fs, 1.98 V, 85 C, low passives: 2.70% of output error at 50 uA with
  the 1000/0.5 pass device, and 91 of 100 mismatch samples in band
  (``signoff run signoff/kisal_crossings.toml``, row ``mismatch_fs_hot``).
- Cause: the pass device still carries the 134 uA of light load at about 120 mV of Vsg, so the
  gate sits 0.12 V from vin, the mirror's output leaves saturation and the amplifier's gain into
  the gate falls to 9 dB (gain bench, fs_198_hot_low, 50 uA).
- Fix: the pass device at 1300/0.6 (attempt 15 above). The mirror keeps 146 mV of Vsd at 50 uA,
  the error falls to 1.91% and every mismatch sample is in band, on the extracted core. The three
  attempts on this row alone were a longer pass device (1 to 3, which cost PSRR and margin one for
  one), a longer and wider one (8, 9, 13 to 15) and a wider mirror (16, 17).

Extraction adds the MIM's plate overlap a second time
-----------------------------------------------------

- Seen: psrr bench at slow and 85 C, 40.30 dB on the schematic and 40.06 dB on the extracted core,
  with Rz at 9 um (``signoff sim signoff/kisal.toml psrr --corner slow --at temp=85``, with and
  without ``--schematic``).
- Cause: Magic's extraction puts 380 fF of met3 to met4 capacitance between the plates of Cc, in
  parallel with the MIM device, whose model already holds the plate capacitance. Cc reads about
  4% high, so the UGF and PSRR at 10 kHz read low.
- Fix: none to the circuit, because the extracted netlist is the one that is signed off and the
  error is on the safe side for PSRR. The PSRR margin was sought on the extracted core.

A regulation miss read as a dead regulator
------------------------------------------

- Seen: attempt 4 above put the output 3.21% high at fs and 85 C, and the regulation bench printed
  no ``error_pct`` but "regulator not alive", so the run was void rather than a miss with its
  figure.
- Cause: the bench's alive check required Vout within the band at 50 uA as well as a live bias.
- Fix: the regulation bench now checks only the bias current before it prints, as the mismatch
  bench does, so an output outside the band is printed and fails the row with its value.

Macromodel below the transistors
--------------------------------

The row allows 15% and we aimed for 5%. Each attempt kept the block runs and the search, and
changed one thing in how the model takes the block figures. The figures are the model's error
against the transistors under the searched pattern, from
``signoff sim signoff/kisal.toml droop --corner tt,slow,fast``, on the extracted core for
attempts 1 to 3.

.. list-table::
   :header-rows: 1
   :widths: 6 52 18 24

   * - #
     - Model
     - Error (tt, slow, fast)
     - Verdict
   * - 1
     - Four node states (gate, out, the Rz-Cc node, fb). Pass gm at 3 mA with N from the 2 to
       4 mA chord of the gate voltage. The amplifier as the settled current per volt of a 60 mV
       step.
     - 8.7, 8.1, 9.2% low
     - dropped
   * - 2
     - As 1, with the pass gm at rest (2 mA) instead of 3 mA, and N still from the chord.
     - 10.3, 8.7, 10.7% low
     - dropped
   * - 3
     - As 2, with the amplifier's step response in time: about half of its current passes the
       mirror with a time constant of 6.5 to 8.5 ns, carried as a fifth state.
     - 4.9, 4.1, 4.8% low
     - kept
   * - 4
     - The circuit with the load-adaptive boost, model as 3, with no current into the core's
       isense, so the boost is left out.
     - 5.7, 7.7, 4.5% high
     - dropped
   * - 5
     - As 3, with the core run at the sense current of 2 mA and again at that of 4 mA. The
       amplifier's prompt and late gm, its mirror's rate and its output conductance each run
       linearly in the load between the two runs, a bilinear term like the pass device's.
     - 8.1, 7.0, 7.6% low
     - kept, misses the aim
   * - 6
     - As 5 with the core at the sense current of 2 mA only, so that no term follows the load.
     - 3.9, 3.4, 3.8% low
     - dropped, leaves the boost's growth out

- Cause: a sweep of each block figure by 0.8 and 1.25 showed that the droop follows the pass
  device's chord, its gate capacitance, the rail and the amplifier's gm, and hardly its gm at rest
  (attempt 2 moved the error the wrong way). A transient of the core with its gate held then
  showed that only 51% of the settled current arrives with the step, and the rest follows with a
  time constant of 7 ns at tt. The droop lasts about 25 ns from the start of the edge, so a
  settled gm overstated the amplifier's help by about a fifth.
- Fix: attempt 3. The model is now below the transistors by 1.5 to 5.7% at the nine crossings too
  (``make crossings``). The remaining 4 to 5% was not tracked down. One candidate, not checked,
  is the pass device's gate charge over its large swing, which the model takes at rest.

Attempts 4 to 6 are on the circuit with the load-adaptive boost and were run with
``--schematic``, because the drawn core does not hold the boost yet. In 5 and 6 the core's
isense is fed by the pass cell's own sense device, its gate held at the pass sweep's gate voltage
for the load point. A current source in its place drives isense far above vin at slow and 4 mA,
where the limiter clamps (5.41 uA from the sense device there, against 3.52 uA at 2 mA).

- Seen: attempt 5 reads 7 to 8% low at every corner, while attempt 6, without the term, reads
  3.4 to 3.9% low. At tt the term alone moves the model from 85.0 to 81.3 mV.
- Cause: the transistors' boost arrives well after the load. We ran copies of the droop bench's
  step deck at tt on the schematic, outside the project, with the boost left out (97.6 mV), with
  the core's isense fed by a second sense device held at the 2 mA gate voltage (89.1 mV), and as
  drawn (88.5 mV). The boost's growth during the droop is worth 0.6 mV there. The sense current
  has made 23% of its rise at the end of the 10 ns load edge, 55% at 15 ns and 81% at 20 ns, and
  the droop bottoms out at 24 ns. The tail then follows the sense current with a lag of its own
  at the three-unit diode. In a core run at tt with the sense device's gate moved from its 2 mA
  to its 4 mA voltage in 10 ns, the gm had made 35% of its rise after 15 ns and 72% after 25 ns.
  A term in the load takes the whole boost from the end of the edge, so it helps the model by
  about six times what it does for the transistors.
- Fix: none within the bilinear form. A boost that follows the pass current is a product of two
  states, which the model and the search's costate do not hold. We also moved the lag onto a
  copy of fb delayed by 17 ns (read from the core run above), on the model alone at tt with the
  block figures of attempt 5. It gave 83.5 mV, still 5.6% low, and was not carried further.
  Attempt 5 stays in the model, inside the row's 15%. On the drawn core with the boost it reads
  7.9, 6.8 and 7.4% low at tt, slow and fast (``signoff run signoff/kisal.toml``) and 3.0 to 9.3%
  low at the 42 crossings (``make crossings``).

PSRR short at a crossing outside the nine
-----------------------------------------

- Seen: the grid of 40 crossings (every process at each supply, temperature and passive extreme)
  on the landed design, ``make crossings`` into ``doc/records/crossings_landed.txt`` on the
  extracted core. PSRR at 10 kHz and 5 mA reads 39.55 dB at fs_162_hot_high, under the 40 dB
  limit, and ff and tt there read 40.07 and 40.46 dB. The other margins were thin: phase margin
  48.20 degrees at sf_198_cold_high and 5 mA, output error 1.91% at fs_198_hot_low.
- Cause: at 1.62 V and 85 C the pass device is near triode at 5 mA (gm/gds 2.4 at fs), so the
  DC loop gain is only 44.4 dB. The loop bench shows 43.4 dB of loop gain at 10 kHz there but
  only 39.8 dB of PSRR, so a feedthrough rises from about 10 kHz: above the corner set by the
  mirror's output conductance against Cc, the gate stops following vin.
- Fix: a self-cascoded pair, a load-adaptive boost of the tail with its limit, a lower base tail
  and Rz at 3 um. The attempts below are numbered in the order they were run.

We aimed for 42 dB of PSRR, 48 degrees of phase margin at both loads and at most 1.5% of output
error at every crossing, with at most 110 uA of quiescent current at tt and no more droop than
the landed 107.1 mV. Each attempt was run on the schematic with ``signoff sim
signoff/kisal_crossings.toml --schematic`` of the regulation, psrr and loop benches over the 42
corners, and the quiescent bench at tt. On the schematic the landed design gives 39.82 dB at
fs_162_hot_high, 47.69 degrees at ss_198_hot_low and 50 uA, 1.94% at fs_198_hot_low and 113.6 uA.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 10 10 8 22

   * - No.
     - Change
     - PSRR, worst
     - PM, worst
     - Error, worst
     - Iq, tt
     - Kept or dropped
   * - 1
     - Self-cascode on the pair (upper halves 80/1 on the pair's gates), tail 22 uA as landed
     - 39.90 dB (fs_162_hot_high)
     - 48.42 deg (ss_198_hot_low, 50 uA)
     - 2.12% (fs_198_hot_low)
     - 116.6 uA
     - Dropped alone. The DC loop gain rose by 2.4 dB but the 10 kHz figure by 0.07 dB, since
       above the feedthrough corner the gain does not help.
   * - 2
     - As 1, with a sense device of 1/1000 on the pass gate, a boost mirror of twice its
       current into the tail, a limit of three bias units, and the base tail at 11 uA
     - 40.93 dB (fs_162_hot_high)
     - 46.36 deg (tt_198_cold_high, 5 mA)
     - 1.15% (fs_198_hot_low)
     - 106.1 uA
     - Dropped. The 50 uA margin rose to 55.4 degrees and the error fell, because the mirror
       carries less current at light load, but the 5 mA margin fell.
   * - 3
     - As 2, with a 1 Mohm and 1 pF low-pass in the boost mirror's gate, as a probe only
     - 40.89 dB
     - 46.78 deg (tt_198_cold_high, 5 mA)
     - 1.15%
     - 106.1 uA
     - Dropped. The boost's own path from the gate back to the tail is not what costs the
       margin. At tt_198_cold_high and 5 mA the margin follows the total tail current, 54.9, 48.6,
       46.4 and 42.9 degrees at 8, 16, 20 and 30 uA.
   * - 4
     - As 2, with Rz at 3 um (about 1 kohm) and the boost at three times the sense current
     - 42.10 dB (fs_162_hot_high)
     - 53.91 deg (ss_198_hot_low, 50 uA)
     - 1.18% (fs_198_hot_low)
     - 106.4 uA
     - Dropped for 5. The smaller Rz moves the Rz·Cgate pole above the 5 mA crossing (60.5
       degrees there with the boost of 2) and costs about 1 degree at 50 uA.
   * - 5
     - As 4, with the boost at four times the sense current
     - 42.87 dB (fs_162_hot_high)
     - 53.51 deg (ss_198_hot_low, 50 uA)
     - 1.21% (fs_198_hot_low)
     - 106.8 uA
     - Kept. Every aim is met on the schematic. The worst 5 mA margin is 56.2 degrees
       (ff_198_cold_high), so the limit of three bias units of sense current, which acts at
       -40 C and 5 mA, leaves the boost where the margin allows.

- Without the self-cascode, attempt 5 gives 42.66 dB and 1.18%, so the self-cascode is worth
  0.2 dB at 10 kHz. It stays because it raises the amplifier's DC gain at 5 mA from 41.4 to
  51.2 dB at tt and from 39.4 to 43.8 dB at slow (gain bench, schematic), and PSRR below the
  feedthrough corner by about 3 dB.
- Droop on the schematic with attempt 5: 88.3, 71.0 and 103.8 mV at tt, slow and fast, and
  108.6 mV at fs_198_hot_low. The figures on the extracted core are in the README.
- On the drawn core, attempt 5 gives 42.37 dB at fs_162_hot_high, 54.10 degrees at 50 uA
  (tt_198_hot_low) and 55.89 at 5 mA (ff_198_cold_high), 1.20% at fs_198_hot_low, and 106.8 uA
  at tt (``signoff run`` of ``signoff/kisal_crossings.toml`` and ``signoff/kisal.toml``).

Droop at fs_198_hot_low above its aim
-------------------------------------

- Seen: ``make crossings`` after the change above. The searched droop at fs_198_hot_low is
  109.8 mV on the drawn core, against 107.1 mV before the load-adaptive bias. At tt, slow and
  fast it is 89.3, 72.1 and 104.6 mV (91.0, 76.7 and 102.5 before).
- Cause: the tail at 2 mA, which slews the gate when the load steps to 4 mA, is the 11 uA base
  plus the boost of the 2 mA sense current, which is less at fast and 85 C than the 28 uA of the
  fixed tail before. The boost's share at 4 mA arrives after the droop's low point.
- Attempts, each with the droop bench at fs_198_hot_low and the loop bench at the three worst
  5 mA crossings:

  1. The boost at four times the sense current (attempt 5 above, kept): 108.6 mV on the
     schematic, 109.8 mV on the drawn core.
  2. Five times (15 boost fingers), on the schematic: 107.2 mV. The worst 5 mA margin falls
     to 54.5 degrees (ff_198_cold_high).
  3. Six times (18 boost fingers), on the schematic: 105.8 mV, 53.2 degrees.

- Fix: none yet. Attempt 3 would likely meet the aim on the drawn core too (the drawn core reads
  about 1.2 mV above the schematic here), but it needs the tail row redrawn with six more boost
  fingers and every record made again, which this change does not include. The aim stays missed
  at 109.8 mV, 2.7 mV over, and the droop row (200 mV) is met with 90 mV to spare. With the
  enable and the drawn divider it reads 110.0 mV there (``make crossings``), 2.9 mV over.

Full-range load step deeper at light load
-----------------------------------------

- Seen: ``make records`` after the change above. A load step from 50 uA to 5 mA at 0.2 mA/ns dips
  the output by 374, 306 and 427 mV at tt, slow and fast, against 355, 298 and 394 mV before.
  A supply step at 50 uA lifts the output by 45, 53 and 39 mV against 27, 33 and 24 mV before.
- Cause: at 50 uA the amplifier runs on the 11 uA base tail alone, half the fixed tail before, so
  its slew and its bandwidth at light load are lower. The boost follows the load only after the
  edge. At 5 mA the supply step is smaller than before (20 to 22 mV against 24 to 32 mV).
- Fix: none. No row of the specification covers these steps, and the lower base tail is what
  keeps the light-load phase margin and the quiescent current. The figures are in the datasheet.

Pass sweep rejected at slow PMOS and -40 C
------------------------------------------

- Seen: ``make crossings`` on the design before and after the change. The droop bench failed at
  the four sf crossings at -40 C with "the pass device's current does not fall as its gate rises".
- Cause: near vin the pass device's current sits at its floor of about 0.3 pA, and neighbouring
  points of the sweep are exactly equal. The reader of the sweep treated equal neighbours as a
  rise.
- Fix: only a rise fails now, and a test reads a sweep that is flat at its floor.

Divider's feedback via stack too close to the lead capacitor
------------------------------------------------------------

- Seen: ``signoff run signoff/kisal_divider.toml -j 1`` on the first drawn divider failed DRC:
  KLayout's capm.2b_a (1 item: bottom plate to other metal3 under 1.2 um, at 17.1, 2.88) and
  Magic's capm.11 (7 items: MiM cap to unrelated metal3 under 1.34 um). LVS passed.
- Cause: fb reaches the top plate through a metal3 island between the via2 and the via3, and
  that island sat 1.0 um from the bottom plate's metal3 and 1.14 um from capm. An island of
  unrelated metal3 needs 1.2 um from the bottom plate and 1.34 um from capm.
- Fix: the island moved left over the tap ring's side, with the MIM 2.2 um from the ring in place
  of 2.95 um. The island now keeps 1.25 um from the plate and 1.39 um from capm, both DRC decks
  pass, and the divider is 0.75 um narrower.

Kick capacitor's top-plate contact too close to its bottom plate
----------------------------------------------------------------

- Seen: ``signoff run signoff/kisal_core.toml -j 1 --only drc`` on the first drawing of the
  enable devices. KLayout reported capm.2b_a (1.2 um between a MIM's bottom plate and other
  metal3) and Magic capm.11 (1.34 um between capm and unrelated metal3), both at the vin contact
  above the 10 x 10 um kick capacitor.
- Cause: the via stack that takes the top plate up to the vin bus had its metal3 pad 0.4 um above
  the bottom plate. That clears the plain metal3 spacing but not the wider spacing to a plate.
- Fix: the capacitor is placed lower, so the pad keeps 1.4 um from the bottom plate and 1.54 um
  from the capm. Both decks then passed, and the full ``signoff run signoff/kisal_core.toml -j 1``
  ended SIGNOFF PASS.

Gate released at power-up by a false alive signal
-------------------------------------------------

- Seen: ``signoff sim signoff/kisal.toml startup --schematic --corner fast --at iload=50u --at
  ramp=100n`` on the first cut of the enable. The release node went high while the supply was
  still at 0.4 V, and the bias came up only at 1.6 V.
- Cause: the first alive detector was a copy of the bias mirror (gate on pbias) pulling a node up
  against a pull-down on kick. At power-up pbias starts at 0 V, so the copy conducts before any
  current flows in the NMOS half, and kick, pulled up by the weak start-up device, lagged the
  supply and did not hold the node down.
- Fix: kick itself is the flag. It falls only when the NMOS copy xmss, whose gate is nbias, sinks
  more than the start-up pull-up, so it needs current in the NMOS half of the beta multiplier. A
  10 x 10 um MIM from vin couples it up with a fast supply ramp, and release is its complement.
  The start-up injector gets a series switch on en, so kick can rest high while disabled with no
  current flowing.

Gate hold too weak for a 100 ns supply ramp
-------------------------------------------

- Seen: the same run with the new release. The peak was still 1.43 V at fast with 50 uA.
- Cause: the hold device (2/0.3) lagged the supply by 0.45 V at 1.6 V of vin. During a 100 ns
  ramp the gate must follow the supply against Cc to the output and the pass device's gate, about
  16 pF at 20 V/us, which is about 0.3 mA, so the pass device conducted before the bias was alive.
- Fix: the hold at W/L 133 (40/0.3, eight fingers). The peak is 1.368 V at fast and 1.375 V at
  the worst crossing (fs_198_hot_low) on the schematic.

Rail lifted while the supply ramps with en low
----------------------------------------------

- Seen: ``signoff sim signoff/kisal_crossings.toml enable --schematic`` at six crossings. With en
  low during the 10 us supply ramp, the rail rises to 0.45 V at fs_198_hot_low and 0.24 V at
  ss_162_cold_high while the supply is between 0.3 and 0.7 V, and it is back under 0.1 V once the
  supply reaches about 1.2 V.
- Cause: below about 0.6 V of supply no device of the enable has gate drive, so the hold and the
  discharge are off, while the lvt pass device at 85 C conducts at a Vsg of 0.1 V.
- Attempts, each on the schematic at the same six crossings:

  1. The hold as an lvt device (40/0.35): the rail stays under 0.16 V, but the hold's own
     leakage with en high lifts the light-load output error at fs_198_hot_high to 3.46%, over the
     3% limit.
  2. The hold as an lvt device of W/L 10 (10/1): 0.38 V hot and 0.08 V cold, with the output
     error unchanged at 1.19%.
  3. The discharge device ten times wider (20/0.5): 0.45 V hot, no gain, because it has no more
     gate drive than the hold.

- Fix: none. No device can switch below its own threshold, and the rows that the enable has (peak,
  settling, discharge, shutdown current) are met. The regular-threshold hold is kept. The lift is
  printed as ``off_v`` by the enable bench and given in the datasheet.

Trim register read unknown under reset
--------------------------------------

- Seen: ``make trim-sim`` on the first testbench. The check before any clock edge read
  ``trim = xxxxx`` with rst_n low, and the bench ended with one failure.
- Cause: rst_n was low from its declaration. A variable's initial value gives no edge, so the
  register's ``negedge rst_n`` never fired before the first clock edge.
- Fix: rst_n starts high and falls 1 ns into the run, and the first check comes 10 ns later. The
  bench then ended with ``failures = 0`` of 391 checks.

Testbench times off by a thousand
---------------------------------

- Seen: the same run printed the reset check at 10000 ns instead of 10 ns, and Icarus warned that
  ``kisal_trim`` had no time unit.
- Cause: ``%t`` prints in the simulation's precision (1 ps) unless ``$timeformat`` says otherwise,
  and the RTL had no timescale of its own, so its time unit depended on the order of the files.
- Fix: the testbench sets ``$timeformat`` to ns, and the RTL carries the same ``timescale`` as the
  testbench. The warning is gone and the failure lines give times in ns.

Slack script stopped on the asynchronous path group
---------------------------------------------------

- Seen: the first ``flow/kisal_trim/slack.tcl`` ended with "no setup path at the slow corner"
  on a routed design whose flow report showed 77.94 ns of setup slack.
- Cause: ``find_timing_paths -group_path_count 1`` returns one path for each path group. The
  reset's recovery and removal checks form a group of their own beside clk, so the script's test
  for exactly one path failed.
- Fix: the script takes the worst slack over every path returned, and fails only when none is.
  The recovery and removal checks are thereby part of the setup and hold figures.

Reference's output branch at 1.1 V loses supply rejection at 1.62 V
-------------------------------------------------------------------

- Seen: the first cut of ``kisal_ref`` put its two output units on a 1.08 V node (r2 and Q3 to
  ground, the trim string below it). A scratch AC deck on the kit's models, outside signoff, gave
  50.0 dB of rejection at vref at 10 kHz at tt and 38.6 dB at fs, 1.62 V, 85 C, high passives.
  The 56 dB that the reference needs was missed at both.
- Cause: the loop corrects the supply's pull on xm1 and xm2 by moving pgate, which is right for
  the output units only if their output conductance matches. Their drains were at 1.08 V against
  0.56 to 0.80 V for va and vb, so at 1.62 V they had 0.55 V against 1.06 V. Ideal PMOS cascodes
  with a bias that follows vin did not help at that corner (35 to 48 dB), because they had no
  room left between 1.08 V and the supply.
- Fix: the output units drive vref itself. r2 and Q3 then form the divider's top leg, with the
  1.23 V bandgap behind them, and the string below vref carries the trim. The output drains sit
  at 0.9 V, and the same deck gave 67.9 dB at tt and 66.5 dB at fs, 1.62 V, 85 C.

Reference oscillates after start-up at tt
-----------------------------------------

- Seen: ``signoff sim signoff/kisal_onchip.toml ref_drift --corner tt --schematic`` on the next
  cut. vref read 1.62 V at -40 C and 1.56 V at 27 C, and va - vb was -0.28 V. pgate swung
  between 0.98 and 1.47 V for the whole 100 us run.
- Cause: a loop gain run with pgate broken open (scratch deck) gave 25 degrees of phase margin
  at 326 kHz. The lvt loads of 16/16 put about 3 pF on the amplifier's diode node at 15 uS, a
  pole near 800 kHz, and the pair's 1.4 pF each on va and vb added another near 1.5 MHz.
- Fix: smaller loads and pair first (8/8 and 16/4), 64 to 74 degrees. A load of 4/8 gave a
  second operating point at ss, 1.62 V, -40 C, with pgate at 0.22 V and both pair devices in
  triode, because the tail current grew without bound with the mirror. The mirror's source
  degeneration now caps that current, and an operating point started from pgate at 0 V finds the
  live state at seven corners. The final amplifier (pair 48/12, loads 4/20, 3 pF to vin) has 57
  to 70 degrees at 100 to 160 kHz at tt, slow, fast, fs_162_hot_high and sf, 1.98 V, -40 C.

Start-up pull-up with no valid model at slow and cold
-----------------------------------------------------

- Seen: a scratch run at ss, -40 C stopped with "Fatal: Pclm = -0.00102272 is not positive" for
  the start-up pull-up, pfet_01v8 0.42 / 20.
- Cause: that width falls in a bin whose pclm turns negative at ss and -40 C.
- Fix: 0.6 / 20, two in series, which also holds the pull-up near 0.36 uA at tt.

Untrimmed spread and drift spread of the reference too wide
-----------------------------------------------------------

- Seen: ``signoff sim signoff/kisal_onchip.toml ref_drift --corner tt --schematic --samples 30``
  on the cut with a weak-inversion mirror and no degeneration. vref at 27 C had a sigma of
  11.9 mV (1.3% of 0.92 V), and the drift of one sample reached 0.57%, over the 0.5% row.
- Cause: an lvt PMOS mismatches by 10.9 mV um, so the 32/8 units in weak inversion mismatched
  by about 2% in current. The output units' error scales the 0.4 V PTAT part of vref directly,
  and the amplifier's offset reached vref times 7.5. Part of the load's share of the offset grows
  with temperature and tilts the drift.
- Fix: 200 kohm of source degeneration on every mirror unit (0.2 V, about 0.3% a unit), the
  pair at 48/12 and the loads at 4/20, so that the loads' gm and share stay low, and two units
  into va, so that delta Vbe is 72 mV and the offset reaches vref times 5.6. The same run with
  100 samples gives a sigma of 3.3 mV and drifts from 0.30% to 0.46%.

Trim steps too uneven for the drift budget
------------------------------------------

- Seen: ``signoff sim signoff/kisal_onchip.toml ref_trim --corner tt --schematic`` with 20 um
  units (9.4 kohm). The steps ran from 2.1 to 3.7 mV, -5.7% to +3.9% about the mid code. Half
  the largest step (1.9 mV) and the 2.9 mV drift came to 4.8 mV, over the 4.5 mV budget at vref.
- Cause: vref is the bandgap times B / (B + r2), so equal units in B give steps that shrink as
  B grows, here by a factor of 1.8 over the range.
- Fix: the range is cut to what the mismatch run needs and centred on 0.9 V, with 13 um units
  (6.5 kohm) and 660 kohm below vref. The steps run from 1.6 to 2.5 mV, and -3.6% to +3.5% of
  0.9 V is covered at tt. A string with complementary segments in a top leg would give equal
  steps, but it needs ten switches and PMOS at 1 V, whose on-resistance drifts.

Reference overshoots after a fast start
---------------------------------------

- Seen: a scratch transient at ff, 1.98 V, 85 C with a 100 ns supply ramp. vref peaked at
  1.07 V before it settled at 0.90 V about 1 us later. The same happened after an en edge.
- Cause: the start-up injector (1/1) pulled pgate to ground with tens of microamps, and the
  amplifier's 1 uA tail then slews pgate back up through the 3 pF to vin.
- Fix: the injector at 0.42 / 10. The same scratch transient was run at seven corners with a
  100 ns and a 1 ms supply ramp (en on vin) and with an en edge 40 us after a 10 us ramp. Every
  start reached its final value, within 11 us of the edge at ss, -40 C, and the highest peak is
  0.99 V, after the en edge at ff, 1.98 V, -40 C.

Trim judged at code 0 for its first loads
-----------------------------------------

- Seen: the first run of the trim command bench with a stand-in reference. The code chosen at tt
  left an error of 0.01% at 1 mA, yet the judging run read 2.9% at tt.
- Cause: the judging deck drove the trim bits with the stepped sources of the search, which hold
  code 0 until the first step at 30 us, and the load staircase begins at 20 us.
- Fix: the judging deck drives the bits with constant sources at the chosen code, and a test holds
  a single code from the start.

Tail current of the drawn core 41% above the schematic's
--------------------------------------------------------

- Seen: ``signoff sim signoff/kisal_core.toml stress``, the bias and tail of the schematic with
  the sa and sb that the layout script measures on the landed drawing. The base tail read 16.0 uA
  against 11.3 uA at tt (+41.1%), +54.7% at slow and +33.3% at fast, and the limiter's ceiling
  +24%. The ratio of the lvt mirror load, output over diode, read -1.72% at tt.
- Cause: the kit's nfet and pfet models carry the diffusion-length stress terms (saref and sbref
  3 um). The bias unit sat alone with both gate edges 0.48 um from its diffusion's ends, K in two
  islands of two fingers, and the tail deep in a 23-gate island, so the unit's threshold stood
  about 8 mV above a tail finger's. The mirror load was D D O O O O D D, which left the diode's
  fingers nearer the ends. Magic's extraction gives no sa and sb, so no simulation of the
  extracted core saw either.
- Fix: the unit and K in one island with two dummies at each end and one on each side of the
  unit, so that every finger sits two to five gates from an end as the tail's fingers do. The
  start-up copy, the limiter's replica, the lvt bias mirror and the limiter's copy have dummies on
  both sides, the tail's island two more, and the mirror load is D O O D D O O D between two
  dummies at each end. The same bench reads the tail at +0.06% (tt), -1.35% (slow) and +0.95%
  (fast), the mirror load at -0.30%, -0.37% and -0.27%, and the limiter at +5.3%. The device
  column grew by 17.5 um for the lvt row, and the core from 16,403 to 18,873 um2.

Noise filter's pseudo-resistor leaky when fast and hot
------------------------------------------------------

- Seen: ``signoff sim signoff/kisal_onchip.toml onchip_noise --corner tt,fast --at code=14``
  (extracted core and divider, schematic reference) with an lvt pfet of 0.42 / 2 as the filter's
  pseudo-resistor. The rail carried 17.1 uV rms at tt but 71.3 uV at fast, with 46 uV left on
  vref and 26 uV of it from the pseudo-resistor itself.
- Cause: at zero bias the lvt device conducts enough at ff and 85 C to lift the filter's corner
  to about 10 Hz, so Q1's flicker passes and the device's own thermal noise is not filtered.
- Fix: a standard-threshold pfet of 0.6 / 4. The rail reads 17.0 uV at tt, 16.2 uV at slow and
  18.1 uV at fast, and vref 1.3 to 1.8 uV against the tap's 140 to 156 uV.

Filter's bypass ends late when slow and early when fast
-------------------------------------------------------

- Seen: ``onchip_startup`` with a scratch 150 us run at tt, slow, fast and ff_198_cold_high.
  With the detector at 0.42 / 4 the bypass ended 90 us after the supply started at slow, 28 us at
  fast. With the timer's copy widened to 0.6 it ended at 20 us at fast, and vref was left 0.44 mV
  below the tap, which still moved.
- Cause: at ss, 1.62 V and -40 C the narrow detector needs timer within 0.15 V of its ceiling, where
  the copy charging Ct has lost its headroom. The tap settles to 0.1 mV only 25 to 30 us after
  the supply starts at fast.
- Fix: the detector at 2 / 1 and the copy kept at 0.42. The bypass ends at 24 us at fast,
  37 us at tt, 43 us at ff_198_cold_high and 59 us at slow, and leaves vref within 140 uV of
  the tap at every corner of the on-chip configuration. The start-up bench runs 70 us past the
  ramp so that it sees the end at slow.

Filtered vref takes the pass gate's ripple
------------------------------------------

- Seen: ``signoff sim signoff/kisal_onchip.toml onchip_psrr --corner tt,fs_162_hot_high --at code=14``
  with the filter. PSRR at 10 kHz fell from 48.2 to 44.4 dB at tt and from 41.0 to 38.5 dB at
  fs_162_hot_high, below the 40 dB row. vref carried -50.6 dB of the supply against the tap's
  -73.5 dB, in phase with the pass gate and 51 dB below it at both corners.
- Cause: above the filter's corner vref is held only by its 10 pF. The pair's self-cascode has its
  drain on the pass gate, which follows vin, and its gate-drain capacitance of about 40 fF now
  couples that ripple into vref, which reaches the rail 1.5 times. Before the filter the tap's
  200 kohm held vref.
- Sizing: with the start-up check of the bench switched off, the hold gave 38.5, 40.4, 40.8,
  41.2, 41.5 and 42.0 dB at fs_162_hot_high for 10, 20, 24, 31, 40 and 60 pF (vref at -48.3 dB
  of the supply with 10 pF, -60.1 dB with 40 pF). A hold of 30 pF charged through the tap's
  200 kohm left the tt rail at 1.205 V after 30 us.
- Fix: a hold of 31 pF, charged by a follower from the tap in the first part of the filter's
  count, then the bypass switch for the rest, and 10 pF moved onto the tap itself. The attempts
  on the way are the next five entries. PSRR is 48.2 dB at tt, 46.0 dB at slow, 48.8 dB at fast
  and 41.2 dB at fs_162_hot_high, rail noise 16.6 uV at tt, 15.8 uV at slow and 17.6 uV at fast,
  the filter's DC offset 0.8 uV at fast, and the on-chip quiescent current 114.5 uA at tt.

Precharge follower out of saturation
------------------------------------

- Seen: the first follower, a PMOS pair with a self-biased cascode mirror of nfet_01v8 4 / 4,
  settled vref 43 mV above the tap at tt in a scratch start-up run with the follower held on.
- Cause: at 8 uA the stacked mirror and cascode needed 1.45 V, which left the pair's input device
  80 mV of drain-source voltage, so it left saturation and the other side had to balance it.
- Fix: lvt nfets of W/L 8 for the mirror and its cascode, which stack to about 1.05 V and keep
  both pair drains within some 0.15 V of each other. The follower's offset fell to 0.2 mV at tt.

Follower's stop moves vref and the tap
--------------------------------------

- Seen: scratch start-up runs at tt. With the follower switched off at the handover, vref fell
  5 mV as the mirror's stored charge drained it, and holding the output at the tap pulled the tap
  12 mV down. With a larger pair, emptying its tail coupled 70 to 150 mV into the tap through the
  pair's gate. At slow, switching the tail device at its source kicked pgate and lifted the tap
  13 mV after the end, which left vref 2.3 mV off the tap.
- Cause: every node of the follower that moves when it stops reaches vref or the tap through a
  gate capacitance of picofarads, and the tail device's gate is the mirror's own pgate.
- Fix: the follower takes its feedback from its own output, keeps running through the switch's
  part of the count and stops only after the bypass has ended. An input switch opens a gate
  before the tail stops, and the tail is a small device switched at its drain. The tap is then
  back within 10 uV 14 us after the end at slow.

Follower too slow at slow
-------------------------

- Seen: ``signoff sim signoff/kisal_onchip.toml onchip_startup --corner slow``. With an 8 uA tail,
  a pair of W/L 4 and an output switch 2 um wide, the rail settled in 37.8 us (row 30 us) and
  vref was left 2.3 mV off the tap.
- Cause: at ss, 1.62 V and -40 C the output switch had some 20 kohm, the pair was in strong
  inversion and vref was still 60 mV behind the tap at the handover.
- Fix: a tail of W/L 16 on 6.1 kohm, a pair of W/L 16 and an output switch 8 um wide. The rail
  settles in 23.6 us at slow and vref is within 10 uV of the tap.

Open output switch leaks into vref when hot
-------------------------------------------

- Seen: ``onchip_psrr --corner fs_162_hot_high``. At the operating point vref sat 39 mV below the
  tap and the rail at 1.287 V, so the bench found the regulator not alive.
- Cause: with the follower stopped, its output floated near vss and the open output switch had
  0.86 V across it. At 85 C its off current beat the filter's pseudo-resistor. Holding the
  output at the tap instead let the stopped mirror's leakage pull the tap 7 mV down.
- Fix: a T switch whose middle node is held at the tap once the follower has stopped, so the
  device on vref sees no drain bias. vref is within 0.1 uV of the tap at that corner and 0.8 uV
  at fast (onchip_noise).

Filter offset after start-up when hot
-------------------------------------

- Seen: ``signoff sim signoff/kisal_onchip.toml onchip_startup`` at each corner of the on-chip
  configuration. vref ends 2244 uV off the tap at fs_162_hot_high, 2004 uV at fs_198_hot_low,
  394 uV at tt_198_hot_low and 317 uV at ff_198_cold_low, against the 300 uV row. tt, slow,
  fast and ff_198_cold_high give 171, 7, 126 and 257 uV.
- Cause: the count there ends 13 us after the handover, against a time constant of about 10 us
  for the tap with the hold through the switch, and the follower sits some 4 mV above the tap at
  that corner (its pair's drains differ by 0.19 V and the devices' output resistance is low when
  hot). The tap also still rises by a few millivolts after the handover.
- Fix: the three attempts below. With all three, ``onchip_startup`` gives 189 uV at
  fs_162_hot_high, 219 uV at fs_198_hot_low, 151 uV at tt_198_hot_low, 133 uV at
  ff_198_cold_low, 41 uV at tt, 132 uV at fast and 208 uV at ff_198_cold_high, and the bypass
  ends between 28.9 us (fast) and 66.9 us (slow).
- Not yet fixed: slow gives 587 uV (7 uV before). The follower sits 1.4 mV below the tap
  there and the switch's part of the count, now 0.16 V of timer near the top of its ramp, lasts
  about 7 us against a time constant of some 15 us. A follower tail that does not fall to
  1.3 uA at slow, or a handover that comes earlier only where the count is long, are the
  candidates.
- Two more attempts at slow, each a scratch change run with ``onchip_startup`` at 5 mA and a
  10 us ramp. The handover detector's gate on fix2 or fix3, for a longer switch phase
  everywhere, gave 377 and 268 uV at slow but 580 and 517 uV at fs_162_hot_high, where the tap
  is still settling at the handover and settles more slowly with the hold on it. A follower
  tail of eight units' W/L at l 4 on an eighth of a unit's degeneration, so that its current
  spreads less over the corners, gave 209 uV at slow but 574 uV at fs_162_hot_high and 349 uV at
  tt, and the start at slow took 27.8 us. Neither was kept. The row stays unmet at slow with
  587 uV, listed in ``signoff/pending``. It is 0.07% of vref, about 0.9 mV at the rail, and it
  decays with the filter's own time constant of seconds.
- The start-up bench at the 42 crossings, outside the row's corners, gives up to 977 uV at
  sf, 1.62 V, -40 C with high passives, where the bypass also ends at 71.2 us against the 70 us
  row and the start from a 10 us ramp takes 29.6 us. The slow, cold corners are where the
  follower's tail is least, so the same cause is taken to hold there.

Follower's pair near triode when hot
------------------------------------

- Seen: a scratch run of the start-up deck with timer forced, so that the follower drives vref
  from 20 to 60 us. vref sat 4.0 mV above the tap at fs, 1.62 V, 85 C and 9 mV at fs, 1.98 V,
  85 C, and 0.1 to 0.3 mV at tt and the cold corners.
- Cause: the diode stack of the cascoded mirror held fin at 1.1 V, so the input device had
  0.2 V of drain-source voltage, on the edge of saturation when hot. With its drain forced to
  pre's voltage in a scratch copy the offset fell to 6 uV, and a self-cascode pair or a pair of
  l 16 did not help.
- Fix: a self-biased low-voltage cascode mirror, its resistor xrfm of l 72 dropping about 0.33 V
  at 10 uA. The follower sits within 0.3 mV of the tap at every hot corner, 0.25 mV below it at
  the cold fast corners and 1.4 mV below it at slow, where the 1.3 uA tail leaves the bottom
  devices near triode. l 48 gave 1.7 mV at slow and 0.6 mV when hot, l 96 gave 1.1 mV at slow
  and 0.9 mV above at fs, 1.98 V, 85 C.
- With this alone fs_198_hot_low fell to 272 uV but fs_162_hot_high stayed at 2142 uV, because
  the tap there was still 5.5 mV low at the handover and then settled with the hold on it.

Tap still settling at the handover at fs, 1.62 V, 85 C
-------------------------------------------------------

- Seen: scratch start-up runs at fs_162_hot_high. The reference's pgate settles some 25 us after
  the supply ramp (40 us into the run after the smaller nbias of the start-up was merged), and
  the handover on the inverter's threshold came 13 us before done, with the tap 5 mV low. The
  tap then settles through its own 270 kohm with the 41 pF of tap and hold, about 11 us.
- Fix: the handover is a copy of the done detector with its gate on fix1 (0.82 of the tap), so
  it comes 0.16 V of timer before done, at every corner after the tap has settled. fix2 left
  the tap 1.4 mV low at this corner (217 uV). The detector's sink slows timer near the top, so
  Ct went from 41 to 40 um square to keep the end at slow below 70 us.
- With this alone the other hot corners failed (fs_198_hot_low 855 uV, fast 688 uV,
  tt_198_hot_low 659 uV): a kick at the handover lifted vref and the tap by about 1 mV, which
  the short switch phase could not remove.

Handover kick into vref and the tap
-----------------------------------

- Seen: scratch start-up runs at fs_198_hot_low. At the handover the tap rose by 1.4 mV and
  vref by 0.8 mV within 0.1 us, then decayed with the 11 us time constant.
- Cause: joinb's 2 V edge reached the tap through the n-wells of xmfs and xmfo, which sat on the
  tap, and vref through the charge that xmfs releases as it turns off. While xmfi was on, the
  pair's gate also coupled the jump of its tail into the tap. A slow joinb did not help: its
  starved pull-up hung on pgate and kicked the mirror, and with the switch already closed the
  follower drove vref and the tap together.
- Fix: the T switch in its own n-well (joint), xmfi opened at the handover on followoff, bypassb
  waiting for joinb, three inverters squaring handed, and a dummy of 5 um on vref turned on by
  followon. 8 um balanced fs_198_hot_low to 6 uV but left vref 0.3 to 0.7 mV low at the cold
  corners and at fs_162_hot_high.

On-chip rail above the band after a start at ff, 1.98 V, -40 C
--------------------------------------------------------------

- Seen: ``signoff sim signoff/kisal_onchip.toml onchip_startup --corner ff_198_cold_low --at
  ramp=100n --at iload=50u --at code=14`` on the extracted core and divider with the schematic
  reference. The rail peaked at 1.448 V, 1.450 V after en rose and 1.408 V after a 200 ns en low
  pulse (onchip_enable and onchip_enable_pulse), and vref reached 0.966 V against 0.897 V. No row
  judged peak_v in the on-chip mode, and its start-up rows ran at tt, slow and fast only.
- Cause: kick drove the gate of the injector, which pulled pgate to about 0.54 V. The amplifier
  then took about 5 us to bring pgate back, while the output units charged the 10 pF hold
  well past its final value.
- Fix: the pull-up's surplus over the unit copy feeds a diode, whose mirror injects six times
  that current into pgate. The injection is bounded by the pull-up and fades as the unit current
  grows. The same runs peak at 1.3472 V, 1.3472 V and 1.3464 V, and vref passes its final value
  by at most 0.053%. Rows for the three peaks run at the locked corners and the cold fast
  crossings, and ``make crossings`` runs them at every crossing.
- Still open: with the hold removed in a scratch copy, vref passes its final value by 48% at
  ff, 1.98 V, -40 C (20% at slow, 25% at fast). Most of it comes from the amplifier, whose
  mirror load starts with its gate near vin and is slow to answer when vb overtakes va. A
  faster detector (a degenerated unit replica) removed the overshoot without the hold but
  lengthened the start at slow to 29.7 us, against the 30 us row.

On-chip reference passes its settled value at fs, 1.98 V
--------------------------------------------------------

- Seen: ``make onchip-crossings`` with the bounded start-up current, on the extracted core and
  divider with the schematic reference. vref passed its settled value by 0.62% after a 100 ns
  supply ramp (onchip_startup) and by 0.66% after en rose (onchip_enable, 50 uA) at fs, 1.98 V,
  -40 C, and by 0.53% after en rose at fs, 1.98 V, 85 C, against 0.5%. The same enable run with
  the 10 pF hold commented out of the netlist passed it by 55.8% at fs, 1.98 V, -40 C and by
  47.7% at ff, 1.98 V, -40 C.
- Cause: nbias carried three 8/16 gates and lagged the mirror's current by about 1 us. The unit
  copy xmss turned the injection off only once the current was about 1.5 times its final value,
  with pgate at 0.86 V against 1.24 V settled (reference alone, no hold). The amplifier adds
  to it. While the current
  rises, va leads vb, so the pair pulls pgate down with its whole tail, and the load's gate,
  floating up to 2.15 V, takes about 0.6 us to come down once vb passes va.
- Fix: xmnb, xmt and xmss at 3/6, a seventh of the gate area, and the injection mirror at
  twelve times (attempt 5 below).

Each attempt was run on the reference alone in a scratch deck, with an en edge 10 us after a
10 us supply ramp and 0.2 pF on vref, with the hold and with the hold commented out. The
reference alone overshoots more than the whole regulator (1.05% with the hold at fs, 1.98 V,
-40 C, for the 0.66% above), so these figures rank the attempts and no more. The settle time is
from en until vref stays within 0.5% of its final value at ss, 1.62 V, -40 C, with the hold.
The landed design gives 1.05% and 56.2% at fs, 1.98 V, -40 C and 18.8 us.

.. list-table::
   :header-rows: 1
   :widths: 5 37 12 12 9 25

   * - No.
     - Change
     - Over, hold
     - Over, no hold
     - Settle
     - Kept or dropped
   * - 1
     - The injection mirror at three times instead of six
     - 0%
     - 25.0%
     - 25.6 us
     - Dropped. The start at slow would pass 30 us.
   * - 2
     - 0.8 to 1.6 pF from va to vss, so that va rises at vb's pace
     - 1.05%
     - 56.0%
     - 18.9 us
     - Dropped. Nothing changes while nbias lags. With attempt 5 it gives 22% instead of 30%
       without the hold, for 2.2 us more at slow.
   * - 3
     - A quarter unit sunk from each drain of the pair, so that the load never floats
     - 2.43%
     - 62.0%
     - 18.2 us
     - Dropped. vref moved by 2.4 mV, because the load's Vsg no longer matches vin - pgate.
   * - 4
     - xmnb, xmt and xmss at 2/4 with the sixfold mirror
     - 0%
     - 7.7%
     - 25.5 us
     - Dropped. The injection fades at a third of the final current, where va is still too low
       for the pair to conduct, and the start stalls for about 2 us.
   * - 5
     - xmnb, xmt and xmss at 3/6 with a twelvefold mirror
     - 0%
     - 30.7%
     - 19.9 us
     - Kept. 4/8 with ten times gave 36.1% and 19.5 us, 2/4 with fourteen times 22.2% and
       20.9 us.

With attempt 5, ``signoff sim signoff/kisal_onchip.toml`` at its eight corners gives an
overshoot of at most 0.0006% on onchip_startup, onchip_enable and onchip_enable_pulse. The start
at ss, 1.62 V, -40 C settles in 25.1 us from a 10 us ramp (24.0 us before) and in 16.0 us after
en (15.1 us), and sf, 1.62 V, -40 C with high passives needs 27.4 us from a 10 us ramp
(26.9 us), with 30 us allowed. The reference draws 7.71 uA at tt (7.72 uA), the regulator
114.44 uA, the drift is 0.343%, and the reference's PSRR at slow is 67.6 dB (69.5 dB), because
the shorter tail tracks the supply less well. Rows judge vref_over_pct at 0.5% on the three
benches where the peak rows run, and ``make onchip-crossings`` runs them at every crossing.
Over the 42 crossings the highest overshoot is 0.0013% (sf, 1.62 V, -40 C, high passives, en
edge at 5 mA), the highest rail 1.3639 V, and the longest start 27.4 us from a 10 us ramp and
18.1 us after en, both at that same crossing.

With the hold commented out of the regulator's netlist, vref still passes its final value by
30.5% after en and by 28.8% after a 100 ns ramp at fs, 1.98 V, -40 C, and by 26.3% after en at
ff, 1.98 V, -40 C. What is left is the amplifier's late answer (va leading vb and the floating
load), which the hold covers.

Model check failed on the core drawn with dummies
-------------------------------------------------

- Seen: the faults check of ``signoff run signoff/kisal.toml`` on a clean clone. The fault
  ``pass_half_width_moves_the_model`` counts only if ``make modelcheck`` passes without it, and it
  failed: the amplifier's mirror time constants at tt read 8.17 and 6.48 ns against 7.40 and
  5.89 ns in ``doc/records/model_tt.txt``.
- Cause: the dummies beside the mirror and the boost add junction and gate capacitance to the
  extracted core's mirror nodes, and the record was made on the earlier drawing.
- Fix: the record was made again with the command of ``make records`` on the present drawing.

Sign-off of the on-chip mode too long for CI
--------------------------------------------

- Seen: the first clean-clone run of ``.ci/run`` after the noise filter took 48 minutes, 34 of
  them in the on-chip configuration, against 30 minutes for the whole of CI. Part of it ran beside
  another sign-off run on the same machine, so the figure is high, but the trim search of the 100
  mismatch samples dominated: each sweep of 32 codes at 10 us a code ran at a 10 ns maximum step.
- Cause: the dwell grew from 4 to 10 us a code with the filter, so each sweep simulates 350 us
  instead of 158 us, and the follower and the count add devices to every time step.
- Fix: the sweep runs at a 50 ns maximum step. Its edges are breakpoints of its sources, and at
  tt its readings agreed with those at 10 ns within 1 uV, with the same code. The judging run
  keeps 10 ns for its load edges.
