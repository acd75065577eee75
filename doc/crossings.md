<!-- Written by thurl crossings (tclsh bin/thurl crossings, thurl/crossings.tcl) from `thurl crossings --delay-only latch_10mv latch_30mv` at commit 90064dc71b07. -->
# Crossings

The delay and resolution benches of each block are run on its extracted netlist at every corner of its sign-off configuration and at the crossings that the specification's ranges allow, which signoff/crossings/NAME.toml adds. A case is a process corner of the transistors with a supply, a temperature and the kit's R and C models. The margin is the delay row's 2.5 ns minus tdec. The band is the input window that is still unresolved when CLK falls, and tau is the regeneration time constant, both from the resolution bench.

A corner switches only the kit's R and C models, so the wiring capacitors of the extracted netlist stay at their typical value at every signed-off corner. The wiring cases therefore scale every extracted capacitor by 1.1 and by 0.9 at the slowest and at the fastest transistor case. In sign-off the row delay_wiring stands in for them: it runs the delay bench with the wiring at 1.1 at ss and slow_cold, and tdec_wiring must stay within 2.5 ns.

The resolution bench is not built yet, so these tables were written with `thurl crossings --delay-only` and give no band or tau.

## latch_10mv

| case | process | vdd (V) | temp (C) | res/cap | wiring | tdec (ns) | margin (ns) | status | band (uV) | tau (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 1 | 1.645 | +0.855 | met | not run | not run |
| ss | ss | 1.6 | 100 | high | 1 | 2.186 | +0.314 | met | not run | not run |
| ff | ff | 1.95 | -40 | low | 1 | 1.304 | +1.196 | met | not run | not run |
| slow_cold | ss | 1.6 | -40 | high | 1 | 2.446 | +0.054 | met | not run | not run |
| fast_hot | ff | 1.6 | 100 | low | 1 | 1.426 | +1.074 | met | not run | not run |
| slow_hot_high | ss | 1.95 | 100 | high | 1 | 1.931 | +0.569 | met | not run | not run |
| ss_rc_low | ss | 1.6 | 100 | low | 1 | 2.186 | +0.314 | met | not run | not run |
| ff_rc_high | ff | 1.95 | -40 | high | 1 | 1.304 | +1.196 | met | not run | not run |
| slow_cold | ss | 1.6 | -40 | high | 1.1 | 2.571 | -0.071 | miss | not run | not run |
| slow_cold | ss | 1.6 | -40 | high | 0.9 | 2.320 | +0.180 | met | not run | not run |
| ff | ff | 1.95 | -40 | low | 1.1 | 1.372 | +1.128 | met | not run | not run |
| ff | ff | 1.95 | -40 | low | 0.9 | 1.236 | +1.264 | met | not run | not run |

The slowest transistor case is slow_cold and the fastest is ff. ss_rc_low and ss, and ff_rc_high and ff, give the same tdec, so the kit's R and C models reach no device that sets the delay. The delay exceeds 2.5 ns at slow_cold with the wiring at 1.1.

## latch_30mv

| case | process | vdd (V) | temp (C) | res/cap | wiring | tdec (ns) | margin (ns) | status | band (uV) | tau (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 1 | 1.387 | +1.113 | met | not run | not run |
| ss | ss | 1.6 | 100 | high | 1 | 2.011 | +0.489 | met | not run | not run |
| ff | ff | 1.95 | -40 | low | 1 | 1.017 | +1.483 | met | not run | not run |
| slow_cold | ss | 1.6 | -40 | high | 1 | 2.417 | +0.083 | met | not run | not run |
| fast_hot | ff | 1.6 | 100 | low | 1 | 1.142 | +1.358 | met | not run | not run |
| slow_hot_high | ss | 1.95 | 100 | high | 1 | 1.711 | +0.789 | met | not run | not run |
| ss_rc_low | ss | 1.6 | 100 | low | 1 | 2.011 | +0.489 | met | not run | not run |
| ff_rc_high | ff | 1.95 | -40 | high | 1 | 1.017 | +1.483 | met | not run | not run |
| slow_cold | ss | 1.6 | -40 | high | 1.1 | 2.551 | -0.051 | miss | not run | not run |
| slow_cold | ss | 1.6 | -40 | high | 0.9 | 2.282 | +0.218 | met | not run | not run |
| ff | ff | 1.95 | -40 | low | 1.1 | 1.071 | +1.429 | met | not run | not run |
| ff | ff | 1.95 | -40 | low | 0.9 | 0.963 | +1.537 | met | not run | not run |

The slowest transistor case is slow_cold and the fastest is ff. ss_rc_low and ss, and ff_rc_high and ff, give the same tdec, so the kit's R and C models reach no device that sets the delay. The delay exceeds 2.5 ns at slow_cold with the wiring at 1.1.

