# Crossing corners

The locked corners pair slow transistors with low supply and fast ones with high supply. The specification's ranges also allow the crossings below, where a block can fail in a way that no locked corner shows. Each block's shortest bench was run once at each of them from `crossings/crossings.toml` (`signoff sim`, schematic, commit d5de195, the same runs that `make crossings` makes one after another). The stability rows come from a later run at commit 0e4e273, whose deck loads the integrators with the extracted core and fp_resonator.

| Corner | Process | Supply | Temperature | R and C | Why |
|---|---|---|---|---|---|
| ss_cold_high_rc | ss | 1.62 V | -40 C | high | the old cold corner, where the bias starts slowest and RC is highest with the slowest devices |
| ff_hot_low_supply | ff | 1.62 V | 105 C | low | fast, leaky devices with the least headroom |
| ff_cold_high_rc | ff | 1.62 V | -40 C | high | passives against transistors: the fastest OTAs with the slowest RC |

## Results

| Bench, figure | Limit | ss_cold_high_rc | ff_hot_low_supply | ff_cold_high_rc |
|---|---|---|---|---|
| stability, pm1 / pm2 (deg) | at least 60 | 81.7 / 65.3 | 79.6 / 60.7 | 81.8 / 66.9 |
| stability, cm_pm1 / cm_pm2 (deg) | at least 45 | 97.4 / 76.0 | 94.2 / 80.6 | 97.0 / 79.0 |
| startup, settle (ns) | at most 500 | 185 | 128 | 143 |
| int2step, share at 3 ns (%) | at least 90 | 92.2 | 93.9 | 92.2 |
| phases, overlap (ps) | at most 0 | 0 | 0 | 0 |
| phases, gap (% of a window) | at most 10 | 3.11 | 3.01 | 2.73 |
| phases, lead error (ps) | at most 200 | 10.2 | 93.6 | 107.2 |
| phases, power-up overlap (ps) | at most 0 | 0 | 0 | 0 |
| phases, width spread (ps) | | 0.25 | 0.53 | 0.22 |
| comparator, delay (ns) | at most 2.5 | 1.646 | 1.348 | 1.287 |
| comparator, decision and hold errors | 0 | 0 | 0 | 0 |
| testgate, worse gate (Ohm) | at most 100 | 62.3 | 57.1 | 40.6 |

Every block works at every crossing and meets the limits of its rows, so no case was added as a row. The narrowest margins are INT2's phase margin at ff_hot_low_supply (60.7 deg) and the clock lead at the fast crossings, where the delay chain of the comparator clocks runs faster than the window chain at 1.62 V (about 100 ps of the 200 ps).

The comparator bench here holds a schematic slice, and the drawn core runs at the crossings only in the stability bench. The whole circuit was not run there.
