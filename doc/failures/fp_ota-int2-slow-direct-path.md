# fp_ota: INT2 too slow for the direct path

Each comparator samples INT2 about 3 ns after the window of the previous path opens, and by then Rz in series with C2 must show the bit that was fed back. The int2step bench (INT2 with its bias, INT1 driving R2, one Rdac2 pair steered on, the off gates of the other three slices, four comparators, fp_core's bus wires) injects a 100 ps current step of the corner's Rdac2 size into the virtual grounds. It compares the output difference with Rz x dI plus the C2 ramp, using Rz and C2 measured on replicas in the same deck. With the first fp_ota the output reached 8 to 18% of that at 3 ns and 52 to 62% at 10 ns.

The 200 um x 1 um lvt pair put about as much capacitance on each virtual ground as C2, and its 35 uA a side gave about 0.5 mS. Rz and the virtual-ground capacitance form a pole in the feedback path, so the loop crossed over near 40 MHz. A faster OTA alone does not cure this. With the feedback pole in the loop, a gm high enough for the static error leaves 20 to 35 deg of margin. We checked this with schematic runs of the int2step and stability benches in which fp_ota was replaced by an ideal transconductor with input and output capacitance.

We changed two things:
- fp_int2 has a MIM cap Cz (6.5 x 6.5 um, 85 fF) across each Rz. Its zero cancels most of the feedback pole. R2, Rz and C2 are unchanged. The Rz term now rises with Rz x Cz (0.8 ns at tt, 1.0 ns at ss_hot), which costs a few percent of the share at 3 ns.
- fp_ota has a 200 um x 0.35 um pair on a 600 uA tail (3.5 mS a side at tt), 150 uA output branches, short cascodes, sinks at 2.5 uA/um for the output swing, a 1 MOhm CMFB sense pair with 4 x 4 um caps, and wide-swing references for the sinks and top sources. The top sources are standard Vt and are pulled off with EN, so the output branch is held off in power-down.

INT2's OTA now draws 1.32 mA at tt (0.20 mA before) and 2.06 mA at ff_hot, from operating points of the startup bench with EN held high (schematic).

## Results

Schematic `signoff sim` runs of int2step, stability and startup at each corner, before and after the change. The stability figures are from the stability bench with all four slices and the core's bus wires on both virtual grounds.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| share at 3 ns, before (%) | 13.6 | 7.6 | 13.2 | 18.0 |
| share at 3 ns, after (%) | 92.7 | 87.8 | 92.9 | 92.2 (reads 0) |
| share at 10 ns, before (%) | 58.9 | 52.3 | 54.6 | 62.2 |
| share at 10 ns, after (%) | 94.6 | 94.0 | 94.5 | 92.2 (reads 0) |
| INT2 crossover, before (MHz) | 39.6 | 31.4 | 41.1 | 44.9 |
| INT2 crossover, after (MHz) | 298 | 239 | 345 | 286 |
| pm2, before (deg) | 68.5 | 68.0 | 74.6 | 68.5 |
| pm2, after (deg) | 64.7 | 65.7 | 60.3 | 63.5 |
| cm_pm2, before (deg) | 66.0 | 71.2 | 71.4 | 72.6 |
| cm_pm2, after (deg) | 68.1 | 65.9 | 67.3 | 76.6 |
| OTA DC gain, before (dB) | 54.2 | 52.6 | 51.3 | 51.6 |
| OTA DC gain, after (dB) | 51.9 | 50.3 | 53.5 | 44.4 |
| output common mode, after (V) | 0.578 | 0.561 | 0.583 | 0.547 |
| bias start-up, after (ns) | 110 | 166 | 176 | 84 |

At ff_hot the bench prints a share of 0 because the output common mode is more than 50 mV below VCM, which the bench treats as a failed measurement. The share itself is 92.2% there.

With the outputs held 0.25 V a side off the common mode in the stability bench (schematic operating point and AC run), the DC gain is 32.5 dB at ss_hot and 50.2 dB at ss_cold (39.3 dB and 49.9 dB before).

## Open

- The share at ss_hot is 87.8%, below the 90% row. Cz is a compromise between ss_cold, where the loop crosses highest and needs it for 60 deg, and ss_hot, where Rz x Cz is longest.
- The CMFB sense pair runs out of headroom at ff_hot, and the output common mode sits 20 to 55 mV below VCM over the corners. This also sets the DC gain at ff_hot (44.4 dB) and the swing at ss_hot.
- A faster folding node (the pair drains, the sinks and the cascode sources, about 0.3 pF a side) is the lever for all three, for example gain-boosted cascodes with shorter sinks.

## Second attempt

The low output common mode was not a headroom limit of the sense pair. The sinks go straight to VSS, while their reference diode (MBN1) and the CMFB diode (MCD) reach VSS through power-down switches. MBS1 carried three reference branches, about 110 uA at ff_hot, and dropped 7.5 mV across it, so each sink ran about 50 uA above its copy. The CMFB pair had to take that current back, which needed about 50 mV of error at its inputs. We changed fp_ota and the cap across Rz as follows:
- MBS1 carries the sink reference alone and is 60 um wide. The cascode and top-source references have their own switch (MBS3), and MCS1 is 60 um wide. Both drops are under 1 mV at ff_hot.
- Multi-finger devices get shared source and drain diffusions in ad, as, pd and ps, where the first netlist gave every finger its own. The NMOS cascodes put the smaller diffusion on the folding node.
- The L = 0.5 um NMOS mirrors (sinks, their reference, the CMFB diodes) use 3 um fingers in place of 4 um, at the same finger count, which takes a quarter of the sink capacitance off the folding node.
- The CMFB sense caps are 3 x 3 um (20 fF).
- Cz is 6.1 x 6.1 um (78 fF at tt), so Rz x Cz is 0.7 ns at tt and 1.0 ns at ss_hot.

The input pair, tail, output branches and R2, Rz and C2 are unchanged. INT2's OTA draws 1.30 mA at tt and 2.02 mA at ff_hot (sum of the supply-side device currents at the operating point of the stability bench, schematic).

Schematic `signoff sim` runs of int2step, stability and startup at each corner:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| share at 3 ns (%) | 93.8 | 90.5 | 93.0 | 93.3 |
| share at 10 ns (%) | 94.8 | 94.4 | 94.7 | 93.4 |
| INT2 crossover (MHz) | 316 | 255 | 368 | 308 |
| pm2 (deg) | 65.3 | 66.7 | 61.4 | 63.0 |
| cm_pm2 (deg) | 76.6 | 76.1 | 73.3 | 80.0 |
| pm1 (deg) | 79.4 | 78.8 | 78.2 | 79.0 |
| OTA DC gain (dB) | 52.2 | 50.7 | 53.2 | 46.7 |
| output common mode (V) | 0.600 | 0.590 | 0.598 | 0.595 |
| bias start-up (ns) | 111 | 164 | 176 | 83 |

Every check of the int2step bench passes at every corner, so ff_hot now reads its share.

The phase of INT2's loop at ss_cold lies on a plateau near -120 deg from 250 to 600 MHz, set by the pole that Rz makes with the virtual-ground capacitance and by the zero of Cz. Moving the crossover within that band changes pm2 little, and every variant we tried fell close to one line of about 1 deg of pm2 at ss_cold for each 1% of share at ss_hot. The sweep below is from schematic `signoff sim` runs of int2step at ss_hot and stability at ss_cold, with the sense caps at 4 x 4 um.

| Variant | Cz (um) | share at ss_hot (%) | pm2 at ss_cold (deg) |
|---|---|---|---|
| switches and diffusions only, 4 um sink fingers | 6.5 | 88.1 | 62.6 |
| same | 6.1 | 90.6 | 60.1 |
| same | 5.7 | 93.1 | 57.3 |
| 3 um sink fingers | 6.3 | 89.1 | 62.5 |
| same | 6.2 | 89.7 | 61.9 |
| same | 6.1 | 90.4 | 61.2 |
| same | 6.0 | 91.0 | 60.5 |
| 3 um sink fingers, 100 um pair | 5.7 | 91.0 | 60.9 |
| 3 um sink fingers, 80 um NMOS cascodes | 6.1 | 90.5 | 60.3 |

The 100 um pair cost 1 to 1.5 dB of DC gain at every corner. NMOS cascodes of L = 0.5 um (with the 100 um pair) raised the gain at ff_hot by 0.1 dB and cost 2 deg of pm2 there.

### Open

- The share at ss_hot (90.5%) and pm2 at ss_cold (61.4 deg) meet their rows but not the 92% and 62 deg we aimed for. On the line above, 92% at ss_hot would leave about 59 deg at ss_cold.
- The DC gain at ff_hot is 46.7 dB, below the 50 dB budget, and at ss_cold it is 0.3 dB below the first attempt. The NMOS side of the output sets it, because the pair (L = 0.35 um) and the sinks load each folding node with about 0.6 mS at ff_hot against a cascode gm/gds of about 27. A gain-boosted NMOS cascode is the next step for it.
