fp_phases loaded by four fp_comparator and four fp_fbswitch slices
.include ../cells/fp_core.spice

* SUPPLY AND INPUTS
* The power-up run moves the first clock edge to after EN rises.
.param clockstart=1n enrise=5n
Vdd vdd 0 {vdd}
Vclock clocksrc 0 pulse(0 {vdd} {clockstart} 100p 100p 3.80625n 7.8125n)
Rclock clocksrc clk 50
Ven ensrc 0 pwl(0 0 {enrise} 0 {enrise+1e-9} {vdd})
Ren ensrc en 1k

* REFERENCES, COMMON MODE AND VIRTUAL-GROUND STAND-INS
Vrefp refpsrc 0 0.9
Rrefp refpsrc vrefp 10
Vrefn refnsrc 0 0.3
Rrefn refnsrc vrefn 10
Vcm cmsrc 0 0.6
Rcm cmsrc vcm 500
Vground groundsrc 0 0.6
Rg1p groundsrc g1p 200
Rg1n groundsrc g1n 200
Rg2p groundsrc g2p 200
Rg2n groundsrc g2n 200

* COMPARATOR INPUTS
* Fixed inputs 20 mV apart: comparators 0 and 2 decide low (straight), 1 and
* 3 high (crossed).
Vinlow inlowsrc 0 0.59
Rinlow inlowsrc inlow 1k
Vinhigh inhighsrc 0 0.61
Rinhigh inhighsrc inhigh 1k

* DEVICE UNDER TEST
Xphases vdd 0 en clk q0 q1 q2 q3 w0 w1 w2 w3 ck0 ck1 ck2 ck3 dout gclk fp_phases
Cgclk gclk 0 20f
Cdout dout 0 20f

* LINE LOADS
* fp_top's wires from the phase generator to the core
Cw0 w0 0 15f
Cw1 w1 0 15f
Cw2 w2 0 15f
Cw3 w3 0 15f
Cck0 ck0 0 15f
Cck1 ck1 0 15f
Cck2 ck2 0 15f
Cck3 ck3 0 15f

* COMPARATORS
Xcomparator0 vdd 0 en ck0 inlow inhigh q0 qb0 fp_comparator
* inner wire estimates of the slices, by hierarchical name
XWcomparator0 0 Xcomparator0.reset Xcomparator0.tail Xcomparator0.xp Xcomparator0.xn Xcomparator0.outp Xcomparator0.outn fp_comparator_wires
Xcomparator1 vdd 0 en ck1 inhigh inlow q1 qb1 fp_comparator
XWcomparator1 0 Xcomparator1.reset Xcomparator1.tail Xcomparator1.xp Xcomparator1.xn Xcomparator1.outp Xcomparator1.outn fp_comparator_wires
Xcomparator2 vdd 0 en ck2 inlow inhigh q2 qb2 fp_comparator
XWcomparator2 0 Xcomparator2.reset Xcomparator2.tail Xcomparator2.xp Xcomparator2.xn Xcomparator2.outp Xcomparator2.outn fp_comparator_wires
Xcomparator3 vdd 0 en ck3 inhigh inlow q3 qb3 fp_comparator
XWcomparator3 0 Xcomparator3.reset Xcomparator3.tail Xcomparator3.xp Xcomparator3.xn Xcomparator3.outp Xcomparator3.outn fp_comparator_wires
Cd0 q0 0 20f   $ D pin
Cd1 q1 0 20f   $ D pin
Cd2 q2 0 20f   $ D pin
Cd3 q3 0 20f   $ D pin

* FEEDBACK SWITCH SLICES AND THEIR LEGS
Xswitch0 vdd 0 en w0 q0 qb0 vcm l1p0 l1n0 l2p0 l2n0 g1p g1n g2p g2n fp_fbswitch
XWswitch0 0 Xswitch0.straightn Xswitch0.crossn Xswitch0.parkn Xswitch0.straightp Xswitch0.crossp Xswitch0.parkp fp_fbswitch_wires
Xdac0 0 vrefp vrefn l1p0 l1n0 l2p0 l2n0 fp_dacres
Xswitch1 vdd 0 en w1 q1 qb1 vcm l1p1 l1n1 l2p1 l2n1 g1p g1n g2p g2n fp_fbswitch
XWswitch1 0 Xswitch1.straightn Xswitch1.crossn Xswitch1.parkn Xswitch1.straightp Xswitch1.crossp Xswitch1.parkp fp_fbswitch_wires
Xdac1 0 vrefp vrefn l1p1 l1n1 l2p1 l2n1 fp_dacres
Xswitch2 vdd 0 en w2 q2 qb2 vcm l1p2 l1n2 l2p2 l2n2 g1p g1n g2p g2n fp_fbswitch
XWswitch2 0 Xswitch2.straightn Xswitch2.crossn Xswitch2.parkn Xswitch2.straightp Xswitch2.crossp Xswitch2.parkp fp_fbswitch_wires
Xdac2 0 vrefp vrefn l1p2 l1n2 l2p2 l2n2 fp_dacres
Xswitch3 vdd 0 en w3 q3 qb3 vcm l1p3 l1n3 l2p3 l2n3 g1p g1n g2p g2n fp_fbswitch
XWswitch3 0 Xswitch3.straightn Xswitch3.crossn Xswitch3.parkn Xswitch3.straightp Xswitch3.crossp Xswitch3.parkp fp_fbswitch_wires
Xdac3 0 vrefp vrefn l1p3 l1n3 l2p3 l2n3 fp_dacres

