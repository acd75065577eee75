<!-- Written by thurl crossings (tclsh bin/thurl crossings, thurl/crossings.tcl) from `thurl crossings latch_10mv latch_30mv` at commit e13838cb82d3. -->
# Crossings

The delay and resolution benches of each block are run on its extracted netlist at every corner of its sign-off configuration and at the crossings that the specification's ranges allow, which signoff/crossings/NAME.toml adds. A case is a process corner of the transistors with a supply, a temperature and the kit's R and C models. The margin is the delay row's 2.5 ns minus tdec. The band is the input window that is still unresolved when CLK falls, and tau is the regeneration time constant, both from the resolution bench.

A corner switches only the kit's R and C models, so the wiring capacitors of the extracted netlist stay at their typical value at every signed-off corner. The wiring cases therefore scale every extracted capacitor by 1.1 and by 0.9 at the slowest and at the fastest transistor case. In sign-off the row delay_wiring stands in for them: it runs the delay bench with the wiring at 1.1 at ss and slow_cold, and tdec_wiring must stay within 2.5 ns.

## latch_10mv

| case | process | vdd (V) | temp (C) | res/cap | wiring | tdec (ns) | margin (ns) | status | band (uV) | tau (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 1 | 1.076 | +1.424 | met | 0.002 | 106.6 |
| ss | ss | 1.6 | 100 | high | 1 | 1.418 | +1.082 | met | 0.002 | 173.5 |
| ff | ff | 1.95 | -40 | low | 1 | 0.886 | +1.614 | met | 0.002 | 73.3 |
| slow_cold | ss | 1.6 | -40 | high | 1 | 1.617 | +0.883 | met | 13.42 | 484.6 |
| fast_hot | ff | 1.6 | 100 | low | 1 | 0.940 | +1.560 | met | 0.002 | 105.7 |
| slow_hot_high | ss | 1.95 | 100 | high | 1 | 1.230 | +1.270 | met | 0.002 | 112.5 |
| ss_rc_low | ss | 1.6 | 100 | low | 1 | 1.418 | +1.082 | met | 0.002 | 173.5 |
| ff_rc_high | ff | 1.95 | -40 | high | 1 | 0.886 | +1.614 | met | 0.002 | 73.3 |
| slow_cold | ss | 1.6 | -40 | high | 1.1 | 1.699 | +0.801 | met | 23 | 581.2 |
| slow_cold | ss | 1.6 | -40 | high | 0.9 | 1.536 | +0.964 | met | 7.269 | 445.6 |
| ff | ff | 1.95 | -40 | low | 1.1 | 0.931 | +1.569 | met | 0.002 | 77.8 |
| ff | ff | 1.95 | -40 | low | 0.9 | 0.842 | +1.658 | met | 0.002 | 68.9 |

The slowest transistor case is slow_cold and the fastest is ff. The widest unresolved band is 23 uV, at slow_cold with the wiring at 1.1. ss_rc_low and ss, and ff_rc_high and ff, give the same tdec, so the kit's R and C models reach no device that sets the delay. The delay is within 2.5 ns in every case.

## latch_30mv

| case | process | vdd (V) | temp (C) | res/cap | wiring | tdec (ns) | margin (ns) | status | band (uV) | tau (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 1 | 1.138 | +1.362 | met | 0.002 | 112.3 |
| ss | ss | 1.6 | 100 | high | 1 | 1.562 | +0.938 | met | 0.002 | 183.2 |
| ff | ff | 1.95 | -40 | low | 1 | 0.866 | +1.634 | met | 0.002 | 76.7 |
| slow_cold | ss | 1.6 | -40 | high | 1 | 1.972 | +0.528 | met | 42.44 | 528.6 |
| fast_hot | ff | 1.6 | 100 | low | 1 | 0.937 | +1.563 | met | 0.002 | 108.0 |
| slow_hot_high | ss | 1.95 | 100 | high | 1 | 1.389 | +1.111 | met | 0.002 | 125.4 |
| ss_rc_low | ss | 1.6 | 100 | low | 1 | 1.562 | +0.938 | met | 0.002 | 183.2 |
| ff_rc_high | ff | 1.95 | -40 | high | 1 | 0.866 | +1.634 | met | 0.002 | 76.7 |
| slow_cold | ss | 1.6 | -40 | high | 1.1 | 2.077 | +0.423 | met | 70.74 | 607.7 |
| slow_cold | ss | 1.6 | -40 | high | 0.9 | 1.867 | +0.633 | met | 23.21 | 521.1 |
| ff | ff | 1.95 | -40 | low | 1.1 | 0.911 | +1.589 | met | 0.002 | 81.4 |
| ff | ff | 1.95 | -40 | low | 0.9 | 0.821 | +1.679 | met | 0.002 | 72.1 |

The slowest transistor case is slow_cold and the fastest is ff. The widest unresolved band is 70.74 uV, at slow_cold with the wiring at 1.1. ss_rc_low and ss, and ff_rc_high and ff, give the same tdec, so the kit's R and C models reach no device that sets the delay. The delay is within 2.5 ns in every case.

