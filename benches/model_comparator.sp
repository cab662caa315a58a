fp_comparator offset, last-bit memory and clock-to-output of four slices from one ramp, for the loop model
.include header.spice
.include cells.spice
.include levels.spice

* Four schematic slices with their wire estimates are used, not the extracted
* core. The core's comparators share INP and INN, so they would have to be
* clocked in turn, and at about 0.2 s of CPU per ns this ramp would take
* minutes. The schematic decides about 0.5 ns sooner than the extracted core
* at tt (1.16 ns against 1.71 ns at 1 mV), so the delays here are low.

.param pair=7.8125n first=2n

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven ensrc 0 pwl(0 0 0.1n 0 0.6n {vdd})
Ren ensrc en 1k

* CLOCK
* Every master period holds two decisions: a preset that sets the held bit
* and a trial on the ramp, with CK high for half a period as in the loop.
* The source drives the phase generator's last two stages through 50 ohm.
Vpreset presetsrc 0 pulse(0 {vdd} {first} 100p 100p 1.3n {pair})
Vtrial clocksrc presetsrc pulse(0 {vdd} {first + 2.7n} 100p 100p {pair/2 - 100p} {pair})
Rclock clocksrc clock 50
Xclocklate clock vdd lateb vdd 0 model_bench_clock_nand2
Xclockdrive0 0 lateb ck0 vdd 0 model_bench_nor2
Xclockdrive1 0 lateb ck1 vdd 0 model_bench_nor2
Xclockdrive2 0 lateb ck2 vdd 0 model_bench_nor2
Xclockdrive3 0 lateb ck3 vdd 0 model_bench_nor2
Cck0 ck0 0 20f   $ wire estimate and fp_top line
Cck1 ck1 0 20f   $ wire estimate and fp_top line
Cck2 ck2 0 20f   $ wire estimate and fp_top line
Cck3 ck3 0 20f   $ wire estimate and fp_top line

* INPUTS
* INT2's outputs behind 300 ohm, one pair of resistors a slice, so that the
* four slices see each other's kickback no more than through an ideal source.
* The control section writes the steps.
Vinp inpsrc 0 pwl(0 0.6 1n 0.6)
Vinn innsrc 0 pwl(0 0.6 1n 0.6)
Rinp0 inpsrc inp0 300
Rinn0 innsrc inn0 300
Rinp1 inpsrc inp1 300
Rinn1 innsrc inn1 300
Rinp2 inpsrc inp2 300
Rinn2 innsrc inn2 300
Rinp3 inpsrc inp3 300
Rinn3 innsrc inn3 300

* DEVICES UNDER TEST
Xcomparator0 vdd 0 en ck0 inp0 inn0 q0 qb0 fp_comparator
XWcomparator0 0 Xcomparator0.reset Xcomparator0.tail Xcomparator0.xp Xcomparator0.xn Xcomparator0.outp Xcomparator0.outn fp_comparator_wires
Xcomparator1 vdd 0 en ck1 inp1 inn1 q1 qb1 fp_comparator
XWcomparator1 0 Xcomparator1.reset Xcomparator1.tail Xcomparator1.xp Xcomparator1.xn Xcomparator1.outp Xcomparator1.outn fp_comparator_wires
Xcomparator2 vdd 0 en ck2 inp2 inn2 q2 qb2 fp_comparator
XWcomparator2 0 Xcomparator2.reset Xcomparator2.tail Xcomparator2.xp Xcomparator2.xn Xcomparator2.outp Xcomparator2.outn fp_comparator_wires
Xcomparator3 vdd 0 en ck3 inp3 inn3 q3 qb3 fp_comparator
XWcomparator3 0 Xcomparator3.reset Xcomparator3.tail Xcomparator3.xp Xcomparator3.xn Xcomparator3.outp Xcomparator3.outn fp_comparator_wires

* OUTPUT LOADS
* Q and QB each drive one steering gate of their own switch slice, which is
* parked while its comparator decides, then the DOUT mux and the D pin. The
* parked gates stand in for the whole slice, which would double the run time.
Xcrossload0 0 q0 0 crossb0 vdd 0 fp_fbswitch_nand3 wn=24 wp=16
Xstraightload0 0 qb0 0 straightb0 vdd 0 fp_fbswitch_nand3 wn=24 wp=16
Xcrossload1 0 q1 0 crossb1 vdd 0 fp_fbswitch_nand3 wn=24 wp=16
Xstraightload1 0 qb1 0 straightb1 vdd 0 fp_fbswitch_nand3 wn=24 wp=16
Xcrossload2 0 q2 0 crossb2 vdd 0 fp_fbswitch_nand3 wn=24 wp=16
Xstraightload2 0 qb2 0 straightb2 vdd 0 fp_fbswitch_nand3 wn=24 wp=16
Xcrossload3 0 q3 0 crossb3 vdd 0 fp_fbswitch_nand3 wn=24 wp=16
Xstraightload3 0 qb3 0 straightb3 vdd 0 fp_fbswitch_nand3 wn=24 wp=16
Cqmux0 q0 0 15f
Cqmux1 q1 0 15f
Cqmux2 q2 0 15f
Cqmux3 q3 0 15f
Cqbmux0 qb0 0 15f
Cqbmux1 qb1 0 15f
Cqbmux2 qb2 0 15f
Cqbmux3 qb3 0 15f
Cqpin0 q0 0 20f
Cqpin1 q1 0 20f
Cqpin2 q2 0 20f
Cqpin3 q3 0 20f
Cqbpin0 qb0 0 20f
Cqbpin1 qb1 0 20f
Cqbpin2 qb2 0 20f
Cqbpin3 qb3 0 20f

