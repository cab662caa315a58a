* Pins of fp_top driven as on the board. Parameters: level (share of full scale),
* ten (EN rising), test (0 or 1), rsrc (input source impedance). A deck that sets
* swing (sine amplitude as a share of full scale) and tone after this file gets a
* sine from EN rising on top of the level.
.param period=7.8125n
.param swing=0 tone=1meg

* SIMULATION
* KLU factors this matrix faster than Sparse. Each deck gives .tran a largest step
* of 1 ns, because by default the 100 ps print step caps it, which holds the step
* down between the bursts of edges that follow each master clock edge.
.options klu

* Looser truncation and Newton tolerances roughly halve the time points and
* iterations of a whole-circuit run. The ones count stays within a bit of the
* defaults' (doc/cost.md), but the errors add a white floor to the loop that
* costs a sine 8 to 16 dB of SNDR, so the sine deck sets tighter ones again
* (doc/failures/whole-circuit-tolerance-floor.md). xtrtol carries trtol to the
* decks with XSPICE logic, where ngspice would otherwise drop it to 1.
.options reltol=3e-3 trtol=14 xtrtol=14

* SUPPLY
Vsup vdd_src 0 {vdd}
Rsup vdd_src VDD 0.5

* REFERENCE PAIR
* Reference buffer output impedance and its board decoupling.
Vrefp vref_p 0 0.9
Rrefp vref_p VREFP 10
Crefp VREFP 0 100n
Vrefn vref_n 0 0.3
Rrefn vref_n VREFN 10
Crefn VREFN 0 100n

* INPUT
* A deck that sets kick (share of full scale) adds it to the level from
* kick_on to kick_off, with 20 ns edges.
.param kick=0 kick_on=1 kick_off=2
Vinp vin_p 0 SIN({0.6 + 0.3*level} {0.3*swing} {tone} {ten})
Vkickp kick_p vin_p PULSE(0 {0.3*kick} {kick_on} 20n 20n {kick_off - kick_on - 20n} 10)
Rinp kick_p INP {rsrc}
Vinn vin_n 0 SIN({0.6 - 0.3*level} {-0.3*swing} {tone} {ten})
Vkickn kick_n vin_n PULSE(0 {-0.3*kick} {kick_on} 20n 20n {kick_off - kick_on - 20n} 10)
Rinn kick_n INN {rsrc}

* CLOCK
* 50 Ohm source, 100 ps edges, pad and bond estimate at the pin.
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclk clk_src CLK 50
Cclk CLK 0 0.5p

* CONTROL PINS
Ven en_src 0 PULSE(0 {vdd} {ten} 1n 1n 1 2)
Ren en_src EN 1k
Vtest test_src 0 {test*vdd}
Rtest test_src TEST 1k

XDUT VDD 0 INP INN VREFP VREFN CLK EN TEST D0 D1 D2 D3 DOUT GCLK fp_top

* OUTPUT LOADS
CD0 D0 0 20f
CD1 D1 0 20f
CD2 D2 0 20f
CD3 D3 0 20f
CDOUT DOUT 0 20f
CGCLK GCLK 0 20f

.include ../cells/fp_top.spice
.include ../cells/fp_int1.spice
.include ../cells/fp_int2.spice
.include ../cells/fp_resonator.spice
