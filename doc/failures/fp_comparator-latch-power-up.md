# fp_comparator: SR latch drew crowbar current from power-up

The comparator bench at tt drew about 40 uA from the comparator's supply while EN was still low. The NOR SR latch had no forced state, so the operating point put both of its nodes at 0.79 V, where the latch stays until noise or a decision moves it. A first fix, a 0.5 um PMOS on EN pulling held_b high, lost to the latch's 1 um feedback NMOS and left 45 uA flowing at the same corner.

EN now also opens the feedback pull-down of held_b through a series NMOS, so the PMOS meets no opposition and sets Q low. The bench checks that Q is low in power-down (powerdown_errors), and an operating point with EN low gives 32 pA at tt.