.options klu

.subckt model_bench_clock_nand2 a b y vdd vss
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends model_bench_clock_nand2

.subckt model_bench_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends model_bench_nor2

.control
set num_threads=1
save v(vdd) v(ck0) v(ck1) v(ck2) v(ck3) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
save v(xcomparator0.outp) v(xcomparator0.outn) v(xcomparator1.outp) v(xcomparator1.outn)
save v(xcomparator2.outp) v(xcomparator2.outn) v(xcomparator3.outp) v(xcomparator3.outn)

* RAMP
* Trials step by 1 mV from -21.5 mV to +21.5 mV after presets at -60 mV, so
* every trial follows a 0, and then back down after presets at +60 mV, so
* every trial follows a 1. Steps land in the reset phases.
let pair = 7.8125e-9
let first = 2e-9
let levels = 44
let step = 1e-3
let range = 21.5e-3
let preset = 60e-3
let trials = 2*levels
let trial = vector(trials)
let vp = 0.6 - preset/2
let vn = 0.6 + preset/2
set plus = ( 0 $&vp )
set minus = ( 0 $&vn )
let i = 0
while i lt trials
  let start = first + i*pair
  if i lt levels
    let dv = -range + i*step
    let dp = -preset
  else
    let dv = range - (i - levels)*step
    let dp = preset
  end
  let trial[i] = dv
  let at = start - 0.9e-9
  let settled = at + 0.1e-9
  if i gt 0
    set plus = ( $plus $&at $&vp )
    set minus = ( $minus $&at $&vn )
    let vp = 0.6 + dp/2
    let vn = 0.6 - dp/2
    set plus = ( $plus $&settled $&vp )
    set minus = ( $minus $&settled $&vn )
  end
  let at = start + 1.55e-9
  let settled = at + 0.1e-9
  set plus = ( $plus $&at $&vp )
  set minus = ( $minus $&at $&vn )
  let vp = 0.6 + dv/2
  let vn = 0.6 - dv/2
  set plus = ( $plus $&settled $&vp )
  set minus = ( $minus $&settled $&vn )
  let i = i + 1
end
alter @vinp[pwl] = [ $plus ]
alter @vinn[pwl] = [ $minus ]
let stop = first + trials*pair
* At reltol 1e-3 the trip points moved by 1 mV and one ramp went back and
* forth, so the tolerance is held ten times tighter.
option reltol=1e-4
tran 500p $&stop
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
let outp0 = v(xcomparator0.outp)
let outn0 = v(xcomparator0.outn)
let outp1 = v(xcomparator1.outp)
let outn1 = v(xcomparator1.outn)
let outp2 = v(xcomparator2.outp)
let outn2 = v(xcomparator2.outn)
let outp3 = v(xcomparator3.outp)
let outn3 = v(xcomparator3.outn)

* DECISIONS
* A trial counts once the StrongARM outputs are apart by half the supply
* just before CK falls. The held bit before each trial must be its preset.
let bits = vector(4*trials)
let missing = 0
let k = 0
while k lt 4
  let i = 0
  while i lt trials
    let start = first + i*pair
    let late = start + 1.35e-9
    let held = start + 2.6e-9
    let read = start + 6.55e-9
    let sidep = 0
    let siden = 0
    let level = -10
    meas tran sidep find outp$&k at=$&late > /dev/null
    meas tran siden find outn$&k at=$&late > /dev/null
    meas tran level find v(q$&k) at=$&held > /dev/null
    if abs(sidep - siden) lt half or level lt -1 or (level gt half) ne (i ge levels)
      let missing = missing + 1
    end
    let sidep = 0
    let siden = 0
    let level = -10
    meas tran sidep find outp$&k at=$&read > /dev/null
    meas tran siden find outn$&k at=$&read > /dev/null
    meas tran level find v(q$&k) at=$&read > /dev/null
    if abs(sidep - siden) lt half or level lt -1
      let missing = missing + 1
    end
    let bits[k*trials + i] = level gt half
    let i = i + 1
  end
  let k = k + 1
end

