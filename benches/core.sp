fp_core clock-to-output of each of the four comparator slices
.include core_rig.inc

* INPUTS
* INT2's outputs behind 300 Ohm. The differential input is -1 mV for periods 1
* to 4, +1 mV for 5 to 8 and -1 mV for 9 to 12, so every comparator decides
* +1 mV after -1 mV and then the opposite. Steps land 2 ns before an edge.
Vinp inpsrc 0 pwl(0 0.5995 37.1625n 0.5995 37.2625n 0.6005 68.4125n 0.6005 68.5125n 0.5995)
Vinn innsrc 0 pwl(0 0.6005 37.1625n 0.6005 37.2625n 0.5995 68.4125n 0.5995 68.5125n 0.6005)
Rinp inpsrc inp 300
Rinn innsrc inn 300


.control
save v(ck0) v(ck1) v(ck2) v(ck3) v(q0) v(q1) v(q2) v(q3) v(xcore.qb0) v(xcore.qb1) v(xcore.qb2) v(xcore.qb3) v(vdd)
tran 50p 102n

meas tran supply find v(vdd) at=1n
let half = supply / 2
let period = 7.8125e-9

* CLOCK AND OUTPUT EDGES
* Decision up of each comparator is +1 mV after -1 mV (Q rises), decision down
* the opposite. Every time is printed in ns, and -1e9 for an edge that was not
* found. scripts/pick.py takes each delay to the later of Q and QB, since the
* switch slice needs both, fails an output that comes after the clock falls,
* and picks the slowest slice.
foreach k 0 1 2 3
  foreach m 1 2
    let start = ($k + 1 + 4 * $m) * period - 1e-9
    let edge = -1
    let fall = -1
    meas tran edge when v(ck$k)=$&half rise=1 td=$&start
    meas tran fall when v(ck$k)=$&half fall=1 td=$&start
    let qcross = -1
    let qbcross = -1
    if $m eq 1
      set decision = up
      meas tran qcross when v(q$k)=$&half rise=1 td=$&edge
      meas tran qbcross when v(xcore.qb$k)=$&half fall=1 td=$&edge
    else
      set decision = down
      meas tran qcross when v(q$k)=$&half fall=1 td=$&edge
      meas tran qbcross when v(xcore.qb$k)=$&half rise=1 td=$&edge
    end
    let ck{$k}_{$decision}_ns = edge * 1e9
    let ck{$k}_{$decision}_fall_ns = fall * 1e9
    let q{$k}_{$decision}_ns = qcross * 1e9
    let qb{$k}_{$decision}_ns = qbcross * 1e9
    print ck{$k}_{$decision}_ns ck{$k}_{$decision}_fall_ns q{$k}_{$decision}_ns qb{$k}_{$decision}_ns
  end
end
.endc

.end
