KISAL on-chip reference
=======================

``kisal_ref`` makes the regulator's 0.9 V reference on chip from a first-order bandgap on the
kit's vertical PNP, trimmed by a 5-bit code, and passes it to vref through a low-pass noise
filter. It draws 7.8 uA at tt, rejects supply ripple at 10 kHz at vref by at least 103.9 dB at
the corners below, and drifts by at most 0.37% of 0.9 V from -40 to 85 C. This note judges it
alone. The regulator on this reference (``kisal_ldo_ref``), the trim
search at its output and the trim register are described in the project overview under On-chip
mode and Trim register.

Design
------

A PMOS mirror feeds three branches from one gate, pgate. Two units feed Q1 (one PNP) at va, one
unit feeds r1 and Q2 (eight PNPs) at vb, and the amplifier holds va = vb by driving pgate. The
PNPs therefore run at 16 times the current density, delta Vbe is 72 mV, and r1 sets a PTAT unit
current of 1.05 uA at tt. The amplifier's tail and the start-up detector take their current from
a fourth unit.

Two more units drive vref itself, which is also the top of r2 and Q3. Seen from vref, r2 and Q3
are a 1.23 V bandgap behind 274 kohm (Thevenin), and the string below vref divides it to 0.9 V.
We put the output there rather than on a 1.2 V node because the output units must see nearly
the drain voltage of the core units: their output conductance then cancels against what the loop
corrects at pgate. With the output at 1.1 V, the first cut gave only 38.6 dB at fs, 1.62 V and
85 C.

Every mirror unit has 200 kohm of source degeneration (0.2 V). It cuts the current mismatch of
an lvt unit from about 2% to 0.3% and raises its output resistance about six times. A 10 pF MIM
on the tap damps its start-up, and a 3 pF MIM from pgate to vin keeps the mirror's gates on the
supply.

With en low, pgate is pulled to vin and nbias to vss, so no branch conducts, and the tap is
pulled to vss. With en high, a weak pull-up (about 0.36 uA at tt) feeds kick until the unit copy
xmss takes its current. The surplus runs through a diode on kick, whose mirror injects twelve
times that current into pgate. The injection is therefore bounded by the pull-up and fades as
the unit current grows. The first cut drove a device on pgate from kick, which pulled pgate to
0.54 V at ff, 1.98 V, -40 C, so the output units overcharged the hold and the rail peaked at
1.45 V. The amplifier's tail and xmss copy nbias from a 3/6 diode, small enough to follow the
current as it rises. With 8/16 nbias lagged by about 1 us, and the injection ran on to about 1.5
times the final current.

Noise filter
------------

The tap carries about 132 uV rms from 10 Hz to 100 kHz at tt, mostly Q1's flicker below a few
kHz, and the rail would see it 1.5 times. A one-pole filter with a corner of a few kHz leaves the
flicker, so vref sits behind a subthreshold PMOS pseudo-resistor (xmpr, 0.6/4, its gate, source
and well on the tap) and a 31 pF MIM hold. Near zero bias the pseudo-resistor conducts only in
subthreshold, so the filter's time constant is seconds at tt and longer when cold, and its corner
lies far below 10 Hz at every corner. An lvt device of l 2 leaked
enough at ff and 85 C to put the corner near 10 Hz. Every device with a junction on vref has its
n-well on the tap or on a node held at the tap, so that no junction on vref is reverse biased once
vref has reached the tap. The pair's gate draws no current, so the filter's DC offset is a few
microvolts at 85 C.

Above the corner only the hold holds vref against the pass gate's ripple, which the amplifier's
self-cascode couples in through some 40 fF. At fs, 1.62 V, 85 C the rail rejects 38.5 dB at
10 kHz with a 10 pF hold, 41.2 dB with 31 pF and 41.5 dB with 40 pF.

The tap's 200 kohm cannot charge 31 pF within the start-up time, so a count bypasses the filter
at start-up and after en rises:

- A narrow, degenerated copy of the unit charges Ct (3.2 pF), so the count starts only once the
  mirror conducts and the output units have headroom, which on a slow supply ramp comes before
  the supply is up (below). Any edge on en or on a trim bit empties Ct and restarts the count.
- In the count's first part a follower amplifier (an lvt PMOS pair with a self-biased cascode
  mirror, its tail hung on pgate) charges the hold from the tap.
- A copy of the end detector with its gate on fix1 (about 0.82 of the tap) hands over to a plain
  switch (xmbp) 0.16 V of timer before the end, so that the switch takes out the follower's
  offset. The follower's output is a T of two switches whose middle is then held at the tap.
- The count ends when timer passes the tap by a threshold, the switch opens, and only then does
  the follower stop. Once stopped it draws nothing.

