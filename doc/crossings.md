<!-- Written by thurl crossings (tclsh bin/thurl crossings, thurl/crossings.tcl) from `thurl crossings latch_10mv latch_30mv` at commit 2db78608349b. -->
# Crossings

The delay and resolution benches of each block are run on its extracted netlist at every corner of its sign-off configuration and at the crossings that the specification's ranges allow, which signoff/crossings/NAME.toml adds. A case is a process corner of the transistors with a supply, a temperature and the kit's R and C models. The margin is the delay row's 2.5 ns minus tdec. The band is the input window that is still unresolved when CLK falls, and tau is the regeneration time constant, both from the resolution bench.

A corner switches only the kit's R and C models, so the wiring capacitors of the extracted netlist stay at their typical value at every signed-off corner. The wiring cases therefore scale every extracted capacitor by 1.1 and by 0.9 at the slowest and at the fastest transistor case. In sign-off the row delay_wiring stands in for them: it runs the delay bench with the wiring at 1.1 at ss and slow_cold, and tdec_wiring must stay within 2.5 ns.

## latch_10mv

| case | process | vdd (V) | temp (C) | res/cap | wiring | tdec (ns) | margin (ns) | status | band (uV) | tau (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 1 | 1.093 | +1.407 | met | 0.002 | 108.7 |
| ss | ss | 1.6 | 100 | high | 1 | 1.442 | +1.058 | met | 0.002 | 176.9 |
| ff | ff | 1.95 | -40 | low | 1 | 0.902 | +1.598 | met | 0.002 | 74.7 |
| slow_cold | ss | 1.6 | -40 | high | 1 | 1.647 | +0.853 | met | 17.26 | 533.1 |
| fast_hot | ff | 1.6 | 100 | low | 1 | 0.953 | +1.547 | met | 0.002 | 107.8 |
| slow_hot_high | ss | 1.95 | 100 | high | 1 | 1.251 | +1.249 | met | 0.002 | 114.4 |
| ss_rc_low | ss | 1.6 | 100 | low | 1 | 1.442 | +1.058 | met | 0.002 | 176.9 |
| ff_rc_high | ff | 1.95 | -40 | high | 1 | 0.902 | +1.598 | met | 0.002 | 74.7 |
| slow_cold | ss | 1.6 | -40 | high | 1.1 | 1.732 | +0.768 | met | 29.39 | 577.0 |
| slow_cold | ss | 1.6 | -40 | high | 0.9 | 1.562 | +0.938 | met | 9.397 | 483.4 |
| ff | ff | 1.95 | -40 | low | 1.1 | 0.948 | +1.552 | met | 0.002 | 79.2 |
| ff | ff | 1.95 | -40 | low | 0.9 | 0.856 | +1.644 | met | 0.002 | 70.1 |

The slowest transistor case is slow_cold and the fastest is ff. The widest unresolved band is 29.39 uV, at slow_cold with the wiring at 1.1. ss_rc_low and ss, and ff_rc_high and ff, give the same tdec, so the kit's R and C models reach no device that sets the delay. The delay is within 2.5 ns in every case.

## latch_30mv

| case | process | vdd (V) | temp (C) | res/cap | wiring | tdec (ns) | margin (ns) | status | band (uV) | tau (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 1 | 1.150 | +1.350 | met | 0.002 | 114.0 |
| ss | ss | 1.6 | 100 | high | 1 | 1.579 | +0.921 | met | 0.002 | 186.3 |
| ff | ff | 1.95 | -40 | low | 1 | 0.877 | +1.623 | met | 0.002 | 77.8 |
| slow_cold | ss | 1.6 | -40 | high | 1 | 1.989 | +0.511 | met | 50.99 | 567.6 |
| fast_hot | ff | 1.6 | 100 | low | 1 | 0.942 | +1.558 | met | 0.002 | 109.8 |
| slow_hot_high | ss | 1.95 | 100 | high | 1 | 1.407 | +1.093 | met | 0.002 | 126.7 |
| ss_rc_low | ss | 1.6 | 100 | low | 1 | 1.579 | +0.921 | met | 0.002 | 186.3 |
| ff_rc_high | ff | 1.95 | -40 | high | 1 | 0.877 | +1.623 | met | 0.002 | 77.8 |
| slow_cold | ss | 1.6 | -40 | high | 1.1 | 2.096 | +0.404 | met | 84.09 | 604.2 |
| slow_cold | ss | 1.6 | -40 | high | 0.9 | 1.881 | +0.619 | met | 28 | 522.1 |
| ff | ff | 1.95 | -40 | low | 1.1 | 0.923 | +1.577 | met | 0.002 | 82.6 |
| ff | ff | 1.95 | -40 | low | 0.9 | 0.831 | +1.669 | met | 0.002 | 73.1 |

The slowest transistor case is slow_cold and the fastest is ff. The widest unresolved band is 84.09 uV, at slow_cold with the wiring at 1.1. ss_rc_low and ss, and ff_rc_high and ff, give the same tdec, so the kit's R and C models reach no device that sets the delay. The delay is within 2.5 ns in every case.

