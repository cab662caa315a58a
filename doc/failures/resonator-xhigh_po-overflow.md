# Resonator: xhigh_po overflow in the operating point

The first resonator was 2.2 MOhm of res_xhigh_po, 0.35 um wide, in eight segments a side (commit b2f7c4b). Its spread capacitance was about 20 fF a side and its lag at 600 kHz 0.5 to 1.1 deg. The sines, the overload runs, the model bench and its mismatch draws ran on it (`doc/sine.md`, `doc/resonator.md`).

The clean-clone `.ci/run` of commit fe2fa94 then failed. Ten of the 24 density runs and three of the eight testmode runs printed `Error: 3.7461e+160, 2 out of range for ^` in `b.xdut.xres.xrn8.brbody` during the operating point. ngspice went on with gmin stepping and finished every run, but the sign-off counts a run that prints an error as one that gave no value.

## Cause

The kit's xhigh_po body is a behavioural resistor whose value holds `sqrt(1 + (bq2 |v| Efac)**2)`. In Newton's first steps from a zero guess the voltage across a segment can reach about 1e80 V, and the square overflows. high_po's body is an ordinary resistor model with its voltage coefficients inside, and Rin, R2, Rz and the legs, all high_po, never showed it.

## Fix

The resonator is now res_high_po, 0.35 um wide, eight segments of 275.4 um a side (commit f9a323c). The failing decks of that run, rerun with the new resistor up to 2 ns of their transient, printed no overflow. The spread capacitance grows to about 80 fF a side and the lag at 577 kHz to 6.0 deg at tt and 8.5 deg at ss_hot (a 577 kHz AC run of the eight-segment chain at each corner), which takes about 1.4e5 /s of the open-loop damping of 3e5 /s at ss_hot and leaves the resonator damped. The sines and the overload runs have not been repeated with high_po.
