fp_core input offset and last-bit memory of each of the four comparator slices
.include core_rig.inc

* INPUTS
* INT2's outputs behind 300 Ohm. Each run rebuilds the differential steps: in
* frames 0 to 3 every comparator decides, in turn, a preset -60 mV, its rising
* trial, a preset +60 mV and its falling trial. Steps land 2 ns before an edge.
Vinp inpsrc 0 pwl(0 0.6 1n 0.6)
Vinn innsrc 0 pwl(0 0.6 1n 0.6)
Rinp inpsrc inp 300
Rinn innsrc inn 300


.control
save v(q0) v(q1) v(q2) v(q3) v(vdd)
let period = 7.8125e-9
let low = vector(4) * 0 - 25.6e-3
let high = vector(4) * 0 + 25.6e-3
let fall_low = vector(4) * 0 - 25.6e-3
let fall_high = vector(4) * 0 + 25.6e-3
let presets = vector(4) * 0
let presets[0] = -60e-3
let presets[2] = 60e-3
let missing = 0

* BISECTION
* Ten halvings of +-25.6 mV leave 0.05 mV. The rising trial follows a 0 and the
* falling one a 1, so their mean is the offset and half their difference the
* memory of the last bit.
foreach step 1 2 3 4 5 6 7 8 9 10
  let up = (low + high) / 2
  let down = (fall_low + fall_high) / 2
  let vp = 0.6 - 30e-3
  let vn = 0.6 + 30e-3
  set plus = ( 0 $&vp )
  set minus = ( 0 $&vn )
  foreach m 0 1 2 3
    foreach k 0 1 2 3
      let dv = presets[$m]
      if $m eq 1
        let dv = up[$k]
      end
      if $m eq 3
        let dv = down[$k]
      end
      let at = 0.05e-9 + ($k + 1 + 4 * $m) * period - 2e-9
      let settled = at + 0.1e-9
      set plus = ( $plus $&at $&vp )
      set minus = ( $minus $&at $&vn )
      let vp = 0.6 + dv / 2
      let vn = 0.6 - dv / 2
      set plus = ( $plus $&settled $&vp )
      set minus = ( $minus $&settled $&vn )
    end
  end
  alter @vinp[pwl] = [ $plus ]
  alter @vinn[pwl] = [ $minus ]
  tran 50p 136n
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  foreach k 0 1 2 3
    let rise_read = 0.05e-9 + ($k + 5) * period + 0.5 * period
    let fall_read = rise_read + 8 * period
    meas tran rose find v(q$k) at=$&rise_read
    meas tran fell find v(q$k) at=$&fall_read
    if rose gt half
      let const.high[$k] = const.up[$k]
    else
      let const.low[$k] = const.up[$k]
    end
    if fell lt half
      let const.fall_low[$k] = const.down[$k]
    else
      let const.fall_high[$k] = const.down[$k]
    end
  end
  setplot const
  destroy tran1
end

* RESULT
let rising = (low + high) / 2
let falling = (fall_low + fall_high) / 2
let offset = 1e3 * (rising + falling) / 2
let memory = 1e3 * (rising - falling) / 2
foreach k 0 1 2 3
  if abs(rising[$k]) gt 25.5e-3 or abs(falling[$k]) gt 25.5e-3
    let missing = missing + 1
    let offset[$k] = 1e3
  end
end
let offset0_mv = offset[0]
let offset1_mv = offset[1]
let offset2_mv = offset[2]
let offset3_mv = offset[3]
let memory0_mv = memory[0]
let memory1_mv = memory[1]
let memory2_mv = memory[2]
let memory3_mv = memory[3]
print missing offset0_mv offset1_mv offset2_mv offset3_mv memory0_mv memory1_mv memory2_mv memory3_mv
.endc

.end