The bypass ends between about 29 us (fast) and 67 us (slow) after the supply starts. Because
vref then follows the tap only with the filter's time constant, it also follows the tap's slow
drift with temperature that slowly. The trim search dwells 10 us a code, and every code change
restarts the count, so each reading is taken through the follower. Against a 30 us dwell the tap
at the end of each dwell was within 73 uV at tt and 60 uV at ff, 1.98 V, -40 C. The search steps
the code from power-up, while the follower still runs, so it never restarts the follower from
rest.

The rows cover the supply ramping from 0 V in 100 ns or 10 us with en tied to vin, en rising with
the supply up and the code already set, and en low for 200 ns 40 us after it rose. Three other
sequences take the rail or vref out of its limits (failing, no row):

- A change of the code after the bypass has ended. While the follower is stopped, its tail node
  (ftail) leaks toward ground. When the count restarts the follower, ftail jumps up and couples
  through the well and source of the 128/8 input device xmfa into the tap, and the follower then
  drives vref to the kicked tap, which takes the rail out of the band. The code is to be loaded
  while en is low, before en rises, which is the sequence of the on-chip enable rows.
- en low for 200 ns long after start-up, by the same cause: vref passes its settled value by more
  than the 0.5% of its row, while the rail stays below the top of the band.
- A supply ramp of 1 ms with en tied to vin. The count then ends before the supply is up, while
  the tap is still short of its value, and vref follows the tap only through xmpr, whose time
  constant is seconds, so the rail stays below the band for a time of that order. With a supply
  slower than 10 us, en must rise after the supply is up.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - vin
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - en
     - input
     - active high, 1.8 V CMOS in the vin domain; tied to vin, the rows cover supply ramps of
       100 ns and 10 us, and a 1 ms ramp leaves vref short of the tap (Noise filter)
   * - trim4 to trim0
     - input
     - trim code, trim4 the MSB, CMOS levels in the vin domain; vref rises with the code;
       loaded while en is low (Noise filter)
   * - vref
     - output
     - about 0.9 V, held by 31 pF to vss behind the noise filter; no DC load allowed

.. list-table:: Main sizes
   :header-rows: 1
   :widths: 28 32 40

   * - Device
     - Size
     - Reason
   * - mirror units, 6
     - pfet_01v8_lvt 32 / 8, 200 kohm each
     - gate headroom at slow and 1.62 V, matching through degeneration
   * - Q1, Q2, Q3
     - 1, 8 and 1 of pnp_05v5_W3p40L3p40
     - 1 : 8 from separate instances
   * - r1, r2
     - res_high_po 0.69 x 145 and 0.69 x 518
     - r2 / r1 = 3.57 gives equal errors at -40 and 85 C at tt
   * - amplifier pair
     - nfet_01v8_lvt 48 / 12
     - 0.55 V common mode at 85 C, offset and its supply dependence
   * - amplifier loads
     - pfet_01v8_lvt 4 / 20
     - low gm, so a small share of the offset
   * - tail and nbias diode
     - nfet_01v8 3 / 6
     - follow the mirror's current as it rises at start-up
   * - start-up injection
     - nfet_01v8 diode 1 / 4, mirror 12 / 4
     - bounded by the pull-up, fades with the unit current
   * - pgate to vin, tap to vss
     - MIM 40 x 40, 71 x 71 um
     - phase margin 57 to 70 degrees, a damped start of the tap
   * - pseudo-resistor xmpr
     - pfet_01v8 0.6 / 4
     - corner far below 10 Hz, low leakage at ff and 85 C
   * - hold on vref
     - MIM 125 x 125 um (31 pF)
     - rail PSRR at fs, 1.62 V, 85 C against the pass gate's coupling
   * - follower pair, mirror
     - pfet_01v8_lvt 128 / 8, nfet_01v8_lvt 32 / 4 cascoded
     - offset within 0.3 mV when hot
   * - Ct
     - MIM 40 x 40 um (3.2 pF)
     - bypass ends within 70 us at slow
   * - string
     - 660 kohm fixed, 31 units of 6.5 kohm
     - range and step below

Trim
----

The string below vref is a fixed 660 kohm and segments of 16, 8, 4, 2 and 1 equal units
(0.69 x 13 um, 6.5 kohm) down to vss. Each segment has an NMOS switch (8 / 0.5, near 300 ohm
with 1.4 V of gate drive) that shorts it while its bit is low, through an inverter on each bit.
vref is the bandgap times B / (B + 274 kohm), where B is the resistance below vref, so the steps
shrink slightly as the code rises.

