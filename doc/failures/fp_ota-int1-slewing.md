# fp_ota: INT1 virtual ground lost in the modulator

A 600 ns whole-circuit transient at tt (the wake testbench cut short, +0.5 of full scale) showed the INT1 virtual-ground difference swinging from -39 to +126 mV between 300 and 600 ns. Windows in which the Rin and Rdac1 legs add (22.5 uA a side) averaged +90 mV, the others -22 mV. The wake bench counted 93 ones in 128 where 96 are expected, and the density bench 50 to 52 of 192 at -0.5 where 48 are expected.

INT1 passes the whole leg current through C1, so its OTA must deliver it continuously and the virtual-ground error is about 2I/gm. fp_ota was sized for INT2, where more pair current costs phase margin. Its 15 uA output branch (nominal, at 10 uA of bias) is below the 22.5 uA of the adding windows, so the output slewed in those windows, and the error no longer averaged to zero over a cycle.

INT1 now has its own cell, fp_ota1, with the topology of fp_ota. INT2 keeps fp_ota.

| Nominal current | fp_ota | fp_ota1 |
|---|---|---|
| Bias line from fp_bias | 10 uA | 20 uA (IB1) |
| Tail | 60 uA | 120 uA |
| Output branch | 15 uA | 45 uA |
| Sinks, fixed and controlled | 26 + 20 uA | 65 + 40 uA |
| CMFB tail | 40 uA | 80 uA |
| Sink and top-source bias branches | 10 uA each | 40 and 20 uA |

The currents at tt are 1.17 times nominal (IB1 = 23.3 uA, IB2 = 11.7 uA). The pair is 400 um wide at L = 1 um, where gm is 1.0 mS at tt. A wider pair adds gate load on VG for little more gm. The sinks run at half the fp_ota density, so they keep 64 mV above saturation at ss_cold (1.62 V, -40 C) while the folding node swings with the signal current. The two bias branches were raised because the wider sink and top-source gates made the OTA settle over 300 ns after EN.

With fp_ota1 the same transient, run to 900 ns, gives +50 mV in the adding windows (57 mV at most) and -11 mV in the others between 600 and 900 ns, with a mean of 5 mV. The VG common mode stays between 0.58 and 0.61 V. These errors follow 2I/gm. Holding 10 mV at 22.5 uA would take 4.5 mS a side, which the lvt pair reaches only near 0.3 mA a device, beyond the 0.6 mA budget of one OTA.

| Stability bench | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| pm1 (deg) | 76.3 | 75.6 | 77.0 | 76.3 |
| pm2 (deg) | 65.4 | 65.0 | 69.1 | 65.5 |
| cm_pm1 (deg) | 94.3 | 97.0 | 97.7 | 94.8 |
| cm_pm2 (deg) | 69.2 | 74.5 | 74.0 | 76.8 |

The wake bench at tt now counts 95 ones in 128, both from 1.5 us and from 500 ns, at 2.11 mW (1.7 mW before). The bias start-up settles in 110 ns at tt and 186 ns at ss_cold, and power-down current at ff_hot is 0.43 uA.
