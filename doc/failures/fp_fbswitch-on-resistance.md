# fp_fbswitch: gate on-resistance above 200 Ohm at ss_cold

An operating-point probe of one slice at ss_cold (1.62 V, -40 C), with 10 uA through each Rdac1 gate at 0.6 V, gave 222 Ohm with an 8 um lvt NMOS half. The PMOS half is nearly off at 0.6 V there, so the NMOS alone sets the value.

The NMOS half is now 10 um wide, which gives 177 Ohm, and the gate drivers were widened with it.
