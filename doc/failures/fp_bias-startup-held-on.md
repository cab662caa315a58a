# fp_bias: start-up device left on

An operating-point probe of fp_bias at tt with the multiplier resistor lengthened to 30 um gave 38 uA of supply current with the start-up node at 1.27 V. The start-up pull-up (pfet_01v8, 0.42/8 um) was stronger than the 2 um pull-down driven from the multiplier, so the injection device stayed on and set the current.

The pull-up is now two 0.42/8 um devices in series and the pull-down is 4 um wide. The start-up node now sits below 20 mV at every corner once the multiplier runs.