* TRIP POINTS
* Each ramp must change its decision exactly once, inside the ramp. A trip
* point lies halfway between the last trial before the change and the first
* after it, so the second trial after the change is 1 mV to 2 mV past it.
let upchange = vector(4)
let downchange = vector(4)
let rising = vector(4)
let falling = vector(4)
let k = 0
while k lt 4
  let up = -1
  let down = -1
  let ones = 0
  let zeros = 0
  let i = 0
  while i lt trials
    let at = k*trials + i
    if i lt levels
      let ones = ones + bits[at]
      if bits[at] gt 0 and up lt 0
        let up = i
      end
    else
      let zeros = zeros + 1 - bits[at]
      if bits[at] lt 1 and down lt 0
        let down = i
      end
    end
    let i = i + 1
  end
  if up lt 1 or down lt levels + 1
    let missing = missing + 1
  else
    if ones ne levels - up or zeros ne trials - down
      let missing = missing + 1
    end
  end
  if missing eq 0
    let upchange[k] = up
    let downchange[k] = down
    let rising[k] = trial[up] - step/2
    let falling[k] = trial[down] + step/2
  end
  let k = k + 1
end

* CLOCK TO OUTPUT
* From CK to the later of Q and QB, for the first trials after each change.
* Trial n after the change lies n mV to n + 1 mV past the trip point and is
* taken at n + 0.5 mV.
let depth = 8
let delays = vector(8*depth)*0
let overdrives = vector(8*depth)*0
let found = vector(8*depth)*0
if missing eq 0
  let k = 0
  while k lt 4
    let side = 0
    while side lt 2
      let n = 0
      while n lt depth
        if side eq 0
          let i = upchange[k] + n
          let last = levels
          let overdrive = trial[i] - rising[k]
        else
          let i = downchange[k] + n
          let last = trials
          let overdrive = falling[k] - trial[i]
        end
        if i lt last
          let from = first + i*pair + 2.2e-9
          let edge = -1
          let qcross = -1
          let qbcross = -1
          meas tran edge when v(ck$&k)=$&half rise=1 td=$&from > /dev/null
          if side eq 0
            meas tran qcross when v(q$&k)=$&half rise=1 td=$&edge > /dev/null
            meas tran qbcross when v(qb$&k)=$&half fall=1 td=$&edge > /dev/null
          else
            meas tran qcross when v(q$&k)=$&half fall=1 td=$&edge > /dev/null
            meas tran qbcross when v(qb$&k)=$&half rise=1 td=$&edge > /dev/null
          end
          if edge lt 0 or qcross lt 0 or qbcross lt 0
            let missing = missing + 1
          else
            let at = (2*k + side)*depth + n
            let later = qcross
            if qbcross gt later
              let later = qbcross
            end
            let delays[at] = later - edge
            let overdrives[at] = overdrive
            let found[at] = 1
          end
        end
        let n = n + 1
      end
      let side = side + 1
    end
    let k = k + 1
  end
end

* REGENERATION
* Least-squares slope of delay against ln(overdrive) over trials 1 to 7 of
* both ramps. Trial 0 is left out, since its overdrive can be anything below
* 1 mV.
let worst = vector(4)*0
let regeneration = vector(4)
let k = 0
while k lt 4 and missing eq 0
  let count = 0
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let side = 0
  while side lt 2
    let at = (2*k + side)*depth + 1
    if found[at] lt 1
      let missing = missing + 1
    else
      if delays[at] gt worst[k]
        let worst[k] = delays[at]
      end
    end
    let n = 1
    while n lt depth
      let at = (2*k + side)*depth + n
      if found[at] gt 0
        let x = ln(overdrives[at])
        let count = count + 1
        let sx = sx + x
        let sy = sy + delays[at]
        let sxx = sxx + x*x
        let sxy = sxy + x*delays[at]
      end
      let n = n + 1
    end
    let side = side + 1
  end
  if count lt 6
    let missing = missing + 1
  else
    let regeneration[k] = -(count*sxy - sx*sy)/(count*sxx - sx*sx)
  end
  let k = k + 1
end

* FIGURES
if missing gt 0
  echo "error: $&missing undecided, missing or out-of-order decisions, no figures printed"
else
  let offset = 1e3*(rising + falling)/2
  let memory = 1e3*(rising - falling)/2
  let offset0_mv = offset[0]
  let offset1_mv = offset[1]
  let offset2_mv = offset[2]
  let offset3_mv = offset[3]
  let memory0_mv = memory[0]
  let memory1_mv = memory[1]
  let memory2_mv = memory[2]
  let memory3_mv = memory[3]
  let delay0_ns = 1e9*worst[0]
  let delay1_ns = 1e9*worst[1]
  let delay2_ns = 1e9*worst[2]
  let delay3_ns = 1e9*worst[3]
  let regen0_ps = 1e12*regeneration[0]
  let regen1_ps = 1e12*regeneration[1]
  let regen2_ps = 1e12*regeneration[2]
  let regen3_ps = 1e12*regeneration[3]
  print offset0_mv offset1_mv offset2_mv offset3_mv
  print memory0_mv memory1_mv memory2_mv memory3_mv
  print delay0_ns delay1_ns delay2_ns delay3_ns
  print regen0_ps regen1_ps regen2_ps regen3_ps
end
.endc

.end
