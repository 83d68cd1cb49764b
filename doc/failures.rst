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
