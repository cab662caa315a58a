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
let missing = 0
let errors = 0
let worst = 0
let delays = vector(4) * 0

* CLOCK TO OUTPUT
* Decision 1 of each comparator is +1 mV after -1 mV (Q rises), decision 2 the
* opposite. Each delay runs to the later of Q and QB, since the switch slice
* needs both.
foreach k 0 1 2 3
  let slowest = 0
  foreach m 1 2
    let start = ($k + 1 + 4 * $m) * period - 1e-9
    let edge = -1
    let fall = -1
    meas tran edge when v(ck$k)=$&half rise=1 td=$&start
    meas tran fall when v(ck$k)=$&half fall=1 td=$&start
    let qcross = -1
    let qbcross = -1
    if $m eq 1
      meas tran qcross when v(q$k)=$&half rise=1 td=$&edge
      meas tran qbcross when v(xcore.qb$k)=$&half fall=1 td=$&edge
    else
      meas tran qcross when v(q$k)=$&half fall=1 td=$&edge
      meas tran qbcross when v(xcore.qb$k)=$&half rise=1 td=$&edge
    end
    if edge lt 0 or fall lt 0 or qcross lt 0 or qbcross lt 0
      let missing = missing + 1
    else
      let later = qcross
      if qbcross gt later
        let later = qbcross
      end
      if later gt fall
        let errors = errors + 1
      end
      if later - edge gt slowest
        let slowest = later - edge
      end
    end
  end
  let delays[$k] = slowest * 1e9
  if slowest gt worst
    let worst = slowest
  end
end

let delay0_ns = delays[0]
let delay1_ns = delays[1]
let delay2_ns = delays[2]
let delay3_ns = delays[3]
let delay_ns = worst * 1e9
if missing gt 0 or errors gt 0
  let delay_ns = 1e3
end
print missing errors delay0_ns delay1_ns delay2_ns delay3_ns delay_ns
.endc

.end
