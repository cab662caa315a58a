fp_comparator clock-to-output, held bit and supply charge in one core slice
.include ../cells/fp_core.spice

* SUPPLIES
* The comparator has its own source so that its charge per decision can be
* read apart from the switch slice.
Vdd vdd 0 {vdd}
Vddcmp vddcmp 0 {vdd}
Ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd} 55n {vdd} 55.1n 0)
Ren ensrc en 1k

* CLOCK
* Rising CK edges at about 0.2 ns + n x 7.8125 ns. The source drives the
* phase generator's last two stages through 50 ohm: the lateb gate, loaded by
* all four clock gates, and one clock gate whose phase input is selected.
Vclock clocksrc 0 pulse(0 {vdd} 0.05n 100p 100p 3.80625n 7.8125n)
Rclock clocksrc clock 50
Xclocklate clock vdd lateb vdd 0 comparator_bench_clock_nand2
Xclockdrive 0 lateb ck vdd 0 comparator_bench_nor2
Xclockidle1 vdd lateb idle1 vdd 0 comparator_bench_nor2
Xclockidle2 vdd lateb idle2 vdd 0 comparator_bench_nor2
Xclockidle3 vdd lateb idle3 vdd 0 comparator_bench_nor2
Cck ck 0 5f   $ wire estimate

* INPUTS
* INT2's outputs are stood in for by sources behind 300 ohm, the OTA's
* closed-loop output impedance near the clock edge, so kickback shows.
* Differential sequence before edges 1 to 6: -1 mV, +1 mV, -1 mV, +0.5 V,
* -0.5 V, +1 mV. Each step lands 2 ns before its edge, in the reset phase.
Vinp inpsrc 0 pwl(0 0.5995 13.825n 0.5995 13.925n 0.6005 21.6375n 0.6005 21.7375n 0.5995
+ 29.45n 0.5995 29.55n 0.85 37.2625n 0.85 37.3625n 0.35 45.075n 0.35 45.175n 0.6005)
Vinn innsrc 0 pwl(0 0.6005 13.825n 0.6005 13.925n 0.5995 21.6375n 0.5995 21.7375n 0.6005
+ 29.45n 0.6005 29.55n 0.35 37.2625n 0.35 37.3625n 0.85 45.075n 0.85 45.175n 0.5995)
Rinp inpsrc inp 300
Rinn innsrc inn 300

* DEVICE UNDER TEST
Xcmp vddcmp 0 en ck inp inn q qb fp_comparator
* inner wire estimates of the slices, by hierarchical name
XWcmp 0 Xcmp.reset Xcmp.tail Xcmp.xp Xcmp.xn Xcmp.outp Xcmp.outn fp_comparator_wires

* OUTPUT LOADS
* One feedback switch slice with its legs, the DOUT mux and the D pin. The
* window is gated by EN, as the phase generator holds every window low in
* power-down.
Vrefp refpsrc 0 0.9
Rrefp refpsrc vrefp 10
Vrefn refnsrc 0 0.3
Rrefn refnsrc vrefn 10
Vcm cmsrc 0 0.6
Rcm cmsrc vcm 500
Vground ground 0 0.6
Rg1p ground g1p 200
Rg1n ground g1n 200
Rg2p ground g2p 200
Rg2n ground g2n 200
Vwindow windowsrc 0 pulse(0 {vdd} 4.2n 100p 100p 7.3n 7.8125n)
Xwindowgate windowsrc en windowb vdd 0 comparator_bench_nand2
Xwindowdrive windowb window vdd 0 comparator_bench_inv wn=1 wp=2
Xswitch vdd 0 en window q qb vcm l1p l1n l2p l2n g1p g1n g2p g2n fp_fbswitch
XWswitch 0 Xswitch.straightn Xswitch.crossn Xswitch.parkn Xswitch.straightp Xswitch.crossp Xswitch.parkp fp_fbswitch_wires
Xlegs 0 vrefp vrefn l1p l1n l2p l2n fp_dacres
Cqmux q 0 15f
Cqbmux qb 0 15f
Cqpin q 0 20f
Cqbpin qb 0 20f

.subckt comparator_bench_nand2 a b y vdd vss
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator_bench_nand2

.subckt comparator_bench_clock_nand2 a b y vdd vss
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends comparator_bench_clock_nand2

.subckt comparator_bench_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends comparator_bench_nor2

.subckt comparator_bench_inv a y vdd vss wn=1 wp=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comparator_bench_inv