* STEERING ON
* A path is on while any of its steering devices is on, taken as an NMOS gate
* above vdd/2 or a PMOS gate below vdd/2 at the transmission gates. A path is
* parked while its park NMOS gate is above vdd/2 or its park PMOS gate below.
Bon0 on0 0 v=max(max(v(xswitch0.straightn), v(vdd)-v(xswitch0.straightp)), max(v(xswitch0.crossn), v(vdd)-v(xswitch0.crossp)))
Bon1 on1 0 v=max(max(v(xswitch1.straightn), v(vdd)-v(xswitch1.straightp)), max(v(xswitch1.crossn), v(vdd)-v(xswitch1.crossp)))
Bon2 on2 0 v=max(max(v(xswitch2.straightn), v(vdd)-v(xswitch2.straightp)), max(v(xswitch2.crossn), v(vdd)-v(xswitch2.crossp)))
Bon3 on3 0 v=max(max(v(xswitch3.straightn), v(vdd)-v(xswitch3.straightp)), max(v(xswitch3.crossn), v(vdd)-v(xswitch3.crossp)))
Bpark0 park0 0 v=max(v(xswitch0.parkn), v(vdd)-v(xswitch0.parkp))
Bpark1 park1 0 v=max(v(xswitch1.parkn), v(vdd)-v(xswitch1.parkp))
Bpark2 park2 0 v=max(v(xswitch2.parkn), v(vdd)-v(xswitch2.parkp))
Bpark3 park3 0 v=max(v(xswitch3.parkn), v(vdd)-v(xswitch3.parkp))

* Second highest of the four, which is above vdd/2 while two paths are on
Bsecond second 0 v=max(max(max(min(v(on0),v(on1)), min(v(on0),v(on2))), max(min(v(on0),v(on3)), min(v(on1),v(on2)))), max(min(v(on1),v(on3)), min(v(on2),v(on3))))

* POWER-UP STATE
* Retiming stages 0 and 2 start with their outputs high. In the main run EN is
* low at that time as well, and the measurements start long after.
.ic v(xphases.ready0)={vdd} v(xphases.ready0n)=0 v(xphases.xretime0.slave)=0
.ic v(xphases.ready2)={vdd} v(xphases.ready2n)=0 v(xphases.xretime2.slave)=0
.ic v(xphases.ready1)=0 v(xphases.ready1n)={vdd} v(xphases.xretime1.slave)={vdd}
.ic v(xphases.ready3)=0 v(xphases.ready3n)={vdd} v(xphases.xretime3.slave)={vdd}

.control
save v(vdd) v(on0) v(on1) v(on2) v(on3) v(park0) v(park1) v(park2) v(park3) v(ck0) v(ck1) v(ck2) v(ck3) v(dout) v(clk) v(gclk) v(second)

* MAIN RUN
* Tight tolerances: with the defaults the window edges wander by several ps
* from one round to the next, which hides the width spread.
option trtol=1 reltol=1e-4
tran 50p 112n
meas tran supply avg v(vdd) from=10n to=20n
let threshold = supply/2

