# KISAL

KISAL is a capacitor-less LDO regulator for a SKY130 radio SoC. It holds the synthesizer and LNA
rail at 1.35 V within 3% from a 1.62 to 1.98 V input, at loads from 50 uA to 5 mA and from -40 to
85 C, with a 200 pF MIM capacitor as the rail's only capacitance. Its defining claim is a
guaranteed worst-case droop. A search finds the worst admissible load pattern (2 to 4 mA, at most
0.2 mA/ns, over 2 us), and the transistor circuit is then held to it at every corner.

```
 vin ─┬─────────────┬──────────────────────────┬──────────────
      │             │                          │ source
 ┌────┴─────┐  ┌────┴────────┐   gate    ┌─────┴─────┐
 │ bias     │  │ error amp   ├─────┬─────┤ pass      │  pfet_01v8_lvt 1000/0.5
 │ beta     ├──┤ NMOS pair,  │     │     └─────┬─────┘
 │ mult.    │nb│ PMOS mirror │   ┌─┴──┐        │ drain
 │ +startup │  └──┬───────┬──┘   │ Rz │        ├──────── vout ── 200 pF MIM (bench)
 └────┬─────┘  vref       fb     │ Cc │        │
      │   (0.9 V, 1 kohm)  │     └─┬──┘   ┌────┴─────┐
      │                    │       └──────┤ divider  │  res_high_po, 1:2
      │                    └──────────────┤ fb tap   │
 vss ─┴───────────────────────────────────┴──────────┴──────────
```

The error amplifier, the Miller capacitor with its nulling resistor and the bias form the core
(`kisal_core`). The pass device (`kisal_pass`) and the divider (`kisal_divider`) stay schematic.

| port | direction | function |
|---|---|---|
| vin | supply | 1.62 to 1.98 V input |
| vss | supply | ground |
| vref | input | 0.9 V reference, fed through 1 kohm |
| vout | output | 1.35 V rail |

## Results

Every figure below is from the schematic with estimated wire loads (the core is not drawn yet),
from one run of `make signoff` (`signoff run signoff/kisal.toml`) on 2026-12-24. The corners are
tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high passives) and fast (ff, 1.98 V, 85 C, low
passives).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| output error, 50 uA to 5 mA | at most 3% | 0.24% | 0.16% | 1.16% |
| droop under the searched pattern | at most 200 mV (stretch 150) | 84.7 mV | 70.0 mV | 97.2 mV |
| searched droop less plain step droop | at least 0 mV | 0 | 0 | 0 |
| phase margin at 50 uA | at least 45 degrees | (46.1) | 52.6 | 54.7 |
| phase margin at 5 mA | at least 45 degrees | (69.2) | 75.0 | 68.4 |
| PSRR at 10 kHz, 5 mA | at least 40 dB | 47.0 dB | 43.2 dB | 49.4 dB |
| PSRR at 10 kHz, 5 mA, slow taken to 85 C (project row) | at least 40 dB | | 40.3 dB | |
| mismatch yield, 100 samples, 5 mA | at least 0.97 | | 1.00 | |
| quiescent current, no load | at most 120 uA | 113.6 uA | | |
| start-up from a 10 us ramp, 50 uA and 5 mA | at most 30 us | 9.7 us | 9.7 us | 9.7 us |
| start-up from a forced-off bias (project row) | at most 30 us | | 1.5 us | 0.5 us |
| model droop against transistors | within 15% | not built | not built | not built |

The phase margins at tt, in parentheses, are from `make sim BENCH=loop CORNER=tt AT=iload=50u`
(and `5m`) and are not a row. The unity-gain frequency at 50 uA is 2.20 MHz at slow and
2.50 MHz at fast. The searched pattern is one slew-limited step at every corner, as expected for
an overdamped loop at 2 to 4 mA, so the excess over the aligned plain step is exactly zero. The
linear seed model, fitted to each corner's small-step response, reads about 11% above the
transistors.

Outside CI, `make records` moved the searched pattern 0, 5 and 10 ns earlier on transistors (the
droop moves by 0.01 mV at most) and ran 100 ns and 1 ms supply ramps. Every ramp starts the
regulator, but a 100 ns ramp at fast with 50 uA overshoots to 1.60 V for about 0.4 us.

What is not built yet, and every unmet row, is listed in `signoff/pending`. Design failures met
on the way are in `doc/failures.rst`, and the review of the plan in `doc/design_review.rst`.

## Use

Two commands do all the set-up on a fresh machine (a Python virtual environment in `build/venv`
with the packages of `requirements.txt`):

| command | what it does |
|---|---|
| `make` | the main job: `signoff run` on every configuration in `signoff/`, with the table of rows |
| `make test` | the unit tests, then the same sign-off; CI runs this through `.ci/run` |
| `make sim BENCH=loop CORNER=slow AT=iload=50u` | one bench at one corner while designing |
| `make records` | runs outside CI (droop pattern moved earlier, 100 ns and 1 ms supply ramps) into `doc/records/` |

The project needs ngspice, the sky130A PDK under `$PDK_ROOT` and the `signoff` command, which
judges every row of the specification and runs the planted faults. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit for each block, and the core and top levels |
| `benches/` | ngspice decks for each row |
| `kisal/` | the worst-case search, the droop command bench and the measurements, in Python |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, failure notes and the records of runs outside CI |
