# KISAL

KISAL is a capacitor-less LDO regulator for a SKY130 radio SoC. It holds the synthesizer and LNA
rail at 1.35 V within 3% from a 1.62 to 1.98 V input, at loads from 50 uA to 5 mA and from -40 to
85 C, with a 200 pF MIM capacitor as the rail's only capacitance. Its defining claim is a
guaranteed worst-case droop. A search finds the worst admissible load pattern (2 to 4 mA, at most
0.2 mA/ns, over 2 us), and the transistor circuit is then held to it at every corner.

```
 vin ─┬─────────────┬─────────────┬────────────┬─────────────────┐
      │             │   release ──┤ hold       │ source          │
 ┌────┴─────┐  ┌────┴────────┐    │ gate ┌─────┴─────┐     ┌─────┴─────┐
 │ bias     │  │ error amp   ├────┴┬─────┤ pass      ├ ─ ─ ┤ sense     │ 1/1000
 │ beta     ├──┤ NMOS pair,  │     │     └─────┬─────┘     └─────┬─────┘
 │ mult.    │nb│ self-casc., │◄────┼───────────┼─────────────────┘ isense
 │ +startup ├──┤ PMOS mirror,│   ┌─┴──┐        │ drain
 │ +limit   │  │ tail+boost  │   │ Rz │        ├──────── vout ── 200 pF MIM (bench)
 │ +enable  │  └──┬───────┬──┘   │ Cc │        ├── discharge while en is low
 └──┬───┬───┘   vref      fb     └─┬──┘   ┌────┴─────┐
   en   │   (0.9 V, 1 kohm) │       └──────┤ divider  │  res_high_po, 1:2, lead MIM on top leg
        │                   └──────────────┤ fb tap   │
 vss ───┴──────────────────────────────────┴──────────┴──────────
```

## Results

The core (bias, error amplifier, Cc and Rz, and the enable) and the divider are drawn and
extracted, and the pass device stays schematic. Every figure below is from that view, the
extracted core and divider with the schematic pass device, and from the runs of 2026-12-25 named
under the table. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high passives) and
fast (ff, 1.98 V, 85 C, low passives). The crossings are the 42 corners of
`signoff/kisal_crossings.toml`, every process (tt, ss, ff, sf, fs) at each supply, temperature
and passive extreme, and two at 1.8 V.

| row | limit | tt | slow | fast | worst crossing | run |
|---|---|---|---|---|---|---|
| output error, 50 uA to 5 mA | at most 3% (aim 1.5% at the crossings) | 0.13% | 0.08% | 0.49% | 1.20% (fs_198_hot_low) | A, B |
| droop under the searched pattern | at most 200 mV (stretch 150, aim 107.1) | 89.7 mV | 72.4 mV | 105.1 mV | 110.3 mV (fs_198_hot_low) | A, D |
| searched droop less plain step droop | at least 0 mV | 0.002 | 0 | 0 | -0.025 to 0.006 mV | A, D |
| phase margin at 50 uA | at least 45 degrees (aim 48) | (56.4) | 61.2 | 56.5 | 53.9 (tt_198_hot_low) | A, B |
| phase margin at 5 mA | at least 45 degrees (aim 48) | (61.2) | 66.0 | 62.5 | 56.1 (ff_198_cold_high) | A, B |
| PSRR at 10 kHz, 5 mA | at least 40 dB (aim 42) | 49.5 dB | 46.3 dB | 50.4 dB | 42.4 dB (fs_162_hot_high) | A, B |
| PSRR, slow taken to 85 C (project row) | at least 40 dB | | 44.4 dB | | | A |
| mismatch yield, 100 samples | at least 0.97 | | 1.00 (5 mA) | | 1.00 (fs_198_hot_low, 50 uA, and sf_162_cold_high, 5 mA) | A, B |
| quiescent current, no load | at most 120 uA at tt (aim 110) | 106.8 uA | | | (not a row there) | A |
| start-up from a 10 us ramp, en tied to vin, vref ramping from 0 to 0.9 V with the supply, 50 uA and 5 mA | at most 30 us | 9.7 us | 9.7 us | 9.7 us | 9.7 us | A, D |
| start-up from a forced-off bias (project row) | at most 30 us | | 2.7 us | 0.7 us | 2.7 us (sf_162_cold_high) | A, D |
| peak output, 100 ns supply ramp with en tied high, vref ramping from 0 to 0.9 V with the supply, 50 uA and 5 mA (project row) | at most 1.3905 V | 1.358 V | 1.353 V | 1.368 V | 1.374 V (fs_198_hot_low) | A, B |
| peak output, 10 us supply ramp with en tied high, vref ramping from 0 to 0.9 V with the supply (project row) | at most 1.3905 V | 1.360 V | 1.358 V | 1.365 V | 1.376 V (fs_198_hot_high) | A, B |
| peak output after en rises (project row) | at most 1.3905 V | 1.359 V | 1.353 V | 1.369 V | 1.375 V (fs_198_hot_low) | A, B |
| settling after en rises (project row) | at most 30 us | 1.4 us | 2.7 us | 0.7 us | 2.7 us (sf_162_cold_high) | A, D |
| discharge below 0.1 V after en falls, no load (project row) | at most 20 us | 0.99 us | 1.31 us | 0.83 us | 1.73 us (ss_162_hot_high) | A, B |
| supply current with en low, no load (project row) | at most 1 uA at tt | 0.031 uA | 0.003 uA | 8.3 uA | 26.2 uA (fs_198_hot_low), no limit there | A, G |
| amplifier gain into the pass gate, 5 mA (core alone) | at least 37.5 dB | 51.2 dB | 43.8 dB | 52.5 dB | 43.0 dB (sf_162_cold_high) | C, D |
| tail current with the drawn sa and sb, against the schematic (core alone) | within 10% (aim 5%) | +0.06% | -1.35% | +0.95% | | C |
| mirror load ratio with the drawn sa and sb (core alone) | within 1% | -0.30% | -0.37% | -0.27% | | C |
| divider ratio error (divider alone) | at most 691 ppm | 0 ppm | 0 ppm | 0 ppm | | E |
| model droop against transistors (model) | within 15% (aim 5%) | 7.9% | 6.8% | 7.4% | 9.3% (sf_198_cold_high) | A, D |

