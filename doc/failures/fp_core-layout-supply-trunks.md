# fp_core layout: supply trunks touching

The first LVS run of the core found VDD and VSS shorted. The two supply trunks on met2 were 800 nm wide at an 800 nm pitch, so their edges met along the whole height of the core.

The supply trunk centres are now 1.5 um apart, and the signal trunks start 1 um beyond them.
