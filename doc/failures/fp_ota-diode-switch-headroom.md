# fp_ota: bias diodes starved at ss_cold

An open-loop probe of the OTA at ss_cold (1.62 V, -40 C) put both outputs near 1 V with the folding nodes at 40 mV. The power-down switches sat between the PMOS mirror outputs and the NMOS bias diodes, with EN on their gates. Passing about 0.75 V, an NMOS switch had only 0.87 V of gate drive at ss_cold and a PMOS one lost its drive to body effect, so the cascode bias branch carried a quarter of its current.

Each switch now sits between its diode's source and VSS, where it sees the whole supply as gate drive. It is 20 um wide, so its drop moves the mirrored current by under 3%.
