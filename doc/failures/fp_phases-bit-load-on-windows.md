# fp_phases: window width followed the comparator bits

The phases bench at tt gave windows of 7547 ps on the two straight paths and 7521 ps and 7534 ps on the two crossed ones. The DOUT mux was a set of transmission gates whose gates hung on the retiming flop outputs that also start the windows. The gate capacitance of such a gate depends on the level of the bit it passes, so each window edge moved with its path's bit.

We now steer the mux from the counter, which at the falling edge already holds the state after the open window. The bits load only the counter outputs, which are retimed before they reach a window.
