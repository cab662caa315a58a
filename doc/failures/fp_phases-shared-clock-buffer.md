# fp_phases: shared clock buffer skewed the windows

With the mux moved off the window path, the phases bench at tt, run with a 10 ps step, still gave widths of 7537.5, 7533.6, 7537.4 and 7540.8 ps, the same in both measured rounds. One buffer pair clocked the counter, the retiming flops, the comparator clock gates and the DOUT flop. The edge that opens a window also toggles one counter stage, rising or falling depending on the window, and that load changed the clock edge by a few picoseconds.

The four retiming flops now have a buffer pair of their own, fed from the clock gate, and everything else hangs on a second pair. The spread fell to 0.5 ps.