- A: `signoff run signoff/kisal.toml` (SIGNOFF PASS).
- B: `signoff run signoff/kisal_crossings.toml` (SIGNOFF PASS).
- C: `signoff run signoff/kisal_core.toml` (SIGNOFF PASS, with DRC in KLayout and Magic and LVS).
- D: `make crossings`, outside CI (`doc/records/crossings.txt`, and `doc/records/crossings_landed.txt`
  for the design before the load-adaptive bias).
- E: `signoff run signoff/kisal_divider.toml` (SIGNOFF PASS, with DRC in KLayout and Magic and LVS).
- G: `make records`, outside CI (`doc/records/shutdown.txt`), made on 2026-12-24 on the drawing of
  the core before its dummies and not made again.

Runs A, B, C and E, and the on-chip runs below, are from a run of `.ci/run` on a clean clone with
an empty HOME, which took 23.4 minutes on 8 cores. A second such run on the final code, after a
change to the Python runner of the command benches alone, was also green, in 23.1 minutes.

The datasheet, with its plots, the macromodel's block figures at each corner and the worst load
pattern at each corner, is `doc/datasheet.rst`.

The phase margins at tt, in parentheses, are from `make sim BENCH=loop CORNER=tt AT=iload=50u`
(and `5m`) and are not a row. The unity-gain frequency at 50 uA is 1.90 MHz at slow and 2.09 MHz
at fast. At the crossings with low passives the divider draws more, so the quiescent current reads
up to 128.8 uA there (fs_198_hot_low), where the specification sets no limit. The aims in
parentheses are project stretch rows, which gate nothing. Every aim is met except the droop's,
which is met at tt, slow and fast and missed at fs_198_hot_low by 3.2 mV against the 107.1 mV of
the design before the load-adaptive bias (`doc/failures.rst`, with its attempts).

The searched pattern is one slew-limited step at every corner and crossing, as expected for an
overdamped loop at 2 to 4 mA, so the excess over the aligned plain step is zero within the
simulator's noise, at most 25 uV (ss_198_cold_low, run D). The search runs on a bilinear macromodel whose parameters come
from block runs of the core, the pass device and the divider at the same corner, inside the droop
bench (`kisal/blocks.py`, `kisal/macromodel.py`). Its bilinear terms are the pass device's gm and
the amplifier's boost, whose gm and output conductance run with the load between core runs at the
sense currents of 2 and 4 mA. It reads 6.8 to 7.9% below the transistors at tt, slow and fast
(run A), short of our 5% aim, because the transistors' boost lags the load by about the droop's
own duration (`doc/failures.rst`, Macromodel below the transistors). The regulator itself has no
logic. The trim register of the on-chip reference has its own testbench and flow, described under
Trim register below.

### On-chip mode

Every figure below is from `signoff run signoff/kisal_onchip.toml` (SIGNOFF OPEN, with one row
pending), on the extracted core and divider with the schematic pass device and reference. The
crossings are those where the grid of the bench-reference mode is worst, and the cold fast ones
where the reference's start-up overshot most.