We sized the range from 100 fixed-seed mismatch samples of the untrimmed vref at tt (mid code
16). vref had a mean of 0.9043 V and a sigma of 3.3 mV (0.36%), from 0.8972 to 0.9136 V. The
range has to cover four sigma (1.45%), the spread over the five processes and both passive
corners at 27 C and 1.8 V (0.26%, from a scratch configuration of the same bench), and 1.5% for
the regulator's amplifier, divider and systematic error at tt. That is about ±3.2% about 0.9 V. At tt the codes reach from 0.8674 V (-3.6% of 0.9 V) to
0.9318 V (+3.5%), in steps of 1.64 to 2.53 mV.

Results
-------

All figures are on the schematic reference at code 14, from ``signoff run
signoff/kisal_onchip.toml`` (SIGNOFF OPEN, with the row filter_offset pending) in the clean-clone
run of ``.ci/run`` of 2026-12-25, and from ``signoff sim signoff/kisal_onchip.toml BENCH
--schematic --corner CORNER --at code=14`` for the figures that have no row at that corner (drift
and supply currents at fs_162_hot_high, supply currents at slow and fast). vref is read behind
the noise filter, once its bypass has ended.

.. list-table::
   :header-rows: 1
   :widths: 32 12 14 14 14 14

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - fs_162_hot_high
   * - drift, % of 0.9 V
     - 0.5
     - 0.351
     - 0.368
     - 0.359
     - 0.369 (no row)
   * - vref at -40, 27, 85 C, V
     -
     - 0.8966, 0.8997, 0.8970
     - 0.8965, 0.8998, 0.8970
     - 0.8965, 0.8998, 0.8971
     - 0.8981, 0.9010, 0.8977
   * - rejection at 10 kHz, dB
     - 56
     - 105.3
     - 106.4
     - 103.9
     - 105.3
   * - rejection at 100 kHz, dB
     -
     - 102.8
     - 104.2
     - 101.7
     - 103.6
   * - supply current, uA
     - 12 (tt)
     - 7.77
     - 5.47
     - 10.43
     - 7.76
   * - supply current with en low, nA
     -
     - 0.20
     - 0.07
     - 26.8
     - 81.9
   * - trim monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - vref at codes 0, 16, 31, V
     -
     - 0.8674, 0.9040, 0.9317
     - 0.8625, 0.9009, 0.9294
     - 0.8655, 0.9014, 0.9286
     - 0.8661, 0.9019, 0.9290
   * - step, smallest to largest, mV
     -
     - 1.64 to 2.54
     - 1.69 to 2.67
     - 1.59 to 2.50
     - 1.52 to 2.50

The trim bench runs at the corner's own temperature, so its slow and fast figures are at -40 and
85 C. The drift bench steps -40, 27 and 85 C itself at the corner's process and supply.

Before the filter the curvature at tt was -0.76 uV/K² at vref, with the flattest point at 21 C,
and vref was 2.9 mV below its 27 C value at both -40 and 85 C (26 ppm/K over the range). Behind
the filter it is 3.1 mV below at -40 C and 2.7 mV below at 85 C.

Budget after the trim
---------------------

The reference's share of the static error budget is its drift plus half a trim step, which must
stay within 4.5 mV at vref. At tt that is 3.16 mV and 1.27 mV, 4.43 mV in all, and at slow and
fast 4.65 and 4.48 mV, so slow passes its share by 0.15 mV. Before the noise filter the drift was
0.33% and the sums 4.19 to 4.33 mV. The drift bench reads vref after each temperature's own start,
so we take the rise to be the offset that the filter's bypass leaves (587 uV at slow on the
regulator), which has not been checked. Mismatch tilts the drift as well. Over 100 samples of the
reference before the filter the drift ran from 0.30% to 0.46% (mean 0.37%), and with the largest
half step 54 of them exceeded 0.5%. The amplifier load's share of the offset grows with
temperature and accounts for much of the tilt. The trimmed mismatch row of the regulator holds the
whole output error, and every sample is in the band.

Runs outside the rows
---------------------

- Mismatch, before the filter: ``signoff sim signoff/kisal_onchip.toml ref_drift --corner tt
  --schematic --samples 100 -j 3`` for the spread above, and the ref_trim bench with 30 samples, where every sample is
  monotonic with steps of 1.62 to 2.63 mV.
- Start-up: the first cut was run as a scratch transient at seven corners, and vref peaked at
  0.99 V after the en edge at ff, 1.98 V, -40 C. With the regulator on the reference, the
  on-chip rows now judge the rail's peak and vref's overshoot at start-up, after en and after a
  200 ns en low pulse (see the project overview, On-chip mode).
- Loop: a scratch run with pgate opened gave 57 to 70 degrees of phase margin at 100 to 160 kHz
  at five corners.

The reference is not drawn, and its figures have no extraction. Before the filter its rejection
at 100 kHz fell to 54 dB, between the loop's crossover and the pole of the hold. Behind the filter
vref rejects more than 100 dB at 10 and 100 kHz, and the rail's own rejection is set by the hold
against the pass gate's coupling (the project overview, On-chip mode).
