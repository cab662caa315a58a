fp_phases window widths, gap and comparator clock leads for the loop model, one round of the four windows
.include header.spice
.include cells.spice
.include levels.spice

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven ensrc 0 pwl(0 0 0.1n 0 0.6n {vdd})
Ren ensrc en 1k

* CLOCK
* Four short periods first take every slice through one window. At its first
* window a crossed slice opens about 12 ps late, because the stack nodes of
* its steering gate still hold the charge of the power-down state, so the
* measured round starts only after every slice has been used once. The
* regular clock takes over at the last falling edge of the short periods.
.param period=7.8125n fast=4n
.param regular={1n + 3.5*fast}
Vfast fastsrc 0 pulse(0 {vdd} 0.95n 100p 100p {fast/2 - 100p} {fast} 4)
Vclock clocksrc fastsrc pulse(0 {vdd} {regular + period/2 - 50p} 100p 100p {period/2 - 100p} {period})
Rclock clocksrc clk 50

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
* Comparators 0 and 2 decide low (straight), 1 and 3 high (crossed).
Vinlow inlowsrc 0 0.59
Rinlow inlowsrc inlow 1k
Vinhigh inhighsrc 0 0.61
Rinhigh inhighsrc inhigh 1k

* DEVICE UNDER TEST
Xphases vdd 0 en clk q0 q1 q2 q3 w0 w1 w2 w3 ck0 ck1 ck2 ck3 dout gclk fp_phases
Cgclk gclk 0 20f
Cdout dout 0 20f

* LINE LOADS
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
* A path is on while an NMOS steering gate is above vdd/2 or a PMOS one below.
Bon0 on0 0 v=max(max(v(xswitch0.straightn), v(vdd)-v(xswitch0.straightp)), max(v(xswitch0.crossn), v(vdd)-v(xswitch0.crossp)))
Bon1 on1 0 v=max(max(v(xswitch1.straightn), v(vdd)-v(xswitch1.straightp)), max(v(xswitch1.crossn), v(vdd)-v(xswitch1.crossp)))
Bon2 on2 0 v=max(max(v(xswitch2.straightn), v(vdd)-v(xswitch2.straightp)), max(v(xswitch2.crossn), v(vdd)-v(xswitch2.crossp)))
Bon3 on3 0 v=max(max(v(xswitch3.straightn), v(vdd)-v(xswitch3.straightp)), max(v(xswitch3.crossn), v(vdd)-v(xswitch3.crossp)))

.options klu

.control
set num_threads=1
save v(vdd) v(on0) v(on1) v(on2) v(on3) v(ck0) v(ck1) v(ck2) v(ck3)

* RUN
* trtol of the phases bench keeps the window edges within a fraction of a ps
* from one round to the next. reltol is three times looser than that bench's
* 1e-4: on the tt and ss_hot samples of commit e8c29ad each path's width about
* the four-path mean moved by at most 0.09 ps and 0.12 ps, the gap by 0.2 ps
* and the leads by 0.5 ps, for about 40% less CPU (doc/cost.md).
option trtol=1 reltol=3e-4
tran 50p 52.4n

* Measurements go to /dev/null, so the output holds only the figures.
meas tran supply find v(vdd) at=1n > /dev/null
let threshold = supply/2

* EDGES
* The round starts with window 0, which opens after the first regular rising
* edge, about 20 ns.
let start = 17n
let period = 7.8125n
let opening = vector(4)
let closing = vector(4)
let following = vector(4)
let ckrise = vector(4)
let missing = 0
let k = 0
while k lt 4
  let kn = k + 1
  if kn eq 4
    let kn = 0
  end
  let edge_open = -1
  let edge_close = -1
  let edge_next = -1
  let edge_clock = -1
  meas tran edge_open when v(on$&k)=$&threshold rise=1 td=$&start > /dev/null
  if edge_open gt 0
    meas tran edge_close when v(on$&k)=$&threshold fall=1 td=$&edge_open > /dev/null
    meas tran edge_next when v(on$&kn)=$&threshold rise=1 td=$&edge_open > /dev/null
    let from = edge_open - 6n
    meas tran edge_clock when v(ck$&k)=$&threshold rise=1 td=$&from > /dev/null
  end
  let opening[k] = edge_open
  let closing[k] = edge_close
  let following[k] = edge_next
  let ckrise[k] = edge_clock
  if edge_open lt 0 or edge_close lt 0 or edge_next lt 0 or edge_clock lt 0
    let missing = missing + 1
  else
    if edge_clock gt edge_open or abs(edge_next - edge_open - period) gt 1n
      let missing = missing + 1
    end
  end
  let k = k + 1
end

* FIGURES
if missing gt 0
  echo "error: $&missing windows without all their edges or out of order, no figures printed"
else
  let width = 1e12*(closing - opening)
  let lead = 1e9*(opening - ckrise)
  let width0_ps = width[0]
  let width1_ps = width[1]
  let width2_ps = width[2]
  let width3_ps = width[3]
  let gap_ps = 1e12*mean(following - closing)
  let lead0_ns = lead[0]
  let lead1_ns = lead[1]
  let lead2_ns = lead[2]
  let lead3_ns = lead[3]
  print width0_ps width1_ps width2_ps width3_ps gap_ps
  print lead0_ns lead1_ns lead2_ns lead3_ns
end
.endc

.end