| row | limit | tt | slow | fast | worst crossing |
|---|---|---|---|---|---|
| output error after the trim, 50 uA to 5 mA | at most 3% | 0.19% | 0.84% | 0.55% | 1.06% (fs_198_hot_low) |
| trimmed mismatch samples in the band at fs_198_hot_low, 50 uA to 5 mA | at least 0.97 | | | | 1.00 (100 samples, worst 1.42%) |
| phase margin at 50 uA | at least 45 degrees | 56.7 | 61.5 | 56.9 | 54.3 (tt_198_hot_low) |
| phase margin at 5 mA | at least 45 degrees | 61.5 | 65.7 | 62.7 | 56.4 (ff_198_cold_high) |
| rail PSRR at 10 kHz, 5 mA | at least 40 dB | 48.2 dB | 46.0 dB | 48.8 dB | 41.2 dB (fs_162_hot_high) |
| rail noise from 10 Hz to 100 kHz, 5 mA | at most 50 uV rms at tt | 16.6 uV | 15.8 uV | 17.6 uV | |
| quiescent current with the reference, no load | at most 120 uA at tt | 114.6 uA | | | |
| start-up from a 10 us ramp, en tied to vin | at most 30 us | 18.1 us | 24.9 us | 16.6 us | |
| start-up from en with the supply up | at most 30 us | 8.7 us | 15.7 us | 6.3 us | |
| peak output, 100 ns and 10 us supply ramps, en tied to vin, 50 uA and 5 mA | at most 1.3905 V | 1.352 V | 1.346 V | 1.353 V | 1.347 V (ff_198_cold_low) |
| peak output after en rises | at most 1.3905 V | 1.352 V | 1.345 V | 1.353 V | 1.348 V (ff_198_cold_low) |
| peak output after en is low for 200 ns, 40 us after it rose | at most 1.3905 V | 1.352 V | 1.345 V | 1.353 V | 1.347 V (ff_198_cold_low) |
| vref above its settled value at start-up, after en and after the pulse 40 us after en rose | at most 0.5% | 0.019% | 0.019% | 0.020% | 0.12% (ff_198_cold_low, en) |
| end of the filter's start-up bypass after a 10 us ramp | at most 70 us | 41.7 us | 66.9 us | 28.9 us | 52.7 us (ff_198_cold_high) |
| vref against the tap once the bypass has ended | at most 300 uV | 45 uV | 587 uV, missed | 132 uV | 221 uV (fs_198_hot_low) |
| reference drift from -40 to 85 C, at the trimmed code | at most 0.5% of 0.9 V | 0.35% | 0.37% | 0.36% | |
| reference's own rejection at 10 kHz, at vref | at least 56 dB (aim 60) | 105.3 dB | 106.4 dB | 104.0 dB | 104.0 dB (ff_198_cold_low) |
| reference current | at most 12 uA at tt | 7.8 uA | | | |
| trim monotonic in the code | 1 | 1 | 1 | 1 | 1 at every corner of the configuration |

The peak, overshoot and bypass rows run at tt, slow, fast and the cold fast crossings
ff_198_cold_low and ff_198_cold_high (the bypass rows at every corner of the configuration), and
`make onchip-crossings` runs the peak and overshoot rows at all 42 crossings. Only the worst
crossing of the configuration's own corners is given here. The record of `make onchip-crossings`
(`doc/records/crossings_onchip.txt`) was made before the noise filter was merged. On the final
circuit the start-up bench was run again at the 42 crossings (100 ns and 10 us ramps, 50 uA and
5 mA) through the same target, which was stopped before its en benches for lack of time, so no
new record was written. It gave a peak of at most 1.3646 V (fs_198_hot_low) and a vref overshoot
of at most 0.44% (ss_198_cold_low), both within their rows' limits. At sf_162_cold_high, where no
on-chip row runs, the start from a 10 us ramp took 29.6 us against 30 us, the bypass ended at
71.2 us against the 70 us of our row, and vref was left 977 uV off the tap.

The mode's start-up rows run three sequences: the supply ramping from 0 V in 100 ns or 10 us with
`en` tied to vin, `en` rising with the supply up and the code already set, and `en` low for 200 ns
40 us after it rose. Outside them, three cases take the rail or vref out of its limits (failing, no
row):

- A change of the code after the start-up bypass has ended takes the rail out of the band. While
  the follower is stopped, its tail node (`ftail`) leaks toward ground. When the count restarts
  the follower, that node jumps up and couples through the well and source of the input device
  (xmfa) into the tap, and the follower drives vref to the kicked tap. The code is to be loaded
  while `en` is low, before `en` rises, as in the on-chip enable rows. The trim search steps the
  code every 10 us from power-up, while the follower still runs, so it never restarts it from rest.
- `en` low for 200 ns long after start-up takes vref past its settled value by more than the
  row's 0.5%, by the same cause. The rail's peak stays below the top of the band.
- With `en` tied to vin, a supply ramp of 1 ms leaves the rail below the band for a time of the
  order of seconds. The bypass ends before the supply is up, while the tap is still short of its
  value, and vref then follows the tap only through the pseudo-resistor, whose time constant is
  seconds. With a supply slower than the rows' 10 us, `en` must rise after the supply is up, as in
  the on-chip enable rows.

Every unmet row and everything of the specification not built yet is listed in `signoff/pending`.
It holds one row, `filter_offset`, missed at slow with 587 uV against 300 uV after five recorded
attempts. Design failures met on the way are in `doc/failures.rst`, and the review of the plan and
of the landed design in `doc/design_review.rst`.

## Design

### Blocks

