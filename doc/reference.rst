KISAL on-chip reference
=======================

``kisal_ref`` makes the regulator's 0.9 V reference on chip from a first-order bandgap on the
kit's vertical PNP, trimmed by a 5-bit code. It draws 7.7 uA at tt, rejects supply ripple at
10 kHz by at least 63.9 dB at the corners below, and drifts by at most 0.35% of 0.9 V from -40 to
85 C. This note judges it alone. The regulator on this reference (``kisal_ldo_ref``), the trim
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
holds vref, and a 3 pF MIM from pgate to vin keeps the mirror's gates on the supply.

With en low, pgate is pulled to vin and nbias to vss, so no branch conducts, and vref is pulled
to vss. With en high, a weak pull-up holds kick high until the unit copy xmss conducts, and
kick turns on a 0.42 / 10 device from pgate to vss.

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
     - active high, 1.8 V CMOS in the vin domain
   * - trim4 to trim0
     - input
     - trim code, trim4 the MSB, CMOS levels in the vin domain; vref rises with the code
   * - vref
     - output
     - about 0.9 V, held by 10 pF to vss, about 200 kohm behind it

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
   * - pgate to vin, vref to vss
     - MIM 40 x 40, 71 x 71 um
     - phase margin 57 to 70 degrees, fb's pull on vref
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

All figures are on the schematic, from ``signoff run signoff/kisal_onchip.toml -j 3`` (SIGNOFF
PASS), and from ``signoff sim signoff/kisal_onchip.toml BENCH --schematic --corner CORNER`` for
the figures that have no row at that corner.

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
     - 0.325
     - 0.332
     - 0.328
     - 0.349 (no row)
   * - vref at -40, 27, 85 C, V
     -
     - 0.9012, 0.9041, 0.9012
     - 0.9015, 0.9044, 0.9014
     - 0.9011, 0.9041, 0.9013
     - 0.9026, 0.9053, 0.9022
   * - rejection at 10 kHz, dB
     - 56
     - 84.7
     - 70.5
     - 87.7
     - 63.9
   * - rejection at 100 kHz, dB
     -
     - 55.7
     - 58.3
     - 54.0
     - 56.6
   * - supply current, uA
     - 12 (tt)
     - 7.72
     - 5.43
     - 10.36
     - 7.72
   * - supply current with en low, nA
     -
     - 0.10
     - 0.03
     - 11.5
     - 35.7
   * - trim monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - vref at codes 0, 16, 31, V
     -
     - 0.8674, 0.9041, 0.9318
     - 0.8629, 0.9015, 0.9302
     - 0.8653, 0.9013, 0.9285
     - 0.8662, 0.9021, 0.9293
   * - step, smallest to largest, mV
     -
     - 1.64 to 2.53
     - 1.71 to 2.68
     - 1.61 to 2.50
     - 1.60 to 2.50

The trim bench runs at the corner's own temperature, so its slow and fast figures are at -40 and
85 C. The drift bench steps -40, 27 and 85 C itself at the corner's process and supply.

The curvature at tt is -0.76 uV/K² at vref, with the flattest point at 21 C. vref is 2.9 mV
below its 27 C value at both -40 and 85 C, which is 26 ppm/K over the range.

Budget after the trim
---------------------

The reference's share of the static error budget is its drift plus half a trim step, which must
stay within 4.5 mV at vref. At tt that is 2.92 mV and 1.27 mV, 4.19 mV in all, and at slow and
fast 4.33 and 4.20 mV. Mismatch tilts the drift, so the budget does not hold for every sample.
Over the 100 samples the drift ran from 0.30% to 0.46% (mean 0.37%), and with the largest half
step 54 of them exceed 0.5%. The amplifier load's share of the offset grows with temperature and
accounts for much of the tilt. The trim search on the regulator will show how much of this is
left at the output.

Runs outside the rows
---------------------

- Mismatch: ``signoff sim signoff/kisal_onchip.toml ref_drift --corner tt --schematic --samples
  100 -j 3`` for the spread above, and the ref_trim bench with 30 samples, where every sample is
  monotonic with steps of 1.62 to 2.63 mV.
- Start-up: a scratch transient on the kit's models outside signoff, at seven corners, with
  100 ns and 1 ms supply ramps (en on vin) and with an en edge 40 us after a 10 us ramp. Every
  start settled, within 11 us of the en edge at ss, -40 C. vref peaks at 0.99 V, after the en
  edge at ff, 1.98 V, -40 C. The regulator's start-up rows will see this peak.
- Loop: a scratch run with pgate opened gave 57 to 70 degrees of phase margin at 100 to 160 kHz
  at five corners.

The reference is not drawn, and its figures have no extraction. Its rejection at 100 kHz falls to
54 dB, between the loop's crossover and the pole of the hold capacitor.