.control
save v(ck) v(q) v(qb) i(Vddcmp) v(vddcmp)
tran 50p 76n

* THRESHOLD AND EDGES
* Edge 0 comes while EN is still low, edges 1 to 6 evaluate, and EN falls
* again before edges 8 and 9.
meas tran supply find v(vddcmp) at=1n
let half = supply / 2
let edge = vector(10) * 0 - 1
let fall = vector(10) * 0 - 1
let missing = 0
let n = 0
while n lt 10
  let start = 0.1e-9 + n * 7.8125e-9
  let crossing = -1
  meas tran crossing when v(ck)=$&half rise=1 td=$&start
  let edge[n] = crossing
  let crossing = -1
  meas tran crossing when v(ck)=$&half fall=1 td=$&start
  let fall[n] = crossing
  if edge[n] lt 0
    let missing = missing + 1
  end
  if fall[n] lt 0
    let missing = missing + 1
  end
  let n = n + 1
end

* DECISIONS AND HELD BITS
* Each bit is checked late in evaluation (decision_errors) and at three times
* in the reset phase that follows (hold_errors), on Q and QB.
compose expected values 0 0 1 0 1 0 1
let decision_errors = 0
let hold_errors = 0
let n = 1
while n lt 7
  let bit = expected[n]
  let t = fall[n] - 0.2e-9
  let level = -1
  let levelb = -1
  meas tran level find v(q) at=$&t
  meas tran levelb find v(qb) at=$&t
  if (level gt half) ne bit
    let decision_errors = decision_errors + 1
  end
  if (levelb gt half) eq bit
    let decision_errors = decision_errors + 1
  end
  let m = 0
  while m lt 3
    let t = fall[n] + 0.3e-9 + m * 1.6e-9
    let level = -1
    let levelb = -1
    meas tran level find v(q) at=$&t
    meas tran levelb find v(qb) at=$&t
    if (level gt half) ne bit
      let hold_errors = hold_errors + 1
    end
    if (levelb gt half) eq bit
      let hold_errors = hold_errors + 1
    end
    let m = m + 1
  end
  let n = n + 1
end

* CLOCK TO OUTPUT
* Edge 2 decides +1 mV after -1 mV, edge 3 the opposite and edge 6 +1 mV
* after -0.5 V. Each delay runs to the later of Q and QB, since the switch
* slice needs both.
let delays = vector(3) * 0
let firsts = vector(3) * 0
compose edges values 2 3 6
let j = 0
while j lt 3
  let n = edges[j]
  let start = edge[n]
  let qcross = -1
  let qbcross = -1
  if expected[n] eq 1
    meas tran qcross when v(q)=$&half rise=1 td=$&start
    meas tran qbcross when v(qb)=$&half fall=1 td=$&start
  else
    meas tran qcross when v(q)=$&half fall=1 td=$&start
    meas tran qbcross when v(qb)=$&half rise=1 td=$&start
  end
  if qcross lt 0 or qbcross lt 0
    let missing = missing + 1
  end
  let later = qcross
  let earlier = qbcross
  if qbcross gt qcross
    let later = qbcross
    let earlier = qcross
  end
  let delays[j] = (later - start) * 1e9
  let firsts[j] = (earlier - start) * 1e9
  let j = j + 1
end
let rise_ns = delays[0]
let fall_ns = delays[1]
let after_large_ns = delays[2]
let first_rise_ns = firsts[0]
let first_fall_ns = firsts[1]
let delay_ns = rise_ns
if fall_ns gt delay_ns
  let delay_ns = fall_ns
end
if missing gt 0
  let delay_ns = 1e3
end

* SUPPLY CURRENT
* Four decisions at the 128 MHz edge rate, scaled to one comparator at 32 MHz.
let start = edge[2]
let stop = edge[6]
let charge = 0
meas tran charge integ i(Vddcmp) from=$&start to=$&stop
let supply_ua_32mhz = -charge / 4 * 32e6 * 1e6

* POWER-DOWN
* Q must be low with EN low while the bench clock keeps running. Leakage is
* left to the whole-circuit power-down bench, because the switch slice's
* settling swamps it in a run this short.
let t = fall[9]
let level = -1
let levelb = -1
meas tran level find v(q) at=$&t
meas tran levelb find v(qb) at=$&t
let powerdown_errors = (level gt half) + (levelb lt half)

print missing decision_errors hold_errors
print first_rise_ns first_fall_ns rise_ns fall_ns after_large_ns delay_ns
print supply_ua_32mhz powerdown_errors
.endc

.end