The error amplifier, the Miller capacitor with its nulling resistor, the bias and the enable form
the core (`kisal_core`). The core and the divider (`kisal_divider`) are drawn, and the pass device
(`kisal_pass`) stays schematic. A 9.8 pF MIM across the divider's top leg adds phase near the light-load
unity-gain frequency, outside the local Miller loop of the pass device.

The amplifier's tail follows the load. A sense device of 1/1000 of the pass device's width shares
its gate and source, and its drain current (`isense`, inside `kisal_ldo`) passes a limiter into a
diode whose mirror adds four times that current to a base tail of 11 uA. At 50 uA the light-load
loop sees the base tail alone, which keeps its phase margin and the quiescent current low. At
5 mA the tail is 30 uA at sf_198_cold_high and 41 uA at fs_162_hot_high (operating points on the
schematic), which raises the loop gain at 10 kHz where PSRR is shortest. The limiter passes at most three bias units of sense current (about 7 uA at -40 C and 10 uA at
85 C), so a gate driven hard at start-up, in dropout or near triode at slow and 1.62 V cannot run
the tail away. While the gate sits at vin the sense current is zero, so the regulator starts on
the base tail alone, which the start-up rows hold at tt, slow and fast and `make crossings` at the
42 crossings. The pair carries self-cascoded upper halves on its own gates for DC gain.

`en` turns the regulator on and off. While it is low, the bias mirror's gate is pulled to vin,
nbias and the limiter's gate to vss and the start-up injector is opened, so no branch of the core
conducts. The pass gate is held at vin by a PMOS switch, and an NMOS of about 1 kohm discharges the
rail, because at fast and 85 C the lvt pass device leaks 8 to 26 uA even with its gate at vin and
the divider alone would leave the rail above 0.1 V. When `en` rises, or when the supply comes up
with `en` tied to it, the hold lets the gate go only once the bias is alive. The start-up node
`kick` is that flag: it is pulled up weakly and falls only when the NMOS copy of the bias unit,
whose gate is nbias, sinks more than the pull-up, which needs current in the NMOS half of the
beta multiplier. A 10 x 10 um MIM from vin couples `kick` up with a fast supply ramp, so it reads
dead until then. The amplifier then takes the gate down at the slew that its tail current sets on
Cc. When `en` rises with the supply up, the rail rises in 0.7 to 2.6 us without passing the top
of the band. With `en` tied to vin, a supply ramp of 1 to 10 us takes the rail above the top of
the band when vref is present before the supply, and a 1 us ramp at fast does so even with vref
ramping with the supply (failing, no row), whereas the start-up rows ramp vref with the supply.
On a ramp the bias comes alive part-way up, so the hold lets go early. The amplifier pulls the
gate down while the rail is below its target, and as the input goes on rising the gate climbs
back only at the slew that the base tail sets on Cc, so the rail follows the input past 1.35 V.

### Ports

| port | direction | function |
|---|---|---|
| vin | supply | 1.62 to 1.98 V input |
| vss | supply | ground |
| vref | input | 0.9 V reference, fed through 1 kohm |
| en | input | enable, 1.8 V CMOS in the vin domain, active high; tie to vin when unused, but some supply ramps then take the rail above the band (Blocks) |
| vout | output | 1.35 V rail |

### Enable

![enable timing](doc/plots/enable.png)

With `en` low no branch of the core conducts. The largest current in any branch that `en` opens
is 8.3 nA, in the bias mirror's copies at fs_198_hot_low (shutdown bench on the schematic, run G),
so the supply current with `en` low is the pass device's leakage into the discharged rail. It is
0.031 uA at tt, 0.003 uA at slow, 8.3 uA at fast and 26.2 uA at fs_198_hot_low (enable bench,
extracted core and divider, run G), and the discharge device holds the rail at 9 mV against it at
fast. The hold and the discharge need about 0.7 V of supply to act, so while the supply ramps
in 10 us with `en` low and vref ramping with it, the rail follows it to at most 0.35 V at tt and
0.51 V at fs_198_hot_high, and is back under 0.1 V once the supply passes about 1.2 V (`off_v` in
`doc/records/shutdown.txt`; Design failures, Rail lifted while the supply ramps with en low).
With vref held at 0.9 V the rail rises higher.

### Gain of the error amplifier

Over the load range the pass gate moves by at most 0.36 V (fast, from the regulation bench's
mirror Vsd at 50 uA and 5 mA), and the output moves by that swing divided by the amplifier's gain
A1 and the feedback factor β = 0.9/1.35. The static budget gives 10 mV to the finite-gain terms,
and we hold 8 mV of it for load regulation and 2 mV for line, systematic offset and drift. Rounding
the swing up to 0.40 V, A1 must be at least 0.40/(β × 8 mV) = 75, or 37.5 dB. The row holds it at
5 mA, where the pair's Vds is smallest. At light load with fast PMOS and 85 C the gate sits within
0.15 to 0.20 V of vin, the mirror leaves saturation and the gain falls below this figure, so the
finite-gain term exceeds its 8 mV share there (the output error at 50 uA is 6.6 mV at fast and
16.1 mV at fs_198_hot_low). The reserve of the budget takes it, and the regulation rows hold the
whole error at every corner and crossing. The self-cascoded pair raised the gain from 41.4, 39.4
and 42.5 dB to 51.2, 43.8 and 52.5 dB at tt, slow and fast, so the 37.5 dB that the budget asks
for is kept as the limit.

