# fp_ota: common-mode sense lost at full swing at ss_cold

The first common-mode sense was a pair of lvt differential pairs comparing each output with VCM. A resistive inverting amplifier around the OTA, swept to +-0.28 V a side at ss_cold (1.62 V, -40 C), moved the output common mode from 0.62 V to 0.73 V. At that swing the pair whose output is high sets its tail near 1.55 V, so the tail has under 0.1 V, and the pair is fully steered, so the loop has almost no gain left.

The outputs are now averaged on a 2.5 MOhm res_high_po pair with 100 um2 MIM caps across it, and one lvt pair compares the average with VCM. The sense pair sits at 0.6 V whatever the swing, and the same sweep holds the common mode within 15 mV of VCM at every corner. The resistors cost about 2 dB of DC gain.