* EDGES
* Two rounds of four windows from 40 ns, about four periods after EN rises,
* once the counter runs and every comparator holds a bit. Entry 4*round + k
* belongs to window k.
let start = 40n
let period = 7.8125n
let opening = vector(8)
let closing = vector(8)
let following = vector(8)
let ckrise = vector(8)
let ckfall = vector(8)
let ckagain = vector(8)
let unpark = vector(8)
let repark = vector(8)
let edge = vector(8)
let ckedge = vector(8)
let bit = vector(8)
let doutdelay = vector(8)
let missing = 0
let round = 0
while round lt 2
  let k = 0
  while k lt 4
    let i = 4*round + k
    let nth = round + 1
    let kn = k + 1
    if kn eq 4
      let kn = 0
    end
    let open = -1
    meas tran open when v(on$&k)=$&threshold rise=$&nth td=$&start
    let opening[i] = open
    if open lt 0
      let missing = missing + 1
    else
      let close = -1
      let next = -1
      let rise = -1
      let clockedge = -1
      let free = -1
      let parked = -1
      meas tran close when v(on$&k)=$&threshold fall=1 td=$&open
      meas tran next when v(on$&kn)=$&threshold rise=1 td=$&open
      let from = open - 6n
      meas tran rise when v(ck$&k)=$&threshold rise=1 td=$&from
      let from = open - 3n
      meas tran clockedge when v(clk)=$&threshold rise=1 td=$&from
      let from = open - 2n
      meas tran free when v(park$&k)=$&threshold fall=1 td=$&from
      meas tran parked when v(park$&k)=$&threshold rise=1 td=$&open
      let closing[i] = close
      let following[i] = next
      let ckrise[i] = rise
      let edge[i] = clockedge
      let unpark[i] = free
      let repark[i] = parked
      let fall = -1
      let again = -10
      let clockfall = -1
      let from = rise - 3n
      meas tran clockfall when v(clk)=$&threshold fall=1 td=$&from
      meas tran fall when v(ck$&k)=$&threshold fall=1 td=$&rise
      let from = fall + 1n
      let until = fall + period
      meas tran again max v(ck$&k) from=$&from to=$&until
      let ckedge[i] = clockfall
      let ckfall[i] = fall
      let ckagain[i] = again
      let level = -10
      meas tran level find v(dout) at=$&close
      let bit[i] = level
      let retime = -1
      let change = -1
      meas tran retime when v(gclk)=$&threshold fall=1 td=$&open
      meas tran change when v(dout)=$&threshold cross=1 td=$&retime
      let doutdelay[i] = change - retime
      if retime lt 0 or change lt 0
        let missing = missing + 1
      end
      if close lt 0 or next lt 0 or rise lt 0 or clockedge lt 0 or free lt 0 or parked lt 0
        let missing = missing + 1
      end
      if clockfall lt 0 or fall lt 0 or again lt -1 or level lt -1
        let missing = missing + 1
      end
    end
    let k = k + 1
  end
  let round = round + 1
end

* WINDOW VALUES
* Each window's width, space to the next, clock lead and the rest, in ps or V,
* for scripts/pick.py, which prints the worst of them. gap_pct is the longest
* gap against the narrowest window, park_margin_ps the shortest time between a
* path's park and steering gates, dout_errors the DOUT samples that missed the
* bit of the window just closed, ck_repeats the comparator clocks that rose
* again in the period after their pulse, and dout_delay_ps DOUT's change after
* the falling GCLK edge, for the test logic's input delay.
if missing gt 0
  echo "error: $&missing windows without all their edges, no figures printed"
else
  let period_ps = 1e12*period
  let threshold_v = threshold
  print period_ps threshold_v
  let i = 0
  while i lt 8
    let window{$&i}_width_ps = 1e12*(closing[i] - opening[i])
    let window{$&i}_space_ps = 1e12*(following[i] - closing[i])
    let window{$&i}_lead_ps = 1e12*(opening[i] - ckrise[i])
    let window{$&i}_ck_high_ps = 1e12*(ckfall[i] - ckrise[i])
    let window{$&i}_ck_again_v = ckagain[i]
    let window{$&i}_unpark_ps = 1e12*(opening[i] - unpark[i])
    let window{$&i}_repark_ps = 1e12*(repark[i] - closing[i])
    let window{$&i}_delay_ps = 1e12*(opening[i] - edge[i])
    let window{$&i}_ck_delay_ps = 1e12*(ckrise[i] - ckedge[i])
    let window{$&i}_dout_v = bit[i]
    let window{$&i}_dout_delay_ps = 1e12*doutdelay[i]
    print window{$&i}_width_ps window{$&i}_space_ps window{$&i}_lead_ps window{$&i}_ck_high_ps
    print window{$&i}_ck_again_v window{$&i}_unpark_ps window{$&i}_repark_ps window{$&i}_delay_ps
    print window{$&i}_ck_delay_ps window{$&i}_dout_v window{$&i}_dout_delay_ps
    let i = i + 1
  end
end

* POWER-UP RUN
* EN rises at 2 ns and the first clock edge comes at 12 ns. Every span for
* which two paths are on together is printed, and scripts/pick.py takes the
* longest as powerup_overlap_ps.
alterparam clockstart=12n
alterparam enrise=2n
reset
tran 50p 40n
meas tran supply avg v(vdd) from=0 to=1n
let threshold = supply/2
let level = v(second)
let moment = time
let count = length(moment)
let spans = 0
let begin = -1
let i = 0
while i lt count
  if level[i] gt threshold
    if begin lt 0
      let begin = moment[0]
      if i gt 0
        let j = i - 1
        let begin = moment[j] + (threshold - level[j])*(moment[i] - moment[j])/(level[i] - level[j])
      end
    end
  else
    if begin ge 0
      let j = i - 1
      let finish = moment[j] + (level[j] - threshold)*(moment[i] - moment[j])/(level[j] - level[i])
      let powerup_span{$&spans}_ps = 1e12*(finish - begin)
      print powerup_span{$&spans}_ps
      let spans = spans + 1
      let begin = -1
    end
  end
  let i = i + 1
end
if begin ge 0
  let powerup_span{$&spans}_ps = 1e12*(moment[count - 1] - begin)
  print powerup_span{$&spans}_ps
  let spans = spans + 1
end
let powerup_spans = spans
print powerup_spans
.endc

.end