### Layout of the core

![drawn core](doc/kisal_core_layout.png)

The core is drawn by `layout/kisal_core.py` (176.3 by 107.1 um, 18,873 um2) and rendered by
`layout/render.py`. Rs is one straight 84 um strip with a dummy on each side, in a p-tap ring of
its own on vss. Every matched device has dummies on both sides, so that its diffusion ends lie as
far out as those of its partner. The NMOS devices share one p-tap ring with a tap bar between rows,
and from the bottom they are placed as follows:

- The bias row holds the start-up sense device between two dummies a side, then the bias unit and
  K in common centroid in one island (two dummies at each end and one between the unit and each
  half of K), the start-up injector, the limiter's replica (xmlu over xmll) between dummies, and
  at its right end the NMOS devices of the enable (the injector's switch, the shutdown pull-downs,
  the two inverters' NMOS and the discharge device).
- The tail row holds two dummies, then the tail (T), the boost mirror's output (B) and diode (D)
  and the limiter (C) in the order T T B B D D B B B B B B B B B B T T D C C C, then two dummies.
  The lone diode finger shares its drain with the limiter, and the centroids of the diode and
  boost fingers lie about 0.4 um apart.
- The two pair rows hold the pair in common centroid (ABBA over BAAB) with end dummies. The
  self-cascode fingers sit beside the pair fingers of their own side, four of each side in each
  row, and the upper row is the lower one with the sides swapped, so every device shares its
  centroid with its partner.

The PMOS devices share one n-well. The mirror load is D O O D D O O D between two dummies at each
end, so that both its sides see the same diffusion ends. The bias diode and its copy share their
vin strip between a dummy on each side, the limiter's copy sits between dummies as they do, and
the start-up pull-up ends the row. The lvt row sets the width of the device column at 78.5 um.
The regular-threshold PMOS devices of the enable (the gate hold, the inverters' PMOS and the
mirror gate's pull-up) sit right of the metal3 trunks in an n-well and n-tap ring of their own
with no lvtn, level with the lvt row and on its vin, gate and pbias buses. The 10 x 10 um MIM on
kick is beside them, above Rz.

Cc is one 67 x 67 um MIM whose bottom plate is on `out`, with Rz (3 um long) above it. Magic's
extraction adds 380 fF of metal capacitance between the plates of Cc in parallel with the device,
about 4% of Cc, which costs about 0.25 dB of PSRR at slow and 85 C against the schematic.

### What the extraction leaves out

Magic's extraction gives each finger its W, L and junction areas, but neither sa and sb (the
distances from a gate to the ends of its diffusion) nor wire resistance. The kit's nfet and pfet
models carry stress terms (saref = sbref = 3 um), so every simulation of the extracted core takes
them as absent. The stress bench (`signoff sim signoff/kisal_core.toml stress`) covers them for
the devices whose ratios set the bias and the offset. The layout script measures sa and sb of every
finger on its own drawing and writes them to `build/gds/kisal_core.stress.json`, tied to the GDS
by its hash. The bench then simulates the bias, the tail, the boost mirror, the limiter and the
mirror load three ways: with each finger's drawn sa and sb, with the fingers split but without sa
and sb (as extracted), and as the schematic stands. It reads the tail current and the mirror
load's ratio against the schematic's.

| figure (schematic with the drawn sa and sb, against the schematic) | limit | tt | slow | fast |
|---|---|---|---|---|
| tail current, first drawing | | +41.1% | +54.7% | +33.3% |
| tail current, present drawing | within 10% (aim 5%) | +0.06% | -1.35% | +0.95% |
| mirror load ratio, first drawing | | -1.72% | -2.11% | -1.52% |
| mirror load ratio, present drawing | within 1% | -0.30% | -0.37% | -0.27% |
| limiter ceiling, present drawing (first drawing +24.3% at tt) | not a row | +5.3% | +5.6% | +5.2% |

The present figures are from run C, the first drawing's from the same bench on the drawing before
the dummies (`doc/failures.rst`). On the first drawing the bias unit stood alone with both gate
edges 0.48 um from its diffusion ends, against a tail inside a 23-gate island, and the mirror
load's diode side sat on the outer fingers. The limiter's replica still reads 5% high, because it
has one dummy a side against the tail island's deep fingers, and no row holds it. Wire resistance
is not checked by any bench. Each ohm of shared `vout` or `vss` metal costs 5 mV at the load at
5 mA, so the drawn macro must take its `out` and `vss` taps at the load.

### Layout of the divider

![drawn divider](doc/kisal_divider_layout.png)

The divider is drawn by `layout/kisal_divider.py` (87.3 by 70.4 um, 6,143 um2). It uses the same
drawing functions as the core, from `layout/draw.py`. The five res_high_po strips (1.41 by 22 um)
stand in one row: dummy, xrbot1, xrtop, xrbot2, dummy. The top leg is in the middle, so it shares
its centroid with the two units of the bottom leg. A p-tap ring on vss surrounds the row, and both
heads of each dummy are strapped to it. Cff is one 70 x 70 um MIM beside the ring, its top plate
on fb and its bottom plate on out. Magic's extraction adds 415 fF between the plates in parallel
with the MIM (about 4% of Cff, as with Cc), 75 fF from out to vss and 13 fF from fb to vss. The
schematic's 10 fF estimate on fb has been removed.

### Ratio of the drawn divider

The specification's static-error budget gives 14 mV at the output (2.2 sigma) to the random
offset of the amplifier and the divider together. The drawn divider's own ratio error is
systematic, so it adds linearly to that offset, and we allot it a tenth of the budget: 1.4 mV at
the output. With Vout = Vref / r and r = 2/3, a ratio error dr moves the output by
dVout = 1.35 V × dr / (2/3) = 2.025 V × dr, so dr must be at most 1.4 mV / 2.025 V = 6.9e-4
(691 ppm). The row `divider_ratio_error` of `signoff/kisal_divider.toml` holds
|v(fb)/v(out) − 2/3| to that limit at tt, slow and fast, on the extracted divider. It is read by
`benches/divider_ratio.sp`, which ramps out to 1.35 V, holds it and reads the settled ratio.

The row reads 0 ppm at all three corners. The extraction gives capacitance only, so the three
units come out identical (l = 22 um each). The model's voltage coefficient depends only on the
voltage across a unit, which is 0.45 V on each. The row therefore guards the drawn sizes. A unit
drawn 1% long would pass LVS, whose sizes need only agree within 1%, but it moves the ratio by
about 1,050 ppm (a bottom unit) or 2,100 ppm (the top unit) at tt, and the row refuses that.
Wire resistance is not extracted. We estimate about 5 ohm of metal1 in the lower leg (the bar
joining the two bottom units, and the ring from xrbot2 to the vss label), which is about 100 ppm.
Mismatch between the units is random and belongs to the 14 mV, not to this row.

Outside CI, `make records` moves the searched pattern 0, 5 and 10 ns earlier on transistors and runs
100 ns and 1 ms supply ramps with vref ramping with the supply (`doc/records/`). Every ramp starts
the regulator, and the 100 ns ramp at fast with 50 uA, which peaked at 1.59 V before the enable's
gate hold, now peaks at 1.367 V. It prints the supply current with `en` low at every corner and
crossing, and the current of each branch that `en` opens (`doc/records/shutdown.txt`). It also steps
the load from 50 uA to 5 mA and back at 0.2 mA/ns, and the supply from 1.62 to 1.98 V and back in 1
us. The load step dips by 306 to 428 mV at tt, slow and fast and settles within 1% in under 0.35 us
(its falling edge in under 0.9 us). The design before the load-adaptive bias is recorded beside it
in `doc/records/load_steps_landed.txt` and `doc/records/supply_steps_landed.txt`, where the dip was
298 to 394 mV. The datasheet gives both, and why the light-load steps grew.

## The on-chip reference and its trim

`circuit/kisal_ldo_ref.sp` is the regulator on its own reference. `kisal_ref`, a first-order
bandgap on the kit's vertical PNP (1 : 8 from separate instances), drives a tap through a resistor
string with a 5-bit trim, and vref follows the tap through a low-pass filter with a corner far
below 10 Hz and a 31 pF hold. It draws 7.8 uA at tt. Its design note is `doc/reference.rst`. `kisal_ldo.sp` stays the top level with the bench reference.

| port of kisal_ldo_ref | direction | function |
|---|---|---|
| vin, vss | supply | 1.62 to 1.98 V input, ground |
| en | input | enable of the regulator and the reference, active high; tied to vin, the rows cover supply ramps of 100 ns and 10 us, a 1 ms ramp leaves the rail out of the band for seconds (failing), and with a slower supply `en` rises after the supply is up (On-chip mode) |
| trim4 to trim0 | input | trim code from the trim register, 1.8 V CMOS, trim4 the MSB; vref rises with the code; loaded while `en` is low, since a change after the start-up bypass takes the rail out of the band (On-chip mode) |
| vout | output | 1.35 V rail |

The trim is made once, at tt and 27 C with 1 mA, at the regulator's output, so that it also takes
out the amplifier's and the divider's offset. The trim search (`kisal/trim.py`, the command bench
`trim`) steps the code from 0 to 31 in one transient, 10 us a code, reads the output at the end of
each step and chooses the code nearest 1.35 V. It refuses a run whose error does not change sign
across the codes. It then judges the regulator at the run's own corner with that code, over the
load staircase from 50 uA to 5 mA. A mismatch sample is trimmed on its own mismatch: the corner's
header with tt transistors, typical passives, 1.8 V and 27 C put in keeps the sample's seed, and
the kit draws the same mismatch from it (checked once on the regulator: sample 3 gave 1.350938 V
at tt both ways). The other rows of the mode run at the code that the search chooses at tt
(14), which the row `trim_code` holds.

The reference's own noise at the tap is about 132 uV rms from 10 Hz to 100 kHz at tt, mostly Q1's
flicker, and the rail would carry it 1.5 times (198.5 uV rms before the filter). Behind the filter
the rail carries 16.6 uV rms at 5 mA at tt, as with the bench reference. The filter is bypassed at
start-up and after en rises. A change of the code restarts the bypass too, but one made after the
start-up bypass has ended takes the rail out of the band (On-chip mode). A follower first charges
the hold from the tap, and a switch then takes out the follower's offset before the filter closes,
between 29 and 67 us after the supply starts. At slow, vref is left 587 uV off the tap, against our
300 uV row, and the filter's own time constant of seconds removes it (`signoff/pending`). Above the
filter's corner only the hold keeps the pass gate's ripple, which the amplifier's self-cascode
couples in, off vref, so the rail's PSRR at fs_162_hot_high is 41.2 dB against 42.4 dB with the
bench reference.

The reference starts from a bounded current, the pull-up's surplus over the unit copy mirrored
twelve times into pgate. The first cut pulled pgate low through a gate driven from kick, and at ff,
1.98 V, -40 C the rail peaked at 1.448 V after a 100 ns supply ramp and 1.450 V after en rose.
Now the rail peaks at 1.3527 V at most, and vref passes its settled value by at most 0.12%, at
the corners of `signoff run signoff/kisal_onchip.toml`. `make
onchip-crossings` runs the same peak and overshoot rows at the 42 crossings
(`doc/records/crossings_onchip.txt`). The start-up is slower than with the bench reference,
because the rail waits for the reference's own start. The trim step is 0.23% of the output on average (1.6 to 2.5 mV at vref). With the filter the
drift reads 0.35 to 0.37% at tt, slow and fast, against 0.33% before. The drift bench reads vref
after each temperature's own start, so we take the rise to be the offset that the bypass leaves,
which has not been checked. Half a step and the drift then use 4.4, 4.7 and 4.5 mV at tt, slow
and fast, so slow passes the 4.5 mV that the static-error budget gives the reference by 0.2 mV.
Under mismatch the drift of the reference alone ran from 0.30 to 0.46% over 100 samples before
the filter (`doc/failures.rst`), so a sample on the largest step can pass that share, but the
trimmed mismatch row, which holds the whole output error, has every sample in the band.

![trimmed codes](doc/plots/trim.png)

![reference against temperature](doc/plots/reference.png)

## Trim register

The on-chip reference of `kisal_ldo_ref` takes a 5-bit trim code. The code is
held in `kisal_trim` (`rtl/kisal_trim.sv`), a 5-bit shift register fed from `sdi` on every rising
edge of `clk`, and a holding register behind it that drives `trim`. On a rising edge with `load`
high, the holding register takes the shift register's contents from before that edge, so `trim`
changes only on a load and never while a code is being shifted in. The shift register keeps
shifting on the load edge, and that bit does not reach `trim`.

| port | direction | function |
|---|---|---|
| clk | input | shift clock, 10 MHz (100 ns) in the flow |
| rst_n | input | reset, active low, asserted asynchronously and released in step with clk |
| sdi | input | serial data, sampled on the rising edge of clk |
| load | input | copies the shift register into the holding register on the rising edge of clk |
| trim[4:0] | output | trim code of the reference |

A code is sent MSB first: the first bit shifted in ends in `trim[4]` and the fifth in `trim[0]`.
Loading a code therefore takes six clock edges, five with `load` low and `sdi` carrying the bits,
and a sixth with `load` high. While `rst_n` is low both registers hold the mid code 5'b10000
(16), whatever `clk`, `sdi` and `load` do, so a load straight after reset also gives 16.

### Testbench

The testbench `rtl/kisal_trim_tb.sv` runs in Icarus Verilog on the RTL. It checks the reset code
before any clock edge and through three edges with `sdi` and `load` high, and again after a reset
asserted between clock edges. It then shifts in every code from 0 to 31, first MSB first and then
LSB first, checks after each of the five shifting edges that `trim` has kept the previous code, and
checks the code after the load edge (the code itself for MSB first, its bit reverse for LSB first),
so a register that shifts the other way fails. The bit on `sdi` at the load edge is the opposite of
the last data bit, so a register that loads after one more shift fails too. The bench prints
`checks = 391` and `failures = 0`. It exits non-zero with no figure if it fails to compile or
hangs past 2000 clock periods.

### Flow

The register is placed and routed by the OpenROAD flow scripts on sky130hd (`flow/kisal_trim/`),
at a 100 ns clock on a 50 x 50 um die. Inputs have 20 ns of the period as their maximum delay and
1 ns as their minimum, outputs 20 ns, inputs are driven by a buf_2 and each output carries 20 fF.
The flow repairs timing at two corners, the slow Liberty (ss, 1.60 V, 100 C) and the fast one (ff,
1.95 V, -40 C), with 0.1 ns of hold margin. After the flow, `flow/kisal_trim/slack.tcl` times the
routed design with its OpenRCX parasitics at each corner, the flow's KLayout deck checks the final
GDS, and `kisal/flowreport.py` prints the figures.

The figures below are from the routed layout with extracted parasitics, in the run `signoff run
signoff/kisal_trim.toml` of 2026-12-25 (SIGNOFF PASS, the planted fault caught).

| figure | value | row |
|---|---|---|
| worst setup or recovery slack, slow | 77.94 ns | at least 0 |
| worst setup or recovery slack, fast | 79.32 ns | at least 0 |
| worst hold or removal slack, slow | 0.494 ns | at least 0 |
| worst hold or removal slack, fast | 0.232 ns | at least 0 |
| violations left by the detailed router | 0 | at most 0 |
| markers of the KLayout deck on the GDS | 0 | at most 0 |
| standard-cell area, fill excluded | 454.2 um2 | at most 600 um2 |
| cells | 43 | none |

The 43 cells are the ten registers (eight dfrtp_1, and two dfstp_1 for the set bit 4), five mux2_2
for the load, eight port buffers, four cells of the clock tree and 16 taps. No hold buffer was
needed. The tightest hold path is the shift register's own (shift[1] to shift[2]) at fast, and the
tightest removal path is from `rst_n` at slow. Synthesis in Yosys gives no warning, and `make
trim-lint` turns any Yosys warning into an error.

Not run on this block: LVS, because the flow's `make lvs` fails as installed, the kit's own DRC
decks in KLayout and Magic that `signoff` runs on the drawn cells, and a simulation of the gate-level
netlist.

## Use

Two commands do all the set-up on a fresh machine (a Python virtual environment in `build/venv`
with the packages of `requirements.txt`):

| command | what it does |
|---|---|
| `make` | the main job: `signoff run` on every configuration in `signoff/`, with the table of rows |
| `make test` | the unit tests, then the same sign-off; CI runs this through `.ci/run` |
| `make sim BENCH=loop CORNER=slow AT=iload=50u` | one bench at one corner while designing |
| `make gds` | the core's and the divider's GDS from `layout/kisal_core.py` and `layout/kisal_divider.py` into `build/gds/`, with the core's table of drawn sa and sb for the stress bench (made by `make` and `make test` too) |
| `make layout-png` | the PNGs of the drawn core and divider under `doc/` |
| `make records` | runs outside CI (droop pattern moved earlier, 100 ns and 1 ms supply ramps, load and supply steps, the macromodel's record at tt, the shutdown currents) into `doc/records/` |
| `make step-records STEPS_TAG=_landed` | the load and supply steps alone, into records named with the tag |
| `make modelcheck` | the macromodel at tt from block runs against its record, failing with "model moved" past 5% (the second entry of the pass-width fault) |
| `make crossings` | every block's shortest bench at each crossing, outside CI, into `doc/records/crossings.txt`, after `make onchip-crossings` |
| `make onchip-crossings` | the on-chip peak and overshoot rows at every crossing, from a configuration generated under `build/crossings/` by `kisal/onchip_crossings.py`, into `doc/records/crossings_onchip.txt` (`CROSSING_JOBS` sets the simulators at once, 8 by default) |
| `make datasheet` | the noise benches of both modes, the load step and supply step benches and the reference against temperature at tt, slow and fast, then the plots under `doc/plots/` from those runs and the last `signoff run` of `signoff/kisal.toml` and `signoff/kisal_onchip.toml` |
| `make landed-steps` | the load and supply steps of the design before the load-adaptive bias, from a worktree of that commit, which `make datasheet` then draws dashed |
| `make trim-sim` | the trim register's testbench in Icarus Verilog, printing checks and failures |
| `make trim-lint` | Verilator's lint and a Yosys synthesis of the trim register, failing on any warning |
| `make trim-flow` | the trim register's OpenROAD flow into `build/flow/kisal_trim/`, then its figures |
| `make trim-flow-figures` | the figures of the last flow run, without running it again |

The project needs ngspice, the sky130A PDK under `$PDK_ROOT`, KLayout's Python module in
`$PYTHON_EXE` for the layout scripts, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow
scripts under `$FLOW_HOME` for the trim register, and the `signoff` command, which
judges every row of the specification and runs the planted faults. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit for each block, and the core and top levels |
| `benches/` | ngspice decks for each row |
| `kisal/` | the worst-case search, the macromodel and its block runs, the droop, trim and stress command benches, the measurements, the generator of the on-chip crossing configuration, the datasheet plots and the reader of the trim register's flow reports, in Python |
| `rtl/` | the trim register in SystemVerilog and its testbench |
| `flow/` | the trim register's OpenROAD configuration, constraints and slack script |
| `layout/` | the klayout.db scripts that draw the core and the divider, their shared drawing functions (`draw.py`) and the renderer |
| `signoff/` | the configurations (locked corners, crossings, drawn core, drawn divider, on-chip mode, trim register), the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, failure notes, the reference's design note, the records of runs outside CI and the datasheet plots |
